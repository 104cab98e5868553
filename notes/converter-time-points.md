# Time points of a converter clock period

A converter clock period cost about 268 accepted time points at tt (conv.tcl, reltol 5e-4, xtrtol 7, 10 ns maximum step), against the 200 that the CI budget allows. A histogram of the accepted points of a 100 mV fine conversion against the time within the period shows where they go.

| window after the clk edge | points | what switches |
|---|---|---|
| rising, 0 to 2 ns | 11 | clk ramp |
| rising, 2 to 5 ns | 65 | clk level shifter (2.9 ns), clk_cmp (3.3 ns), StrongARM decision (3.9 ns) |
| rising, 5 to 10 ns | 38 | phase generator's slow stage (5.8 ns), make-before-break pair and steering gates (6.8 to 7.0 ns) |
| falling, 0 to 2 ns | 11 | clk ramp |
| falling, 2 to 4 ns | 48 | clk level shifter (2.5 ns), clk_cmp (2.8 ns), StrongARM reset (3.4 ns) |
| falling, 4 to 10 ns | 42 | slow stage (4.8 ns), steering gates (6.5 ns) |
| rest of both halves | 56 | about 46 of them from the 10 ns maximum step of the tran line |

The SR latch and level_down switch only at the trip, so they cost nothing in the other periods.

## Time-step stops at a larger trtol

Raising xtrtol cuts the edge windows: 238 points a period at 10, 197 at 15 and 172 at 20 on the first 20 us of that conversion. At 15, conversions of 100 mV and 10 mV at tt stopped on "timestep too small" about 1 ns after a clk edge, and at 20 the first pulse at ss_cold stopped as well.

The stop does not come from the clock bridge or the logic. With clk from a pulse source and the logic clocked through an adc_bridge at half supply, the 100 mV conversion at xtrtol 15 still stopped 1.09 ns after a rising edge, 44.50 us in, as clk crossed 0.65 V. The core alone, without any XSPICE device (pulse clk, pwl run and pre, trtol 15, reltol 5e-4), stopped 1.1 ns after the rising edge at 40.00 us, naming node ibias. The last accepted point there shows every node at its normal level, with only the clk level shifter's input stage moving. The same run with rshunt=1e12 or itl4=100 stopped at the same point, and with a 200 ohm, 10 fF clock driver it stopped 3.9 ns after the edge at 78.00 us, at the StrongARM decision.

Each stop follows a Newton failure on a long step across a switching edge, after which every retry fails, down to the 1e-19 s minimum. The retries start from the failed iterate: ngspice's own MOS models start a new time point from values extrapolated from their stored state, but the kit's PSP devices are compiled models loaded through OSDI, whose load takes the previous Newton solution as it stands. A diverged iterate is then the start of every shorter step as well, and the first free node of the netlist (ibias) is named. The bench cannot change that, so it must keep the step through a switching edge short enough for Newton to converge, which only the truncation-error tolerance does.

A larger maximum step (25 or 50 ns) with xtrtol 7 stopped every run on a time step at a clock edge within 10 us, with the former d_osc clock. A larger chgtol (1e-13) stopped at the first pulse; abstol 1e-10, maxord 3 and a delay on the digital clock changed nothing. A 1 ns clk ramp saved 2 points and moved vc by 54 uV after 19 pulses.

## Pulse clock, first round

These trials ran with phase_gen's former slow stage. clk comes from a pulse source with 2 ns edges, whose width is the clk high time less one edge, so the pulse is as wide as the clk high time between the half-supply points, and the logic takes its clock from the clk node through an adc_bridge at half supply.

| 100 mV fine conversion at tt (demo) | points a period | count |
|---|---|---|
| former bench: d_osc clock, xtrtol 7, 10 ns | 268.4 | 151.5995 |
| pulse clock, xtrtol 15, 10 ns | stopped at 44.50 us | |
| pulse clock, xtrtol 12, 10 ns | 221.0 | 151.5980 |
| pulse clock, xtrtol 10, 20 ns | 218.7 | 151.5918 |
| pulse clock, xtrtol 12, 20 ns | 200.1 | 151.5936 |

The counts are unrounded counts of 152 in every case. The former bench's figure comes from a hand run of its conv_fine at tt.

These settings do not remove the stops. The transfer bench at tt (`signoff sim signoff/julmon.toml transfer --corner tt`) ran its six conversions from 1.0 V to 21.5 mV at 196.6 to 201.0 points a period, but its 10 mV conversion stopped on "timestep too small" 4 ns after a rising clk edge, 149.5 us in, after 59,828 points. The retry at reltol 2.5e-4 ran through at 266 points a period, so the bench read 218.3 points a period over 1,095.9 periods. A retry now runs at trtol 7 with a 10 ns maximum step as well as half the reltol, the settings of the former bench, which ran every CI conversion without a stop.

