# julmon datasheet

julmon is a logarithmic ADC on IHP SG13G2 for the receive-power monitor of an optical
transceiver. It converts one input, 10 mV to 1.0 V above a common level vcm = 0.5 V, into
a 10-bit code that counts steps of constant ratio. A mode pin selects fine steps (about
0.14 dB) or fast steps (about 0.57 dB). The step of each part is found by a two-point
calibration at 1.0 V and 100 mV.

The converter accumulates charge with impulse feedback. A 40 pF capacitor is precharged
to U0 = 1.12 V above vcm. On every clock pulse a voltage-to-current transducer draws a
charge in proportion to the capacitor voltage, so the voltage falls by the same fraction
xi on each pulse and holds U_N = xi^N U0 after N pulses. The comparator stops the count at
the first held voltage below the input, and the count N = ln(Uin/U0) / ln(xi) is the code.
The step in dB is 8.686 k t_p / (R C), set by the pulse width t_p (the clk high time), the
transducer resistance R, the mirror ratio k (about 1/5) and C.

## Block diagram

```
        u0                                   vin (behind its source)
        |                                     |
        | SW0                                 |
    +---o-------- vc ---> follower --- vf ----+--> preamp --> strongarm --> sr_latch --> level_down --> cmp
    |   40 pF to vcm       (x1)         |     |                  ^ clk_cmp
    |                                   |     +--> transducer input
    |   SW1 (pulse)       SW2 (park)    |
    +---o-------- sink -------o---------+
                   ^
                   +---- transducer sink, k (vf - vcm) / R

    clk, run, pre, fast --> level_up --> phase_gen --> SW0, SW1, SW2 drive and clk_cmp
```

The follower output vf feeds both the comparator and the transducer, so the follower's
offset largely cancels from the trip condition. The transducer's sink current is steered
onto the capacitor through SW1 during each pulse and parked on vf through SW2 between
pulses. SW1 and SW2 switch make-before-break, so the transducer current never stops and
the sink node never floats. julmon_ctrl, the conversion control, runs on the 1.2 V core
supply. It drives run, pre and fast of the analog core (julmon_core) and reads cmp, and
both take the same clk.

| block | function |
|---|---|
| acc_cell | 40 pF cap_cmim array on vcm, SW0 from u0, the SW1 and SW2 steering pair with half-size dummies (drawn) |
| follower | PMOS-input two-stage Miller op-amp in unity gain |
| transducer | regulated NMOS into rhigh segments returned to vcm, mode switch, cascode mirrors of ratio k whose output is the sink (transducer_amp and transducer_path drawn) |
| preamp, strongarm, sr_latch | resistively loaded preamp, StrongARM latch clocked by clk_cmp, and an SR latch that holds the decision |
| level_up, level_down | shifters between vddl and vdd |
| phase_gen | steering pair drive from clk and run, SW0 drive from pre, clk_cmp |
| bias | mirrors the 10 uA reference at ibias into every bias current and cascode voltage |
| julmon_ctrl | pulse counter, precharge and run control, result registers (SystemVerilog, placed and routed on sg13g2_stdcell) |

![Drawn core](core_layout.png)

The drawn cells acc_cell, transducer_amp and transducer_path, from the GDS of `make layout`
(picture by `make plots`).

## Pins

### julmon_core

| pin | direction | domain | description |
|---|---|---|---|
| vin | in | analog | input, 10 mV to 1.0 V above vcm |
| vcm | in | analog | 0.5 V common level, bottom plate of the capacitor and return of the transducer's current |
| u0 | in | analog | precharge reference, vcm + 1.12 V = 1.62 V |
| ibias | in | analog | 10 uA reference current into the pin |
| clk | in | vddl | 2 MHz conversion clock, whose high time sets the pulse width |
| run | in | vddl | from julmon_ctrl, enables the pulses |
| pre | in | vddl | from julmon_ctrl, closes SW0 for one clk-low half |
| fast | in | vddl | from julmon_ctrl, selects the fast step |
| cmp | out | vddl | comparator decision, high when the held voltage lies below vin |
| vdd | supply | | 3.0 to 3.6 V |
| vddl | supply | | 1.08 to 1.32 V |
| vss | supply | | ground |

### julmon_ctrl

