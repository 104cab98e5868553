# Pulse width at the slow, cold, high-supply crossing

The first run of the phases bench at the crossings (`make crossings`) gave a steered pulse 0.509 ns wider than the clk high time with ss transistors at 3.6 V and -40 C, against 0.5 ns. The three sign-off corners read -0.109 ns (tt), +0.295 ns (ss_cold) and -0.149 ns (ff_hot), so the spread over the ranges was about 0.66 ns and sat off centre.

The width error comes from phase_gen's one slow stage (clkdb): the pulse starts when its NMOS pulls clkdb down and ends when its PMOS pulls it up, and the two long-channel devices track the corners differently. The PMOS is now 1.65 um wide instead of 1.5 um, which ends the pulse earlier. Hand runs of the phases bench gave -0.337 ns at tt, +0.068 ns at ss_cold, -0.375 ns at ff_hot and +0.329 ns at the ss, 3.6 V, -40 C crossing. The pulse_width row of signoff/julmon.toml holds every sign-off corner to 0.5 ns.

The slow stage has since been replaced by two matched RC halves whose own skew is below 0.05 ns, so the width error is now the level shifter's skew less a fixed 0.07 ns set by the first driver. It spans -0.385 to +0.389 ns over the sign-off corners and the four crossings (notes/phase-gen-slow-stage.md).
