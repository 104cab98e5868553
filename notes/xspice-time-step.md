# Time step of the converter runs

A 100 mV conversion had run for 16 minutes without finishing. ngspice prints "Reducing trtol to 1 for xspice 'A' devices" whenever the deck holds XSPICE code models, and the logic's d_cosim and its bridges are such models. With trtol at 1 the truncation-error limit is seven times tighter than usual on every analog node, and the run took about 1,100 time points and 6.5 s a clock period at tt.

The converter decks now set xtrtol=7, which restores the usual trtol.

At reltol 1e-3 the runs then stopped with "timestep too small" about 1 ns after some rising clock edges (34 us into a 100 mV conversion at tt, 104 us at ss_cold), with or without an analog clock into the logic, a larger itl4, a smaller maximum step or a larger gmin. The same conversions ran through at reltol 2e-4, so the converter runs use 2e-4 and run a conversion once more at 1e-4 if it still stops on a time step. The logic now takes a digital clock from d_osc, which also drives the analog clk pin through a dac_bridge with 2 ns edges.

The first whole sign-off run stopped transfer at its 40-minute time-out, because its seven conversions run one after another in one command while the other benches share the machine. With cheaper periods transfer takes about 19 minutes with the machine full, and its time-out is 60 minutes.

At reltol 5e-4 the three conv_fine runs at tt gave the same codes as at 2e-4 (8, 152 and 295), with unrounded counts within 0.005 of a code, at 270 rather than 378 accepted time points a clock period. The converter runs now use 5e-4 and retry at 2.5e-4 on a time-step stop.

The first transfer run at 5e-4 stopped its 300 mV conversion on "timestep too small" 1.4 ns into the run, and the retry did not start: ngspice exited non-zero, and the error that spicerun raised named only the exit. spicerun now puts the first error line of the log into that error, so conv.tcl sees the time-step stop and runs the conversion again at 2.5e-4.