| unrounded count at tt | former bench | xtrtol 12, 20 ns |
|---|---|---|
| 1.0 V fine | 7.0909 | 7.0901 |
| 100 mV fine | 151.5995 | 151.5936 |
| 10 mV fine | 295.5852 | 295.5752 (retry) |
| 1.0 V fast, 249 ns | 1.7062 | 1.7059 |
| 10 mV fast, 249 ns | 71.3648 | 71.3630 |
| 1.0 V fast, 251 ns | 1.6931 | 1.6927 |
| 10 mV fast, 251 ns | 70.7925 | 70.791 |

No code moved. conv_fast at tt read 199.9 points a period without a stop.

## Level shifter

A level shifter with each output one inverter from its latch node saved 13 points a period, but its rising and falling delays differ, so the steered pulse grew by about 1 ns (vc 1.7 mV lower after 19 pulses). That moves the 10 mV count by about 1.2 and would carry the pulse_width row (-0.34 ns at tt) past 0.5 ns, so the level shifter keeps its balanced two-stage outputs. The phases bench was not run on it.


## With phase_gen's RC delay

The histogram above is of the old slow stage. With phase_gen's present RC delay, whose three inverters switch about 1.2 ns apart, conv_fine at xtrtol 7 with a 10 ns step and the d_osc clock costs 286.3 points a period at tt, 289.4 at ss_cold and 288.9 at ff_hot (notes/phase-gen-slow-stage.md), with no stop.

At xtrtol 12 with a 20 ns step the 100 mV conversion at tt (demo) stopped exactly at the start of a rising clk edge, 50.00 us in, and its retry at 52.00 us, both with a last step of 2.5e-20 s and over a thousand Newton iterations at that point. Moving the clock's edges by 0.3 ns moved the stop to the start of a falling edge at 47.50 us. A 20 ns step thus lands on an edge's breakpoint from a state that Newton cannot leave. The 100 mV conversion at ss_cold ran through at 216 points a period with the same settings. Hand runs of the first 60 us of the tt conversion (120 periods, ngspice on the deck that conv.tcl wrote):

| xtrtol, maximum step | points a period | stop |
|---|---|---|
| 12, 20 ns | | at 50.00 us |
| 12, 20 ns, edges 0.3 ns later | | at 47.50 us |
| 12, 15 ns | 222.7 | none |
| 15, 10 ns | 217.4 | none |
| 12, 10 ns | 237.1 | none |

The converter runs then used xtrtol 12 with a 10 ns maximum step, the setting with the most room from the stops seen, with a stopped run retried at trtol 7 and half the reltol. CI read 237.7 points a period at tt and 1,189,988 points in all, against 200 and 900,000.

## Why a stop is final

The kit's PSP transistors are compiled models loaded through OSDI. ngspice's OSDI load (src/osdi/osdiload.c, read in a recent copy of ngspice's source, not in ngspice 45's own) evaluates every device at the previous Newton iterate, CKTrhsOld, in every mode; ngspice's own devices start a new time point from values predicted from their stored states. After a Newton failure ngspice cuts the step by eight and tries again from the failed iterate, so every shorter step starts where the failed one diverged, down to the minimum step. A bench can therefore not recover from a single Newton failure; it can only keep steps that cross a switching edge short, and rerun a stopped conversion.

## Attempts at a larger step and trtol (second round)

Hand runs of the first 60 us (120 periods) of the 100 mV fine conversion at tt, on the deck that conv_fine wrote in the CI run of b57b615, with vc at 60 us against a reference at trapezoidal integration, trtol 7 and reltol 1e-4:

| method, xtrtol, maximum step (reltol 5e-4) | points a period | vc - vcm at 60 us (mV) | against the reference |
|---|---|---|---|
| reference: trap, 7, 10 ns, reltol 1e-4 | 364.5 | 176.4098 | |
| gear, 12, 10 ns (former setting) | 237.1 | 176.3742 | -36 uV |
| gear, 15, 15 ns | 203.5 | 176.3796 | -30 uV |
| gear, 20, 15 ns | 180.6 | 176.3179 | -92 uV |
| gear, 15, 20 ns | stopped at 47.50 us, on a clk edge | | |
| trap, 7, 10 ns | 206.2 | 176.3690 | -41 uV |
| trap, 12, 10 ns | stopped at 26.01 us | | |
| trap, 12, 20 ns | 133.9 | 176.2595 | -150 uV |

92 uV at 176 mV is 0.05% of the level, about 0.03 of a code. With gear a 20 ns step stops on a clk edge, as before. Trapezoidal integration costs the fewest points, but its runs stopped most often: of the whole conversions tried with it, the 10 mV fine and fast conversions at tt stopped 0.145 us after the start from uic (trtol 12, 20 ns), and the 10 mV fine conversion at ff_hot 5.25 us in (trtol 10, 15 ns).

Whole 10 mV fine conversions at ff_hot, unrounded count with CI's trip level: reference 175.062 (code 176), gear 12/10 ns 175.063 (176), gear 15/15 ns 175.085 (176, 206 points a period), trap 7/10 ns 175.05 (175: the latch tripped 126 uV of preamp output from the trip level, within the bench's allowance of 200 uV). With trap, trtol 12 and a 20 ns step the 10 mV fine conversion at ss_cold kept its code, 472, at 134 points a period, but the one at ff_hot read code 175.