| pin | direction | description |
|---|---|---|
| clk | in | 2 MHz clock, shared with julmon_core |
| rst_n | in | asynchronous reset, active low |
| mode | in | 1 selects fast steps, synchronised and taken at a precharge |
| cmp | in | decision from julmon_core |
| pre, run, fast | out | to julmon_core |
| code[9:0] | out | last result |
| code_fast | out | 1 when the last result was converted in fast mode |
| valid | out | high for the precharge half that follows each result |
| over | out | input above U0 (code 0) |
| under | out | count limit reached (640 fine, 160 fast) |

All pins of julmon_ctrl are at vddl. Inputs are sampled at the falling edge of clk. cmp,
mode and the release of rst_n may arrive up to 100 ns after the rising edge, and outputs
settle at least 100 ns before the next rising edge.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| vddl | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| vin above vcm, from a 10 kohm source | 0.01 | | 1.0 | V |
| vcm | | 0.5 | | V |
| u0 | | 1.62 | | V |
| ibias | | 10 | | uA |
| clk frequency | | 2 | | MHz |
| clk high time | 249 | 250 | 251 | ns |
| clk high time drift after calibration | | | 0.3 | ns |

Because the step is proportional to the clk high time, the clock's duty cycle enters the
step. A drift of the high time after calibration moves every reading in proportion.

The corners of every figure below are:

| corner | process | vdd | temperature | rhigh, cap_cmim, HBT | vddl |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical | 1.2 V |
| ss_cold | ss | 3.0 V | -40 C | wcs | 1.08 V |
| ff_hot | ff | 3.6 V | 85 C | bcs | 1.32 V |

## Conversion cycle

Every conversion starts with a precharge in the clk-low half after the previous result.
SW0 charges the capacitor to U0 while SW2 parks the transducer. At each rising edge the
comparator decides on the held voltage, and during each clk-high half SW1 steers one
pulse of sink current onto the capacitor. In the clk-low half that follows, the
comparator's preamp settles on the new held voltage. julmon_ctrl reads each decision at
the next falling edge. On a trip it stores the count as code, raises valid, drops run and
holds pre for the following clk-low half, which is the precharge of the next conversion.

A conversion that ends with a trip at code N takes N + 1 clock periods from the start of
its precharge to valid. A conversion that reaches the count limit (640 fine, 160 fast)
without a trip ends after exactly that many periods, with under high and code at the
limit. Conversions follow one another without a gap.

```
               F0     R0     F1     R1     F2     R2     F3     R3
clk     ‾‾‾‾‾‾‾_______‾‾‾‾‾‾‾_______‾‾‾‾‾‾‾_______‾‾‾‾‾‾‾_______‾‾‾‾‾‾‾
pre     _______‾‾‾‾‾‾‾___________________________________‾‾‾‾‾‾‾_______
run     ‾‾‾‾‾‾‾_______‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾_______‾‾‾‾‾‾‾
valid   _______‾‾‾‾‾‾‾___________________________________‾‾‾‾‾‾‾_______
vc held        U0     pulse  U1     pulse  U2     pulse  U0
```

The diagram shows a conversion that ends with code 2:

| edge | event |
|---|---|
| F0 | the previous result is on code with valid high, and pre closes SW0 |
| R0 | SW0 opens and the comparator decides on U0 (a trip here reads over range, code 0), then pulse 1 |
| F1, F2 | no trip is read, so the count rises to 1 and then 2 |
| R1, R2 | decisions on U1 and U2, of which U2 lies below vin and trips, then pulses 2 and 3 |
| F3 | code = 2, valid high, run low, precharge of the next conversion |

The pulse after the tripping decision does no harm, because the capacitor is precharged
next. The mode pin is synchronised in two stages and taken only at a precharge, so a
conversion always runs in one mode, named by code_fast. A mode held for three periods
before a precharge is taken there. After reset the first precharge starts within three
periods of the release of rst_n.

![One conversion of 100 mV at tt](demo_decay.png)

The conversion above is a transistor run with the extracted core (`make demo`, the demo
bench at tt, run on f19c647). It converts 100 mV to code 152 (unrounded count 151.58), and
valid rises 153 periods (76.5 us) after the start of the precharge. The lower panels show
the last periods, in which the held voltage falls about 1.6 mV a pulse and crosses the
input. The run starts from vc at 10 mV, so the plot begins at the first precharge.

## Characteristics

