# Unrounded count outside the trip step

conv_fine at ff_hot stopped on its 10 mV run: the preamp's settled output was already negative (-0.26 mV) at the decision before the trip, so a crossing of zero lay outside the two decisions that the interpolation assumed. The latch does not trip at a preamp output of zero. The StrongARM's offset and its kickback put its trip at a small preamp output of either sign.

conv.tcl now measures that trip level before its conversions, at the same corner, in a block run of the follower, preamp, StrongARM and SR latch that bisects the input step at each held level. caldb::unrounded_count interpolates about that level and fails when the crossing falls outside the step in which the code tripped, widened only by the 10 uV that the level's bisection leaves. The follower has to stay in the block run. At tt the level read -0.05 to -0.07 mV with the follower driving inp, and -0.59 mV with an ideal source on inp, because the follower's output impedance takes part in the kickback.
