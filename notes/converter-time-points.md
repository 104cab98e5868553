# Time points of a converter clock period

A converter clock period costs about 268 accepted time points at tt (conv.tcl, reltol 5e-4, trtol 7), against the 200 that the CI budget allows. A histogram of the accepted points of a 100 mV fine conversion against the time within the period shows where they go.

| window after the clk edge | points | what switches |
|---|---|---|
| rising, 0 to 2 ns | 11 | clk ramp of the clock bridge |
| rising, 2 to 5 ns | 65 | clk level shifter (2.9 ns), clk_cmp (3.3 ns), StrongARM decision (3.9 ns) |
| rising, 5 to 10 ns | 38 | phase generator's slow stage (5.8 ns), make-before-break pair and steering gates (6.8 to 7.0 ns) |
| falling, 0 to 2 ns | 11 | clk ramp |
| falling, 2 to 4 ns | 48 | clk level shifter (2.5 ns), clk_cmp (2.8 ns), StrongARM reset (3.4 ns) |
| falling, 4 to 10 ns | 42 | slow stage (4.8 ns), steering gates (6.5 ns) |
| rest of both halves | 56 | about 46 of them from the 10 ns maximum step of the tran line |

The SR latch and level_down switch only at the trip, so they cost nothing in the other periods.

Raising trtol cuts the edge windows: 238 points a period at 10, 197 at 15 and 172 at 20 on the first 20 us of that conversion, with vc at the end within 7 uV of the run at 7. At 1.0 V and 100 mV the unrounded counts of conv_fine at trtol 15 moved by 0.0001. But at 20 the 100 mV and 10 mV conversions at tt and the first pulse at ss_cold stopped on "timestep too small", and at 15 the 100 mV and 10 mV conversions of conv_fine at tt still stopped, 0.9 ns after a falling clk edge 41.25 us in and 0.9 ns after a rising one 23.0 us in. The stop at ss_cold lies where the phase generator's slow stage hands over to its make-before-break pair, whose nodes were taken in steps of 0.2 to 0.4 ns just before it. Each stop costs the points run so far and a second run at half the tolerance, so trtol stays at 7.

A larger maximum step (25 or 50 ns) stopped every run on a time step at a clock edge within 10 us, with or without a different digital clock source, so the tran line keeps 10 ns. A larger chgtol (1e-13) stopped at the first pulse; abstol 1e-10, maxord 3 and a delay on the digital clock changed nothing. A 1 ns clk ramp saved 2 points and moved vc by 54 uV after 19 pulses.

A level shifter with each output one inverter from its latch node saved 13 points a period, but its rising and falling delays differ, so the steered pulse grew by about 1 ns (vc 1.7 mV lower after 19 pulses). That moves the 10 mV count by about 1.2 and would carry the pulse_width row (-0.34 ns at tt) past 0.5 ns, so the level shifter keeps its balanced two-stage outputs. The phases bench was not run on it.

The histogram above is of the old slow stage. With phase_gen's present RC delay, whose three inverters switch about 1.2 ns apart, conv_fine costs 286.3 points a period at tt, 289.4 at ss_cold and 288.9 at ff_hot (notes/phase-gen-slow-stage.md). The trtol trials have not been repeated on it.