Every figure in this section comes from the sign-off run that CI made on 8614e9e
(signoff 1.6c) unless the run column says otherwise. The transistor figures are the same
to the digits shown as in the runs of 630fd5f and fd317f5 before it.
The view is the circuit that the figure was simulated on:

| view | meaning |
|---|---|
| extracted core | transistors, with acc_cell, transducer_amp and transducer_path from their extracted layout (capacitance only) and every other cell from its schematic |
| schematic | transistors, every cell from its schematic with estimated wire loads |
| extracted layout | julmon_ctrl routed by OpenROAD, with OpenRCX parasitics |
| model | the real-number model (model/julmon_model.sv) with the RTL of julmon_ctrl in Icarus |

The margin is the worst corner's distance to the limit as a share of the limit. A
negative margin is a missed limit.

| row | limit | tt | ss_cold | ff_hot | margin | view | run | status |
|---|---|---|---|---|---|---|---|---|
| function_typ, worst distance of seven codes from the best-fit line, fine | at most 1.0 dB | 0.0125 | | | 99% | extracted core | conv_fine | met |
| function, codes from 100 mV to 10 mV over codes from 1.0 V to 100 mV, fine | 0.9 to 1.1 | 1.000 | 1.000 | 1.012 | 0.088 (8%) | extracted core | conv_fine | met |
| error_10mv, calibrated error at 10 mV, worst quantisation phase common to the three codes, fine (dB) | +-0.5 dB | -0.139 | -0.087 | -0.235 | 53% | extracted core | conv_fine | met |
| step_fine, mean step from 1.0 V to 10 mV (dB) | at most 0.25 dB | 0.1386 | 0.0868 | 0.2341 | 6.4% | extracted core | conv_fine | met |
| step_fast, mean step, worst of 249 and 251 ns (dB) | at most 1.0 dB | 0.579 | 0.362 | 0.984 | 1.6% | extracted core | conv_fast | met |
| tconv_fine, 10 mV from precharge to valid (us) | at most 250 us | 148.5 | 236.5 | 88.5 | 5.4% | extracted core | conv_fine | met |
| tconv_fast, 10 mV, worst of 249 and 251 ns (us) | at most 60 us | 36.5 | 58.0 | 21.5 | 3.3% | extracted core | conv_fast | met |
| cmp_noise, comparator input noise with the follower and source in front (uV rms) | at most 60 uV rms | 62.7 | 42.9 | 97.1 | -62% | schematic | cmp_noise on 7b482df | not met at tt and ff_hot |
| offset, sigma of 30 fixed-seed samples (mV) | at most 1.2 mV | 3.035 | | | -153% | extracted core | mismatch | not met |
| pm_follower, phase margin with real loads (deg) | at least 60 deg | 85.3 | 105.5 | 70.9 | 18% | extracted core | stab_follower | met |
| pm_transducer, worst over operating points and modes (deg) | at least 60 deg | 67.6 | 73.2 | 62.1 | 3.5% | extracted core | stab_transducer | met |
| idd_fine, supply current converting 10 mV, fine (uA) | at most 250 uA | 197.6 | | | 21% | extracted core | conv_fine | met |
| logic_bench, failed checks | at most 0 | 0 | | | | model | logic | met |
| logic_reset, outputs unknown after reset | at most 0 | 0 | | | | model | logic | met |
| flow_routed, violations after routing | at most 0 | 0 | | | | extracted layout | flow | met |
| setup_slow, 1.08 V 125 C, 5% derate (ns) | at least 0 | 147.48 | | | | extracted layout | flow | met |
| hold_slow (ns) | at least 0 | 0.3675 | | | | extracted layout | flow | met |
| setup_fast, 1.32 V -40 C, 5% derate (ns) | at least 0 | 148.35 | | | | extracted layout | flow | met |
| hold_fast (ns) | at least 0 | 0.1215 | | | | extracted layout | flow | met |

function_typ, offset and idd_fine are judged at tt alone, and the logic and flow rows
run once with no corner (the flow times its own slow and fast Liberty corners). signoff
prints the extracted-core rows as "met on the schematic", because the cells other than
the drawn ones are schematics. cmp_noise is an estimate from .noise of the preamp with
the follower and the 10 kohm source in front, because ngspice has no periodic noise
analysis. The follower and the preamp are biased from the bias cell as in julmon_core,
with the 10 uA reference behind 1 pF at the ibias pin. The offset row's samples are
mismatch draws of the whole core, each taken from block runs of one draw through the
model's equations (vos_mv in the README's model section).

