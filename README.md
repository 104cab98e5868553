# julmon

julmon is a logarithmic ADC for the receive-power monitor of an optical transceiver, on
IHP SG13G2. It converts one input, 10 mV to 1.0 V above a 0.5 V common level (vcm), into
a code that counts steps of constant ratio. A 40 pF capacitor is precharged to U0 =
1.12 V above vcm and loses a fixed fraction of its voltage on every 2 MHz clock pulse
through a voltage-to-current transducer, so after N pulses it holds U_N = xi^N U0. The
comparator stops the count at the first held voltage below the input, and the count
N = ln(Uin/U0) / ln(xi) is the code. A mode pin selects fine steps (about 0.14 dB) or
fast steps (about 0.57 dB).
The user's reference, with pins, timing, every row's figures and the calibration, is doc/datasheet.md.

The technique is charge accumulation with impulse feedback, after Z. Mychuda et al.,
"Logarithmic ADC with Accumulation of Charge and Impulse Feedback – Construction,
Principle of Operation and Dynamic Properties", Section II and Fig. 1. Here the
transducer's output current is steered onto the capacitor during each pulse and parked on
the follower's output between pulses, so it never stops and the sink node never floats.
The steering pair (SW1 and SW2) is a pair of saturated NMOS devices that also form the
output cascode of the transducer's mirror, so SW1 switches no conducting channel between
vc and the sink.

## Block diagram

```
       u0                                    vin (behind 10 kohm)
       |                                      |
       | SW0                                  v inn
   +---o--------- vc ---> follower ---- vf ---+--> preamp --> strongarm --> sr_latch --> level_down --> cmp
   |   acc_cell            (x1)          |    |                  ^ clk_cmp
   |   40 pF to vcm                      |    +--> transducer in
   |                                     |
   |   SW1 (steer)        SW2 (park)     |
   +---||-------- sink ------||----------+
                   ^
                   +---- transducer mirror output, k (vf - vcm) / R

   clk, run, pre, fast --> level_up --> phase_gen --> p0 p1 p2 (steering gates at vsteer), complements, clk_cmp
```

| cell | function |
|---|---|
| acc_cell | 40 pF array of 32 cap_cmim units on vcm, SW0 from u0, the SW1 and SW2 steering pair with half-size dummies; drawn |
| follower | PMOS-input two-stage Miller op-amp in unity gain (follower_amp inside) |
| transducer | regulated NMOS into rhigh segments to vcm, mode switch, PMOS cascode mirror and 5:1 NMOS mirror whose output cascode is the steering pair (transducer_amp and transducer_path inside, both drawn) |
| preamp | PMOS pair with rhigh loads and cap_cmim band-limiting loads |
| strongarm | StrongARM latch with PMOS inputs and output inverters |
| sr_latch | NAND latch that holds the decision through reset |
| level_up | VDDL to VDD shifter with its own input inverter on vddl |
| level_down | VDD to VDDL inverter for the decision |
| phase_gen | RC delay of two matched halves behind clk_cmp, make-before-break NOR pair, NMOS drivers of the steering gates from vsteer (a replica of vcasn), SW0 drive with its off level one PMOS gate-source voltage above u0, clk_cmp |
| bias | mirrors the 10 uA reference into every bias current and cascode voltage |
| julmon_core | analog top (cells/julmon_core.sp) |
| julmon_ctrl | conversion control, rtl/julmon_ctrl.sv |

Analog cells are hand-written SPICE on sg13_hv devices for VDD = 3.0 to 3.6 V and
-40 to 85 C. acc_cell, transducer_amp and transducer_path are drawn in Magic from the
kit's device generators by layout/julmon_core.tcl, and every converter bench simulates their
extraction; the other cells are simulated from their schematics. The control logic runs on the 1.2 V core supply and is simulated inside
ngspice through d_cosim with Icarus.

## Interface

