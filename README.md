# julmon

julmon is a logarithmic ADC for the receive-power monitor of an optical transceiver, on
IHP SG13G2. It converts one input, 10 mV to 1.0 V above a 0.5 V common level (vcm), into
a code that counts steps of constant ratio. A 40 pF capacitor is precharged to U0 =
1.12 V above vcm and loses a fixed fraction of its voltage on every 2 MHz clock pulse
through a voltage-to-current transducer, so after N pulses it holds U_N = xi^N U0. The
comparator stops the count at the first held voltage below the input, and the count
N = ln(Uin/U0) / ln(xi) is the code. A mode pin selects fine steps (about 0.14 dB) or
fast steps (about 0.57 dB).

The technique is charge accumulation with impulse feedback, after Z. Mychuda et al.,
"Logarithmic ADC with Accumulation of Charge and Impulse Feedback – Construction,
Principle of Operation and Dynamic Properties", Section II and Fig. 1. Here the
transducer's output is steered onto the capacitor during each pulse and parked on the
follower's output between pulses, so its current never stops and the sink node never
floats.

## Block diagram

```
       u0                                    vin (behind 10 kohm)
       |                                      |
       | SW0                                  v inn
   +---o--------- vc ---> follower ---- vf ---+--> preamp --> strongarm --> sr_latch --> level_down --> cmp
   |   acc_cell            (x1)          |    |                  ^ clk_cmp
   |   40 pF to vcm                      |    +--> transducer in
   |                                     |
   |   SW1 (pulse)        SW2 (park)     |
   +---o--------- sink ------o-----------+
                   ^
                   +---- transducer sink, k (vf - vcm) / R

   clk, run, pre, fast --> level_up --> phase_gen --> p0 p1 p2, complements, clk_cmp
```

| cell | function |
|---|---|
| acc_cell | 40 pF cap_cmim array on vcm, SW0 from u0, SW1 and SW2 with half-size dummies |
| follower | PMOS-input two-stage Miller op-amp in unity gain (follower_amp inside) |
| transducer | regulated NMOS into rhigh segments to vcm, mode switch, cascode mirrors of ratio 1/5 (transducer_amp and transducer_path inside) |
| preamp | PMOS pair with rhigh loads and cap_cmim band-limiting loads |
| strongarm | StrongARM latch with PMOS inputs and output inverters |
| sr_latch | NAND latch that holds the decision through reset |
| level_up | VDDL to VDD shifter with its own input inverter on vddl |
| level_down | VDD to VDDL inverter for the decision |
| phase_gen | make-before-break drive of SW1 and SW2, SW0 drive, clk_cmp |
| bias | mirrors the 10 uA reference into every bias current and cascode voltage |
| julmon_core | analog top (cells/julmon_core.sp) |
| julmon_ctrl | conversion control, rtl/julmon_ctrl.sv |

Analog cells are hand-written SPICE on sg13_hv devices for VDD = 3.0 to 3.6 V and
-40 to 85 C. The control logic runs on the 1.2 V core supply and is simulated inside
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
duty cycle is part of the step's +-1% spread. A conversion that ends with code N takes
N + 1 clock periods from the start of its precharge to valid.

## Results

Every figure below is a schematic figure: no block is drawn yet, so nothing is extracted.
Each comes from the bench named in the last sign-off run (`make test` on a clean clone),
whose full table is written to build/signoff/julmon/spec/table.md. Unmet rows stand in
signoff/pending with their reasons.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| function_typ, fit error of seven codes | at most 1.0 dB | 0.28 (see below) | | | transfer | met |
| function, decade ratio | 0.9 to 1.1 | 1.048 | 1.082 | 1.035 | conv_fine | met |
| error_10mv, worst phase | +-0.5 dB | -1.10 | -1.64 | -0.70 | conv_fine | unmet |
| step_fine | at most 0.25 dB | 0.135 | 0.083 | 0.229 | conv_fine | met |
| step_fast, worst of 249 to 251 ns | at most 1.0 dB | 0.571 | 0.357 | 0.976 | conv_fast | met |
| tconv_fine | at most 250 us | 153.0 | 248.0 | 90.5 | conv_fine | met |
| tconv_fast, worst of 249 to 251 ns | at most 60 us | 37.0 | 58.5 | 22.0 | conv_fast | met |
| cmp_noise | at most 60 uV | 31.8 | 22.2 | 46.3 | cmp_noise | met |
| offset, sigma of 30 samples | at most 1.2 mV | 3.62 | | | offset | unmet |
| pm_follower | at least 60 deg | 86.1 | 106.5 | 71.6 | stab_follower | met |
| pm_transducer | at least 60 deg | 69.0 | 73.8 | 64.1 | stab_transducer | met |
| idd_fine | at most 250 uA | 185.4 | | | conv_fine | met |
| model_agree, model_mismatch | | | | | model, model_mc | not built |
| logic and flow rows | | | | | logic, flow | not built |

The converter's equivalent offset averages -1.19 mV over the 30 offset samples at tt,
mostly the net charge that SW1 leaves on vc every pulse
(doc/design_review.rst, D1). It is what moves the 10 mV reading by about 1 dB.

The function_typ figure is caldb's fit of the seven codes 8, 51, 109, 153, 198, 258 and
305 at 1.0, 0.5, 0.2, 0.1, 0.05, 0.02 and 0.01 V. In the last sign-off run transfer hit
its old 40-minute time-out during its 10 mV conversion, after the first six codes; the 10
mV code is the one conv_fine's identical 10 mV run gave at tt in the same sign-off run.
transfer now has 100 minutes.

A converter run at reltol 2e-4 takes about 2.4 s a clock period at tt with eight runs
sharing the machine, so the 10 mV fine conversion at tt takes about 12 minutes and
conv_fine at ss_cold about half an hour. The first whole-converter run, before the
time-step fix in notes/xspice-time-step.md, took 6.5 s a clock period. The last whole
CI run on eight cores stopped after 40 minutes on transfer's time-out, with every other
bench done and every other miss on the pending list; transfer alone takes about 52
minutes, so CI takes about an hour, above the 30 minutes it aims at.

## Use

| command | what it does |
|---|---|
| `make` | compiles the control logic for d_cosim and checks that it synthesises |
| `make demo` | converts 100 mV at tt and prints the code and its dB value |
| `make test` | runs the tcltest suites and `signoff run` on every configuration in signoff/ (what `.ci/run` calls) |
| `make charge` | net charge per pulse on vc at every corner (about 16 minutes a corner), written to runs/charge.txt |

The project needs these tools on the machine: ngspice 45 with its d_cosim and Icarus
libraries, Icarus Verilog, Yosys with read_slang, Tcl 8.6 with tcltest, the IHP SG13G2
kit under PDK_ROOT, and `signoff`, the sign-off command that judges every row of the
specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in signoff/pending with its reason.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, julmon_core.sp as the analog top |
| rtl/ | julmon_ctrl.sv |
| benches/ | ngspice decks, the converter runner conv.tcl and the d_cosim wrapper |
| tools/ | caldb.tcl, calibrated dB error from codes |
| signoff/ | julmon.toml, the locked julmon.limits.toml, pending |
| tests/ | tcltest suites and their cases |
| doc/ | design review |
| notes/ | one note per design failure, with its cause and fix |