### Model rows

conv_fine at tt takes the model's parameters from fine-mode block runs of the extracted
core and holds the model to its own transistor codes. The mismatch bench runs the same
block runs for each of 30 fixed-seed mismatch samples, every run of a sample on one draw of
the whole core. model_mismatch is a stretch row, printed only.

| row | limit | tt | ss_cold | ff_hot | view | run | status |
|---|---|---|---|---|---|---|---|
| model_agree, model against transistors at 1.0 V, 100 mV and 10 mV, fine (codes) | at most 2 codes | 1 | | | model and extracted core | conv_fine | met, model 8, 152 and 297 against 8, 152 and 296 |
| model_mismatch, worst calibrated error from 30 mV to 1.0 V under mismatch, stretch (dB) | at most 0.5 dB | 1.212 (0.044 to 1.212 over 30 samples, 9 above 0.5) | | | model | mismatch | missed, stretch |

### Rows of the design

The project adds rows for the budgets that the step depends on. All are met in the same
CI run. The sink ratios come from transducer_dc with the extracted transducer, and the
timing rows from phases, which simulates level_up and phase_gen from their schematics
with the extracted acc_cell.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sink_ratio_fine, at vcm + 1.12 V | 0.198 to 0.202 | 0.2005 | 0.2004 | 0.2007 |
| sink_ratio_fast, at vcm + 1.12 V | 0.198 to 0.202 | 0.2010 | 0.2006 | 0.2017 |
| overlap_on, both steering devices on as a pulse starts (ns) | 0 to 2 | 0.150 | 0.151 | 0.147 |
| overlap_off, both on as a pulse ends (ns) | 0 to 2 | 0.243 | 0.257 | 0.231 |
| pulse_width, steered pulse less the clk high time (ns) | +-0.5 | -0.242 | +0.173 | -0.385 |
| precharge_gap, SW1 off to SW0 closing (ns) | at least 0 | 0.672 | 0.764 | 0.599 |
| rail_excursion, worst phase_gen node beyond the rails (V) | at most 0.3 | 0.213 | 0.188 | 0.227 |

## Transfer curve and calibrated error

![Transfer curve](transfer_curve.png)

The lines are the model's codes at 21 inputs from 10 mV to 1.0 V in each mode, from
`make curves` on 322a3af (runs/model_curve.txt). The model takes its parameters from block
runs with the extracted core at the same corner. The points are the transistor codes of
the CI run of fd317f5 with the extracted core (runs/transistor_points.txt): conv_fine at
1.0 V, 100 mV and 10 mV at every corner and four more inputs at tt, and conv_fast at
1.0 V and 10 mV with clk high times of 249 and 251 ns. The step varies by a factor of 2.7
over the corners, mostly with the R C product of rhigh and cap_cmim, so the codes differ
widely between parts and temperatures until they are calibrated.

| corner | model step, fine (dB) | model step, fast (dB) | model codes at 1.0 V, 100 mV, 10 mV, fine | transistor codes, fine |
|---|---|---|---|---|
| tt | 0.1384 | 0.5744 | 8, 152, 296 | 8, 152, 296 |
| ss_cold | 0.0867 | 0.3593 | 12, 242, 473 | 12, 242, 472 |
| ff_hot | 0.2336 | 0.9721 | 5, 90, 176 | 5, 90, 176 |

The model codes in this table come from `make curves` on 322a3af and the transistor codes
from the CI run of fd317f5. The model_agree row compares them within one run at tt.

![Calibrated error](calibrated_error.png)

The calibrated error is taken from the unrounded count, the point between two decisions
at which the held voltage crosses the input, so it shows the curvature of the transfer
without quantisation. In fine mode the model stays within 0.02 dB from 10 mV to 1.0 V at
every corner (largest 0.018 dB at 10 mV at ss_cold). The transistor points read more at
the bottom of the range: 0.055, 0.048 and 0.062 dB at 10 mV at tt, ss_cold and ff_hot, and
0.026 dB at 21.5 mV at tt. A code adds its quantisation of up to one step to this error,
and the error_10mv row above is the worst case of that over a phase common to the three
codes. Codes read once at each calibration point fall at independent phases, and their
quantisation can then reach two steps.

## Supply current