| pin | direction | description |
|---|---|---|
| vin | in | input, 10 mV to 1.0 V above vcm, from a 10 kohm source |
| vcm, u0 | in | references, 0.5 V and 1.62 V |
| ibias | in | 10 uA reference current into the pin |
| clk | in | 2 MHz clock at VDDL; high time 249 to 251 ns, drift after calibration at most 0.3 ns |
| rst_n | in | asynchronous reset, active low |
| mode | in | 1 selects fast steps; taken at the next precharge |
| code[9:0], code_fast | out | last result and the mode it was converted in |
| valid | out | high for the precharge half that follows each result |
| over, under | out | input above U0 (code 0), or count limit reached (640 fine, 160 fast) |

The step is proportional to the pulse width, which is the clk high time, so the clock's
duty cycle is part of the step's +-1% spread. A conversion that ends with a trip at code
N takes N + 1 clock periods from the start of its precharge to valid. A conversion that
reaches the count limit (640 fine, 160 fast) without a trip ends after exactly that many
periods, with under high and code at the limit.

## Results

Each figure below comes from the sign-off run that `HOME=$(mktemp -d) CI=true bash .ci/run`
made on a clean clone of 8614e9e beside a read-only copy of shared/ (signoff 1.6c); the
run of fd317f5 before it gave the same figures to the digits shown in every row that
neither bench nor model changed. Its full table is in build/signoff/julmon/spec/table.md.
Every converter bench (conv_fine, conv_fast) and the model's block runs simulate the
extracted acc_cell, transducer_amp and transducer_path (capacitance only) with the other
cells from their schematics; the block benches use the same configuration, so any of them
that contains a drawn cell simulates its extraction. signoff words such a row "met on the
schematic" because the other cells are schematics. The margin is the worst corner's
distance to the limit, as a share of the limit. Unmet rows stand in signoff/pending with
their reasons. The CI run of 0fdc6a7 gave the same figures in every row but cmp_noise,
whose bench now biases the follower and the preamp from the bias cell. The cmp_noise row
comes from that run, and it fails at tt and at ff_hot.

| row | limit | tt | ss_cold | ff_hot | margin | bench | status |
|---|---|---|---|---|---|---|---|
| function_typ, fit error of seven codes | at most 1.0 dB | 0.0125 | | | 99% | conv_fine | met |
| function, decade ratio | 0.9 to 1.1 | 1.000 | 1.000 | 1.012 | 0.088 | conv_fine | met |
| error_10mv, worst quantisation phase common to the three codes | +-0.5 dB | -0.139 | -0.087 | -0.235 | 53% | conv_fine | met with the extracted core |
| step_fine, from counts | at most 0.25 dB | 0.1386 | 0.0868 | 0.2341 | 6.4% | conv_fine | met |
| step_fast, from counts, worst of 249 and 251 ns | at most 1.0 dB | 0.579 | 0.362 | 0.984 | 1.6% | conv_fast | met |
| tconv_fine | at most 250 us | 148.5 | 236.5 | 88.5 | 5.4% | conv_fine | met |
| tconv_fast, worst of 249 and 251 ns | at most 60 us | 36.5 | 58.0 | 21.5 | 3.3% | conv_fast | met |
| cmp_noise, follower in front | at most 60 uV | 62.7 | 42.9 | 97.1 | | cmp_noise | unmet at tt and ff_hot |
| offset, sigma of 30 samples | at most 1.2 mV | 3.035 | | | | mismatch | unmet |
| idd_fine | at most 250 uA | 197.6 | | | 21% | conv_fine | met |
| model_agree, model against transistors | at most 2 codes | 1 | | | | conv_fine | met, model with the extracted core |
| model_mismatch, worst of 30 samples (stretch) | at most 0.5 dB | 1.212 | | | | mismatch | missed, printed only |
| model_step_fine, model's mean step | 0.133 to 0.146 dB | 0.13834 | | | | model_curve | met |
| model_step_fast, model's mean step | 0.563 to 0.584 dB | 0.57409 | | | | model_curve | met |
| logic_bench, failed checks | at most 0 | 0 | | | | logic | met |
| logic_reset, unknown outputs | at most 0 | 0 | | | | logic | met |
| flow_routed and slack rows | | | | | | flow | met, below |