### Attempt: xtrtol 20 with a 15 ns step

At xtrtol 20 with a 15 ns maximum step (gear), conv_fine at tt (`signoff sim signoff/julmon.toml conv_fine --corner tt`) read 181.6 points a period, against 237.7, and the same rows to the figure's last digit but one: error_10mv -0.1389 dB, step_fine 0.13864 dB, tconv_fine 148.5 us; the 10 mV count is 295.61 against 295.68. conv_fast at tt read 181.2, with counts within 0.014 of CI's. The trip searches took the same settings, with the clk edge 20 ns after the operating point in place of 0.25 us and a bisection from +-1 mV over 10 tries in place of +-4 mV over 12 (still to 2 uV; the CI run of b57b615 found every trip within 0.47 mV): about 1,070 points a search at tt, against 3,070.

A CI run of d2b1594 with that setting everywhere was stopped by hand once its failure was certain. Every conversion at tt (fourteen) and ff_hot (three of conv_fine) ran through at 181.2 to 181.6 points a period, but at ss_cold all three of conv_fine's conversions stopped on a time step (3.26, 33.8 and 94.8 us in) and one of conv_fast's four (24.3 us), and a trip search of conv_fast at ff_hot stopped 4.3 ns after its clk edge, which ended the bench.

### Attempt: xtrtol 20 at tt and ff_hot, 12 at ss_cold

A CI run of 96e72ae kept xtrtol 12 with a 10 ns step at ss_cold, and ran the trip searches at reltol 5e-4 with trtol 7, rerunning a stopped one at reltol 1e-4. It failed (exit 2, 35.5 minutes of wall time, 13,820 s of user CPU time):

- conv_fine at ff_hot: the 10 mV conversion at xtrtol 20 tripped with the preamp output at +0.063 mV, 0.216 mV from the trip level that the search found at trtol 7 (-0.153 mV), beyond the bench's allowance of 0.2 mV, so the bench stopped on its own check. At xtrtol 20 the latch of a conversion is no longer the latch of the search.
- Two trip searches at tt stopped on a time step about 4 ns after the clk edge (conv_fast's 10 mV and transfer's 464 mV) and ran through again at reltol 1e-4.
- conv_fast's 10 mV conversion at ss_cold with 251 ns stopped at 44.2563 us, where it stopped in the CI run of b57b615, and its retry at trtol 7 with a 10 ns step and the same reltol ran through.
- One of the offset bench's 30 samples stopped (notes/offset-bench-windows.md).

The conversions at xtrtol 20 that ran through (conv_fine and conv_fast at tt, conv_fast at ff_hot, transfer) read 180.5 to 181.6 points a period.

## Settings in use

A larger trtol leaves the latch's decision less accurate before it stops runs: at xtrtol 20 the conversions at ff_hot trip outside the allowance, and a setting chosen corner by corner would put a different numerical error into each corner's figures. The conversions therefore keep xtrtol 12 with a 10 ns step at every corner, and the trip searches keep the former deck's tolerances (13 runs at reltol 1e-4, which have never stopped). What changed is the retry of a stopped conversion: trtol 7 with a 10 ns step at the same reltol of 5e-4, the settings of the former bench, which ran every CI conversion without a stop; the half reltol of the former retry cost 400 points a period. The trapezoidal rule did not serve the offset bench either (notes/offset-bench-windows.md). The budget of 200 points a period at tt and 900,000 points in all is not met, and stands in signoff/pending with the best figures; no robust setting found here meets it, and a bench that cannot recover from a Newton failure (above) leaves only shorter steps.

Every conversion of a bench runs in its own ngspice process at once, and the points of a stopped run are counted with its retry's.

The tolerance moves little. The first 120 us of the 10 mV fine conversion at tt (240 periods, ngspice on the deck that conv_fine wrote in CI) ends with vc at 25.9540 mV above vcm at xtrtol 12 and reltol 5e-4 (238 points a period), 25.9580 mV at xtrtol 7 (291) and 25.9635 mV at xtrtol 7 and reltol 1e-4 (502). The 9.5 uV between the first and the last is about 0.02 of a code at that level.

## Shorter trip searches

Each try of a trip search starts from an operating point that already holds the input step, so its clk edge need not wait 0.25 us. With the edge at 50 ns and each try 0.11 us long, the decks of the CI run of 630fd5f read the same input steps at 10 mV and 1.0 V at tt, ss_cold and ff_hot, and trip levels within 0.5 uV of preamp output of the former ones (ngspice by hand, six pairs). The simulated time of a search falls from 4.03 us to 1.43 us, about 63 clock periods for CI's 22 searches in place of 177, but the accepted points only by about 8% (2,819 against 3,079 for the 10 mV search at tt), because they gather about the decision. The bench now sums the simulated time that each run prints in place of a formula.