The current is the mean of vdd and vddl together over a 10 mV conversion, from the start
of the precharge to valid, with the extracted core in the CI run of fd317f5. Only the fine
figure at tt is a row of the specification.

| mode | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| fine (conv_fine) | 197.6 | 193.8 | 202.7 | uA |
| fast, 249 ns high time (conv_fast) | 216.3 | 206.6 | 231.6 | uA |

The 10 uA reference is drawn from vdd in the benches and is included. The currents through
vcm and u0 come from their own sources and are not.

## Calibration

The code is turned into dB with a two-point calibration at 1.0 V and 100 mV in the mode
that is used. With N_1V and N_100mV the codes read at the two points, a code N stands for

    dB(N) = -20 (N - N_1V) / (N_100mV - N_1V)

relative to 1.0 V above vcm. tools/caldb.tcl carries this out. It reads records of the
form `vin=VOLTS count=N`, one a line, and fails on a missing calibration point or a
record it cannot read. With the tt codes of conv_fine, code 296 reads -40.0 dB (10 mV):

    source tools/caldb.tcl
    set calibration [caldb::calibrate [caldb::parse "vin=1.0 count=8\nvin=0.1 count=152"]]
    caldb::db_of $calibration 296

Each mode needs its own pair of points. Because the step follows the R C product, which
changes with temperature (rhigh at -2300 ppm/K), a calibration holds at the temperature
and clk high time at which it was taken. Codes above the calibrated 10 mV code read below
range, because a positive offset can make a 0 V input trip before the count limit.

## Not met

The following items stand in signoff/pending. No limit of the specification is eased for
any of them.

- cmp_noise fails at tt and at ff_hot. It reads 62.7 uV rms at tt and 97.1 uV at ff_hot
  against 60 uV, and is met at ss_cold (42.9 uV). At ff_hot the follower with its bias
  gives 85.1 uV of it, the preamp 32.5 uV and the 10 kohm source 33.4 uV. Three follower
  redesigns are recorded in notes/follower-noise.md.
- The offset has a sigma of 3.035 mV over 30 samples at tt against 1.2 mV. The
  transducer amplifier's offset dominates (sigma 2.85 mV). A chopped amplifier gives
  0.62 mV on the schematic, but drawn it leaves 57.6 deg of phase margin at ff_hot and
  stops the conversions on a time step, so it is not in the cells
  (notes/transducer-amp-offset.md).
- model_mismatch, a stretch row that gates nothing, reads 1.212 dB in its worst sample
  against 0.5 dB, and 9 of the 30 samples exceed 0.5 dB. The transducer amplifier's
  offset and the sink ratio's mismatch, below, set it.
- The transducer's fine sink ratio rises 0.69% from 1.12 V to 10 mV at ff_hot, from sink
  leakage at 85 C, against a budget of 0.2% (-0.17% at tt, -0.19% at ss_cold).
- The transducer lags by 0.24 us at tt, 0.26 us at ss_cold and 0.36 us at ff_hot at
  10 mV, against a budget of 0.15 us.
- The sink ratio's mismatch leaves a calibrated error at 10 mV with a sigma of 0.68 dB in
  fine mode and 0.34 dB in fast mode over 30 samples at tt, against a budget of 0.1 dB.
  Larger mirror units meet it only with a lag near 3 us.
- The transducer amplifier's offset has a sigma of 1.9 mV against a budget of 0.5 mV.
- The comparator's trip point has a sigma of 0.51 mV against 0.4 mV, and a systematic
  trip of +0.165 mV at ff_hot against 0.05 mV.
- The equivalent offset without mismatch is 0.101 mV at tt, 0.047 mV at ss_cold and
  0.277 mV at ff_hot, against a budget of 0.1 mV.
- Under mismatch the model departs from the transistors where the follower's and the
  transducer's offsets nearly cancel the 10 mV level at the transducer's input. In
  fixed-seed sample 13 at tt it reads code 289 at 10 mV where the transistors read 303.
- At the crossings of the ranges, cmp_noise reads 97.2, 77.2 and 102.3 uV at ff 3.0 V
  85 C, ff wcs 3.0 V -40 C and ss bcs 3.6 V 85 C against 60 uV. Every block works there
  and every other row of the configuration is met (runs/crossings.txt).

The budgets above are the project's shares of the specification's rows. The error at
10 mV, which they feed, is met at every corner on the nominal design.