At tt conv_fine converts seven inputs evenly spaced in log from 1.0 V to 10 mV (1.0,
0.464, 0.215, 0.1, 0.0464, 0.0215 and 0.01 V) and prints each input's calibrated error
from its unrounded count, with the calibration at 1.0 V and 100 mV: -0.003, -0.003,
+0.009, +0.025 and +0.056 dB at 464, 215, 46.4, 21.5 and 10 mV in the same run. At
ss_cold and ff_hot it converts 1.0 V, 100 mV and 10 mV.

The offset row's figure is the sigma over 30 fixed-seed samples of each sample's
equivalent offset, taken from the block runs of one draw of the whole core through the
model's equations (see Model). The former offset bench, now `make offset`, read 2.884 mV
on the same seeds; notes/offset-mismatch-crosscheck.md compares the two sample by sample.

The phase-margin rows and the project's own rows are met at every corner, with the
figures in the same table: the sink ratios, the steering overlap (0.147 to 0.257 ns), the
pulse width (-0.385 to +0.173 ns against +-0.5 ns), the precharge gap, and rail_excursion,
the worst distance by which any node of phase_gen leaves the rails (0.188 to 0.227 V
against 0.3 V). The transducer's margin is 62.1 deg at ff_hot against 60.

At tt the fine step (0.1386 dB) sits at the centre of its window (0.133 to 0.146 dB), and
the fast step reads 0.579 dB, within its window (0.563 to 0.584 dB). The project's own
configuration adds rows for the budgets that the specification's rows depend on: the fine
and fast sink ratios at U0 within 1% of 1/5 (transducer_dc), and the steering pair's
timing (phases). Each drawn cell has its own configuration (signoff/acc_cell.toml,
transducer_amp.toml, transducer_path.toml) with DRC, LVS, extraction and one row; all three
signed off in the same CI run, acc_cell with charge_10mv at -4.20, -8.42 and +0.22 aC.
Two faults are planted there: a layout fault that LVS must catch
(tests/faults/swapped_finger.patch, one input-pair finger drained into the wrong branch)
and a circuit fault that a figure must catch (tests/faults/mirror_unit_count.patch, the 5:1
mirror netlisted and drawn alike with four input units, which LVS matches and
path_ratio_fine reads as 0.250). Both are caught.

Two more project rows hold the model to the plan's step windows at tt: model_step_fine and
model_step_fast, the model's mean step over 1.0 V to 10 mV in each mode, with its
parameters taken from block runs of the extracted core (model_curve). `signoff sim
signoff/julmon.toml model_curve --corner tt` on 8614e9e reads 0.13834 dB (fine) and 0.57409 dB (fast).
The circuit fault that must move a figure of the model is
tests/faults/quarter_segment_length.patch: the quarter segment xr9 of transducer_path's
resistor string netlisted and drawn alike at a full segment's length (6.3 um for 1.58 um).
On a patched copy with the layout remade, `signoff run signoff/transducer_path.toml` passes
DRC and LVS with path_ratio_fine at 0.2004 to 0.2007 (0.2004 to 0.2008 unpatched), and
model_curve at tt reads a fine step of 0.1270 dB, below its window, with the fast step
unchanged at 0.5744 dB. The faults check of julmon.toml in the CI run of 8614e9e caught
both of its faults, this one (model_step_fine 0.12699 dB) and the logic fault below.

The block benches that no row uses were run one bench at one corner, `signoff sim
signoff/julmon.toml BENCH --corner CORNER --samples 0`, with the extracted core. The
offset figures come from the tree of the CI run of fd317f5, before the deck fitted four
steps in each window (0.1027 mV at tt with four); the leak, cmp_trip and
transducer_dc figures come from the tree before phase_gen's present delay and the balanced
acc_cell, and were not run again (leak simulates both changed cells):

