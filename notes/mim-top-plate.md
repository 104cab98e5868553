# MIM top-plate wiring

Magic's MIM.e check flags TopMetal1 that joins a cap_cmim top plate from outside the MIM, even when that metal is the plate's own. The kit's generator trips it by itself: its 8 by 4 array of the accumulation capacitor joins neighbouring plates in TopMetal1 and gave 64 errors in Magic, while the KLayout deck passed. The Miller capacitor of transducer_amp, joined by a TopMetal1 tab, gave the same error.

The plates are now joined one level up. The array is generated without its own plate joins (tconnect 0), and short TopMetal2 jumpers with TopVia2 0.2 um inside each plate join the plates up every column and along the bottom row, with one drop to the vc via stack. The Miller capacitor's top plate goes up to TopMetal2 and comes down beside the capacitor. Magic's DRC is then clean with no rule set aside.

The jumper tree was also the lightest of three ways tried on vc: full-length TopMetal2 strips down to a TopMetal1 bar gave 86.2 fF to ground, short jumpers to the same bar 63.0 fF, and the tree without the bar 56.8 fF (extracted acc_cell).
