# Unrounded count outside the trip step

conv_fine at ff_hot stopped on its 10 mV run: the preamp's settled output was already negative (-0.26 mV) at the decision before the trip, so a crossing of zero lay outside the two decisions that the interpolation assumed. The latch does not trip at a preamp output of zero. The StrongARM's offset and its kickback put its trip at a small preamp output of either sign.

conv.tcl now measures that trip level before its conversions, at the same corner, in a block run of the follower, preamp, StrongARM and SR latch that bisects the input step at each held level. caldb::unrounded_count interpolates about that level and fails when the crossing falls outside the step in which the code tripped, widened by a small allowance for the level's own error. The follower has to stay in the block run. At tt the level read -0.05 to -0.07 mV with the follower driving inp, and -0.59 mV with an ideal source on inp, because the follower's output impedance takes part in the kickback.

The first runs at every corner stopped conv_fast at ss_cold: at the decision before the trip of the 10 mV run at 251 ns, the preamp output was already 0.08 mV beyond the measured level (0.009 of a step), and the latch had not tripped. The latch in the loop trips a little away from the level found in the block run. The allowance is now 0.2 mV of preamp output, about 10 uV at the input, and a crossing beyond it still fails the run.

With the drawn acc_cell and transducer in the core, conv_fine and conv_fast stopped again at ff_hot. At the trip of the 10 mV fine run the preamp output was -0.26 mV and the latch tripped, against a level of -0.73 mV from the block run. Each clk_cmp edge kicks vin by about 20 mV and vf by about 17 mV through the preamp, and the difference depends on what loads vf. In the converter, vf also carries the transducer's input, the parked sink current and the extracted wiring, none of which the block run had. The same block run with the bias cell instead of ideal currents read -0.72 mV, with clk_cmp from level_up and phase_gen -0.77 mV, and with the decision before the trip taken from a larger input -0.72 mV, so neither the bias nor the clock edge nor the history explains it. The trip level is now found in the whole core at the corner, with vc held between pulses (run and pre low) and one decision a try after the operating point. That run reads -0.19 mV at 10 mV in fine mode at ff_hot, inside the step in which the loop tripped.