| bench | figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|---|
| charge | net charge per pulse at 10 mV, 100 mV, 1.12 V (aC), balanced acc_cell with phase_gen's former delay | -4.2, -0.07, -0.94 | -8.4, -0.82, -2.83 | +0.30, +1.81, -3.96 | 20, met |
| leak | leakage onto vc at 10 mV (pA), schematic acc_cell | 0.008 | 0.003 | 14.2 | 20, met |
| cmp_trip | comparator's systematic trip (mV), schematic | -0.0005 | -0.010 | +0.165 | 0.05, unmet at ff_hot |
| transducer_dc | sink ratio flatness, fine (%) | -0.17 | -0.19 | +0.69 | 0.2, unmet at ff_hot |
| transducer_dc | lag at 10 mV (us) | 0.25 | 0.26 | 0.36 | 0.15, unmet |
| offset, no mismatch | equivalent offset (mV), three-step deck | 0.101 | 0.047 | 0.277 | 0.1, unmet at tt and ff_hot |

The charge figures come from before phase_gen's present delay. That delay leaves the charge
of the first drawn cell as it was (-7.1, -47.5 and -48.1 aC at tt against -7.2, -47.6 and
-48.8 aC), and with both changes the CI run reads the 10 mV level as above and the
crossings read every level within 9.4 aC (notes/charge-per-pulse.md). The whole charge
bench was not run again at the three corners with both changes.

Over 30 fixed-seed samples at tt, transducer_dc gives the transducer amplifier an offset
sigma of 1.9 mV, and the sink ratio's mismatch a calibrated error at 10 mV with a sigma of
0.68 dB in fine mode; cmp_trip gives the comparator's trip point a sigma of 0.51 mV. These
are the shares behind the offset row (doc/design_review.rst, W3 and W7).

`make -j4 crossings` ran each block's shortest bench with the drawn core at the corners
where the ranges cross (ss transistors at 3.6 V and -40 C; ff at 3.0 V and 85 C; ff with
wcs passives at 3.0 V and -40 C; ss with bcs passives at 3.6 V and 85 C). Its record is
runs/crossings.txt. Every block kept working there, the charge per pulse stays within
9.4 aC and rail_excursion within 0.212 V; cmp_noise misses 60 uV at three of them, which
stands in signoff/pending.

## Model

model/julmon_model.sv is a real-number model of the converter with julmon_ctrl inside it.
Each pulse maps the held voltage U on the capacitor as

    U(n+1) = xi(U) (U(n) + Vd) - Vd + (Q - I_leak T) / C,    Vd = Vf - Vt

where Vf is the follower's offset (vf - vc), Vt the transducer amplifier's (its input less
the top of its resistor string), Q the net charge of a pulse, I_leak the leakage out of vc,
T the clock period and C = 40 pF. xi(U) is the ratio at U0 raised to the sink ratio at U
over its value at U0, taken linear in ln U between 10 mV, 100 mV and U0. Decision k trips
when the input exceeds U(k) + Vf by more than the comparator's offset plus one seeded
normal sample of its noise. The model also gives an unrounded count, where the input lies
between the two held levels about its noiseless crossing in ln.

benches/blockruns.tcl holds the block runs that give every parameter at the corner of the
bench that calls it, through the corner's header and the netlist of the extracted core.
Each run instantiates the whole core alone, so under mismatch every run of one sample draws
the same part. The benches print each parameter with its source:

| parameter | block run | tt |
|---|---|---|
| XI_FINE, XI_FAST | five pulses of the whole core from 1.12 V, the last four steps fitted | 0.98418, 0.93590 |
| BEND at 100 mV and 10 mV | sink ratio with vc held by a source and SW1 closed | fine 0.99694 and 0.99948, fast 0.99339 and 0.99299 |
| VOS_FOLLOWER, VOS_TRANSDUCER | the pulse run from 10 mV, at the end of its last pause | +100.7 uV, +20.2 uV |
| VOS_COMPARATOR | trip search of the whole core with vc held at 10 mV, input less vf at the trip | +10.7 uV |
| VN_COMPARATOR | .noise of the whole core from the input to the preamp output, vc held at 10 mV | 62.6 uV |
| I_LEAK | leak at 10 mV | -0.10 pA |
| Q_FINE, Q_FAST | what the last four of five pulses from 10 mV leave beyond the decay | -34 aC, -405 aC |

