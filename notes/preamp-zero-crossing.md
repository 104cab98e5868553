# Unrounded count outside the trip step

conv_fine at ff_hot stopped on its 10 mV run: the preamp's settled output was already negative (-0.26 mV) at the decision before the trip, so a crossing of zero lay outside the two decisions that the interpolation assumed. The latch does not trip at a preamp output of zero. The StrongARM's offset and its kickback put its trip at a small preamp output of either sign.

conv.tcl now measures that trip level before its conversions, at the same corner, in a block run of the follower, preamp, StrongARM and SR latch that bisects the input step at each held level. caldb::unrounded_count interpolates about that level and fails when the crossing falls outside the step in which the code tripped, widened by a small allowance for the level's own error. The follower has to stay in the block run. At tt the level read -0.05 to -0.07 mV with the follower driving inp, and -0.59 mV with an ideal source on inp, because the follower's output impedance takes part in the kickback.

The first runs at every corner stopped conv_fast at ss_cold: at the decision before the trip of the 10 mV run at 251 ns, the preamp output was already 0.08 mV beyond the measured level (0.009 of a step), and the latch had not tripped. The latch in the loop trips a little away from the level found in the block run. The allowance is now 0.2 mV of preamp output, about 10 uV at the input, and a crossing beyond it still fails the run.
