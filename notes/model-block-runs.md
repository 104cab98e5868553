# Block runs of the model bench

Three things in the whole-core block runs of benches/model.tcl did not work as first written.

- The sink ratio was first read from an operating point with clk and run high, so that SW1 conducts into the source that holds vc. That operating point failed at tt after gmin and source stepping, about six minutes of CPU time, with every node of the level shifters at nan. A high clk is not a state the core ever settles in. Fix: each level is a 1 us transient from the pause, with SW1 closing at 0.1 us and the current averaged over the last 0.1 us (0.2013 at 1.12 V, fine, tt).
- The first pulse after the operating point left vc 4 uV higher at 10 mV than the next three pulses did at tt. With three pulses, that single pulse moved the fitted charge from -30 aC to +40 aC. Fix: four pulses from each level, and the first one is left out of the fits of xi and of the charge.
- The bench first counted only the pulse runs as block runs, from a formula. The ratio run resets ngspice's counts at each of its points, so its last rusage line holds one point's count. The CI run of fd317f5 therefore printed 306 block periods and 140,368 points. Fix: every run prints its simulated time, and the ratio run's rusage lines are summed. Run after that CI, `signoff sim` reads 30.0 periods and 10,409 points for model_curve at tt, and 15.0 periods and 5,168 and 5,224 points for each of model_mc's first two samples. The CI run of e23fa73 then read 510 block periods and 176,806 points.