The first pulse after the operating point is left out of each fit, because at 10 mV it
read 4 uV from the next ones at tt. Every fit spans an even number of steps, because a
chopped transducer amplifier would alternate the sign of Vt each period and a fit over an
odd number of steps books a third of it as charge. A block run that stops on a time step
runs once more at reltol 5e-4 and trtol 7, the conversions' retry settings, and the bench
prints which ones did.

The blocks' offsets give the converter's equivalent input offset. The transducer's current
follows vc + Vd, so vc + Vd decays geometrically, and the comparator trips when
vin - (Vt + Vcmp + eps/(1 - xi)) exceeds xi^N (U0 + Vd), where eps is the net charge a
pulse over C and xi the ratio at 10 mV. The follower's offset drops out to first order.
The benches print vos_mv = -(Vt + Vcmp + eps/(1 - xi)) in the sign of the former offset
bench, which measured the decay's asymptote less the trip point.

Three benches run the model:
- conv_fine at tt runs the fine-mode block runs beside its seven conversions, takes the
  comparator's offset from its own trip search at 10 mV, and prints agree_codes, the
  largest difference between the model's and the transistors' codes at 1.0 V, 100 mV and
  10 mV, with the model's codes and counts at all seven inputs.
- model_curve runs the block runs of both modes and prints the model's transfer curve from
  10 mV to 1.0 V with each input's calibrated error from its unrounded count, the mean
  steps, and each error term alone at 10 mV.
- mismatch runs the fine-mode block runs of each fixed-seed sample and prints vos_mv and
  the worst calibrated error from 30 mV to 1.0 V. Its leakage stays in the pulse runs'
  charge, so no deck of other cells draws devices of its own.

`signoff sim signoff/julmon.toml conv_fine --corner tt` on the tree of 8614e9e read the
model codes 8, 152 and 297 at 1.0 V, 100 mV and 10 mV against the transistors' 8, 152
and 296, so agree_codes = 1 against 2 (model count 296.26 against 295.67 at 10 mV). The
model codes at 464, 215, 46.4 and 21.5 mV read 56, 104, 200 and 249 against 56, 104, 200
and 248. model_curve at tt on the same tree gives the model's steps as 0.13834 dB (fine)
and 0.57409 dB (fast), and the error terms alone at 10 mV as -0.022 dB (offsets),
+0.037 dB (charge), -0.0001 dB (leakage) and -0.004 dB (sink ratio bend), +0.012 dB
together. These are model figures with parameters from the extracted core.

The mismatch bench over its 30 fixed-seed samples at tt (`signoff sim signoff/julmon.toml
mismatch --corner tt --samples 30` on the same tree, block runs of the extracted core, and the
CI run of 8614e9e alike) read vos_mv with a sigma of 3.035 mV,
and a worst calibrated error from 30 mV to 1.0 V of 0.044 to 1.212 dB, above 0.5 dB in 9
samples. The transducer amplifier's offset (sigma 2.85 mV over the samples) and the sink
ratio's bend at 10 mV set both. model_mismatch is a stretch row, printed only.

`make sample` converts 1.0 V, 100 mV and 10 mV of two named samples at tt with the
transistors and the extracted core, beside the model of the same part, and writes runs/sample.txt. Its
configuration, benches/sample.toml, has a stretch row of two samples only so that signoff
draws a mismatch sample; the bench then puts the named sample's seed into its header. On
sample 3 (follower offset +4.2 mV) and sample 29 (vos_mv +8.94 mV, the largest):

| sample | codes, transistors | codes, model | calibrated error at 10 mV, transistors | model |
|---|---|---|---|---|
| 3 | 8, 146, 279 | 8, 146, 280 | +0.650 dB | +0.507 dB |
| 29 | 7, 151, 263 | 7, 151, 264 | +4.333 dB | +4.296 dB |

The errors are taken from unrounded counts; the run is `make sample` on eeabf41. Both samples print the same vos_mv as their
samples of the mismatch bench, which shows that the conversions draw the same parts. A
hand run of the same bench on samples 9 and 13 found the model within one code of the
transistors at 10 mV in sample 9 and 14 codes early in sample 13 (289 against 303), where
the follower's and transducer's offsets leave only 0.3 mV of the 10 mV level at the
transducer's input. That stands in signoff/pending (mismatch_low_drive), and
notes/offset-mismatch-crosscheck.md compares both offset benches on these samples.

