# Slow stage of the phase generator beyond the rails

A hand run of a 100 mV fine conversion at tt, with clkdb saved, shows the output of phase_gen's slow stage (xmnd, 0.5 by 7 um, and xmpd, 1.65 by 5 um) at 4.67 V as clk_h rises and at -1.64 V as it falls, against a 3.3 V supply. The gate area of the two long devices couples each edge of clk_h onto clkdb, which carries only the two gates of the request NOR, so the node jumps by well over a volt before the stage pulls it back within about 5 ns. The request NOR's gates then see more than the supply, and this is also where the converter's time-step stops at larger trtol fall (notes/converter-time-points.md).

Not fixed yet. A capacitor on clkdb several times the coupled gate area, with shorter devices to keep the delay and the rise-fall skew that holds the pulse width to the clk high time, would hold the node within the rails; the phases bench and conv_fine at every corner must then be run again.