## Control logic

The logic bench (benches/logic_tb.sv, run by benches/logic.tcl) simulates julmon_ctrl
inside the real-number model (model/julmon_model.sv) in Icarus. The model runs with its
default parameters, so offsets, noise, charge and leakage are zero and every conversion
has exactly one right code: the first k at which the held level U0 xi^k, iterated as the
model iterates it, lies below the input, or the count limit. Each result is held to that
code with no tolerance, and away from the held levels also to N = ln(Uin/U0) / ln(xi)
rounded up. The bench also checks over and under, code_fast against the mode that the
conversion ran in, one valid pulse for each result with the result held through it, and
the length of every conversion: N + 1 periods for a trip at code N, and exactly the count
limit's 640 or 160 periods for a conversion that ends under range.

| case | stimulus |
|---|---|
| range, each mode | 120 inputs log-spaced from 1.3 V to 15 uV, inputs 1 ppb above and below the held levels after 0, 1, 2, 7, 40 and 120 pulses and after the count limit less 5, 2, 1 and 0 pulses and plus 1, U0 itself, 2 V, 0 V, -50 mV and 10 mV |
| back-to-back | 14 results in each mode, over range (1.5 V) and code 1 mixed, one or two periods each |
| mode change | inside a conversion, a 10-period pulse on the pin within one, 1 ns after the precharge edge, and 1 ns before the precharge edge and before each of the three falling edges ahead of it, in both directions |
| reset | at power-up with the mode pin high, inside a conversion with the mode changed during reset, and in a precharge half while valid is high |

A mode pin held for three periods before a precharge must be taken there. A later change
may be taken at that precharge or at the next one, because of the two-stage synchroniser,
but the conversion must run in one mode and code_fast must name it. After each reset the
first precharge must start within three periods of release, and the conversion that
follows must be whole and correct.

The reset test is part of the same run. It samples pre, run, fast, code, code_fast, valid,
over and under at every clk edge from the assertion of each of the three resets to six
periods after its release, and at the assertion and release themselves, and counts the
outputs found unknown (x or z) as unknown_outputs. Every failed check prints a line
starting with FAIL.

`signoff sim signoff/julmon.toml logic --corner tt` ran 375 conversions (about 69,000
clock periods) with failures = 0 and unknown_outputs = 0. These are figures of the model
with the RTL of julmon_ctrl; the CI run of fd317f5 read the same two figures.

The planted logic fault (tests/faults/limit_one_late.patch) compares the count limit one
count late, so a conversion below range makes one decision too many. Applied to a copy of
the tree, the bench reads failures = 38. An input between the held levels after 639 and
640 pulses (159 and 160 in fast mode) reads code 640 (160) without under, and each of 33
conversions that end under range takes one period more.

## Control logic flow

julmon_ctrl is placed and routed on sg13g2_stdcell by the stock OpenROAD flow (ORFS at
FLOW_HOME, platform ihp-sg13g2) with flow/config.mk and flow/constraint.sdc. `make flow`
runs `tclsh flow/run_flow.tcl build/flow`, and the flow bench of signoff/julmon.toml runs
the same script in its own run folder. The script runs the flow from synthesis to its
final report on one core, reads the detailed router's last violation count (its DRC report
must hold as many entries), and then times the routed design with flow/slack.tcl in one
OpenROAD session per corner. Each session loads the kit's slow (1.08 V, 125 C) or fast
(1.32 V, -40 C) Liberty alone, the flow's extracted parasitics and the committed SDC,
propagates the clock and sets derates of 0.95 early and 1.05 late on cells and nets. The
script exits non-zero when a step fails, when a report is missing or when a figure is not
printed.

The clock period is 500 ns. Every register that reads an input is clocked on the falling
edge, and every port budget counts from the rising edge. cmp, which the comparator decides
at the rising edge, may arrive up to 100 ns later, and so may mode and the release of
rst_n. Outputs must settle 100 ns before the next rising edge. A setup uncertainty of 1 ns
covers the clk high time of 249 to 251 ns. The flow repairs against both Liberty corners
with a hold margin of 0.1 ns, and the block holds 31 flip-flops in a core of 80 by 80 um
at 48% utilisation.

| figure | value | row |
|---|---|---|
| route_violations | 0 | flow_routed |
| setup_slack_slow_ns | 147.48 | setup_slow |
| hold_slack_slow_ns | 0.3675 | hold_slow |
| setup_slack_fast_ns | 148.35 | setup_fast |
| hold_slack_fast_ns | 0.1215 | hold_fast |

These figures come from `signoff sim signoff/julmon.toml flow --corner tt` on cf92302, and
the CI run of fd317f5 read the same; they are from the extracted layout (the routed design
with OpenRCX parasitics). The run on cf92302 took 80 s of wall time and 71 s of user CPU time beside a load average of 4 to 6 on eight
cores, and `make flow` read the same figures in 86 s. At both corners the worst setup slack is
the recovery of rst_n at a falling edge, with cmp into the counter close behind, and the
worst hold path runs from the mode synchroniser into fast. The flow's extraction has one
set of rules, so both corners time the same parasitics.

## CI cost

`HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run` on a clean clone of 0fdc6a7,
beside a read-only copy of shared/, on this machine's eight cores, took 52.4 minutes of
wall time and 17,415 s of user CPU time (exit 0, suites 5 passed, julmon SIGNOFF OPEN with
cmp_noise and offset open, the three drawn cells SIGNOFF PASS, every planted fault
caught). The run of 8614e9e, whose converter-level runs were the same to the time point,
took 44.2 minutes and 14,070 s, and the runs before it, with transfer, the model bench and
the offset bench in CI, took 17,368 to 21,063 s. On two cores 17,415 s is about 145
minutes by CPU time alone, against the 105 minutes that CI must keep within, and CI has
not been run pinned to two cores; this stands in signoff/pending as ci_two_cores. The CPU
time of the same runs differed by 24% between those two CI runs on this machine.

No bench of CI converts an input that another converts at the same corner: conv_fine
converts 1.0 V, 100 mV and 10 mV at every corner and 464, 215, 46.4 and 21.5 mV at tt,
conv_fast converts 1.0 V and 10 mV in fast mode, and the model's benches run block runs
and no conversion. The four configurations run side by side, and every conversion, trip
search and block run of a command bench runs in its own ngspice process at once, the
lowest input first because its conversion is the longest. The converter-level runs of
the CI runs of 8614e9e and 0fdc6a7 took the same counts (ngspice's `rusage all`, as the
benches print them):

| runs | clock periods | accepted time points | points a period |
|---|---|---|---|
| conversions of conv_fine and conv_fast | 2,642.6 | 677,906 | 256.5 |
| trip searches of the same benches | 58.6 | 58,367 | 996.0 |
| block runs of conv_fine at tt (fine mode) | 17.0 | 6,184 | 363.8 |
| block runs of model_curve at tt (both modes) | 37.1 | 15,456 | 416.6 |
| block runs of mismatch, 30 samples | 603.0 | 276,600 | 458.7 |
| all | 3,358.3 | 1,034,513 | 308.0 |

The planted faults' runs (model_curve at tt and the logic bench) come on top. A clock
period costs 237.8 accepted time points at tt in conv_fine (237.1 at ss_cold and 241.9 at
ff_hot). Two of conv_fast's twelve conversions (10 mV at tt with 249 ns and at ss_cold
with 251 ns) stopped on a time step, as in every run since b57b615, and were run again at
trtol 7 and the same reltol; their points count with the stopped runs', so conv_fast read
370.2 points a period at tt. The totals are over the 900,000 points of the budget, and a
period at tt is over 200; both stand in signoff/pending (time_points, ci_time_points), and
notes/converter-time-points.md and notes/offset-bench-windows.md record the settings
tried. The totals were summed from the build folder of each run with

    grep -ahE '^(periods_total|points_total|trip_periods|trip_points|block_periods|block_points) = ' \
        build/signoff/julmon/spec/{conv_fine,conv_fast,model_curve,mismatch}/*/command.log \
        | awk '{sum[$1] += $3} END {for (n in sum) print n, sum[n]}'

which gives periods and points of the conversions (periods_total, points_total), of the
trip searches and of the block runs under their own names.

Every bench has a time-out of at least twice its time in the CI run of 0fdc6a7, with the
machine full (from the start and end times of each bench's files): conv_fine 110 minutes
(50.5 at ss_cold, 40.6 at tt), conv_fast 80 (37.9 at ss_cold, one retry included), flow 10
(2.3), charge_10mv 40 (18.0 to 19.7 a corner), and the other benches signoff's default of
30 (each mismatch sample at most 11.3 minutes, model_curve 2.1, every block bench under
2).
charge, offset and sample are make targets, outside CI: charge has 60 minutes (past 20
minutes beside a CI run), offset the default (each sample under 4 minutes in `make
offset`), and sample 100 (12 minutes a sample with two side by side, and 26 minutes for sample 9, whose 10 mV conversion was run again after a time-step stop).

## Use

| command | what it does |
|---|---|
| `make` | compiles the control logic for d_cosim, checks that it synthesises, and draws the core (`make layout`, GDS in build/gds) |
| `make plots` | draws doc/core_layout.png from the GDS (layout/plot_layout.py) |
| `make demo` | converts 100 mV at tt and prints the code and its dB value |
| `make test` | runs the tcltest suites and `signoff run` on every configuration in signoff/, side by side (what `.ci/run` calls) |
| `make charge` | net charge per pulse on vc at every corner (about 9 minutes a corner), written to runs/charge.txt |
| `make -j4 crossings` | each block's shortest bench at the four crossings of the ranges, written to runs/crossings.txt, failures too |
| `make curves` | the model's transfer curve at the three corners (model_curve), written to runs/model_curve.txt |
| `make points TREE=DIR` | the transistor codes of a finished sign-off run in DIR, written to runs/transistor_points.txt |
| `make offset` | the offset bench's 30 fixed-seed samples at tt, written to runs/offset.txt, a cross-check of the mismatch bench |
| `make sample` | converts 1.0 V, 100 mV and 10 mV of the fixed-seed samples named by SAMPLES (3 and 29) at tt beside their model, written to runs/sample.txt |
| `make plots` | also the datasheet's plots from those two records and the demo's waveform (installs matplotlib into build/venv) |
| `make flow` | julmon_ctrl through the stock OpenROAD flow into build/flow, with its route violations and slack |

The project needs these tools on the machine: ngspice 45 with its d_cosim and Icarus
libraries, Icarus Verilog, Yosys with read_slang, Tcl 8.6 with tcltest, Magic and netgen, a Python
with KLayout's module (PYTHON_EXE; `.ci/run` installs it from PyPI where it is missing),
the IHP SG13G2 kit under PDK_ROOT, the OpenROAD flow scripts (ORFS) under FLOW_HOME with
their OpenROAD, and `signoff`, the sign-off command that judges every row of the
specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in signoff/pending with its reason.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, julmon_core.sp as the analog top |
| rtl/ | julmon_ctrl.sv |
| flow/ | the OpenROAD flow's design configuration and constraints of julmon_ctrl, run_flow.tcl, slack.tcl |
| layout/ | julmon_core.tcl, the Magic script that draws acc_cell, transducer_amp and transducer_path; rhigh_layers.py, which adds the implant layers Magic leaves out; plot_layout.py |
| benches/ | ngspice decks, the converter runner conv.tcl, the block runs of the model (blockruns.tcl), the model benches (model.tcl), the d_cosim wrapper, the logic bench logic_tb.sv with its runner logic.tcl, and crossings.toml and sample.toml, the configurations of `make crossings` and `make sample` |
| tools/ | caldb.tcl, calibrated dB error from codes |
| signoff/ | julmon.toml, the locked julmon.limits.toml, one analog configuration per drawn cell, pending |
| tests/ | tcltest suites, their cases, and faults/ with the planted faults |
| runs/ | records of the longer make targets |
| doc/ | design review, core_layout.png (made by `make plots`) |
| notes/ | one note per design failure, with its cause and fix |
