Design review
=============

The plan of julmon was reviewed twice before and during the first design work, and the
whole converter once more when it first worked at typical, and the drawn core once it
met its rows with the extracted cells. Each
finding below is a case that fails under the plan as first written, with the fix as
built and the run that covers it. Results are schematic figures at tt from the runs
named in the last column, unless another corner is named. Figures that are not met
are marked as such and stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix as built
     - test or run, result
   * - R1
     - serious
     - tt, fine, 10 mV: SW1 with one dummy and a floating sink node leaves about 0.4 fC
       on vc per pulse, 1.26 mV of offset and -0.96 dB at 10 mV.
     - SW1 and SW2 switch make-before-break as a steering pair (phase_gen), SW1 has
       half-size dummies on both sides and SW2 one on the sink side (acc_cell), C is
       40 pF.
     - charge bench at 10 mV, 100 mV and 1.12 V: with the transmission gates -380 to
       -336 aC at tt and up to -487 aC at ff_hot. With the steering pair of W1
       -10.0, -0.2 and -3.6 aC at tt, -10.2, -0.8 and -1.8 aC at ss_cold, and +26.0,
       +26.3 and -7.6 aC at ff_hot, where SW0's leakage added about 36 aC a period.
       With SW0's off level one PMOS gate-source voltage above u0 (phase_gen), -3.0,
       +2.3 and -5.1 aC at ff_hot on the schematic; met. acc_cell's own configuration
       holds the 10 mV figure on the extracted cell at every corner (charge_10mv).
   * - R2
     - serious
     - offset row, 30 samples: the follower's offset reached the code with weight 0.84,
       1.42 mV of sigma.
     - vf feeds both the preamp and the transducer (julmon_core), so the follower's
       offset cancels but for its share through the park.
     - offset bench, 30 fixed-seed samples, decay asymptote less the comparator's trip
       point: sigma 3.62 mV and mean -1.19 mV at tt before W1; now sigma 2.34 mV and
       mean 0.01 mV, of which the comparator's trip point has 0.57 mV and the decay
       asymptote 2.28 mV; unmet (limit 1.2 mV), see W3.
   * - R3
     - serious
     - cmp_noise at 85 C: with only the StrongARM as load the preamp is kT/C limited at
       80 to 130 uV.
     - cap_cmim band-limiting loads on the preamp outputs. The planned 0.4 pF a side
       left the source's share at about 60 uV at ff_hot, so the built loads are about
       1.1 pF a side (output pole 2.4 MHz at tt).
     - cmp_noise at every corner with the 10 kohm source in the deck: the preamp with
       its source 31.8 uV at tt, 22.2 uV at ss_cold, 46.3 uV at ff_hot. With the
       follower in front, see W8 and Y5.
   * - R4
     - serious
     - ss_cold, 3.0 V, vc = 1.62 V: body effect needs 2.9 V on the transducer gate and
       the amplifier rails.
     - Transducer NMOS sized for at most 0.1 V of overdrive at 62 uA, amplifier output
       swings to VDD - 0.15 V.
     - stab_transducer at 10 mV, 100 mV and 1.12 V in both modes; the run fails when the
       amplifier output comes within 0.1 V of VDD. Headroom 0.64 V at tt, 0.27 V at
       ss_cold; margin 69.0 deg at tt; met.
   * - R5
     - serious
     - ff_hot, fine, 10 mV: the error budget summed to 0.61 dB and the calibrated error
       comes in whole steps.
     - Every error but quantisation is held below 0.2 dB by its allocation (offsets,
       charge, leakage, ratio flatness, lag).
     - conv_fine at every corner, err_10mv_db as the worst over a quantisation phase
       common to the three codes (second review, S2): -1.10 dB at tt, -1.64 dB at
       ss_cold and -0.70 dB at ff_hot before W1; now +0.276, -0.087 and -0.235 dB in
       the sign-off run of CI, met on the schematic. With the extracted acc_cell,
       transducer_amp and transducer_path, +0.276 dB at tt and +0.173 dB at ss_cold
       (single runs of conv_fine); every corner in the README's CI run.
       The model bench prints each error term alone at 10 mV at its corner
       (model_curve, err_10mv_offsets_db, _charge_db, _leakage_db and _bend_db), with
       each parameter from a block run of the extracted core: -0.014, +0.033, -0.0001
       and -0.004 dB at tt (``signoff sim`` on 4f5aafe, model figures).
   * - R6
     - serious
     - ss_cold, fast, 10 mV with a full-period precharge: code 118, valid at 60.0 us.
     - Precharge in the clk-low half before the first decision (julmon_ctrl), so a trip
       at code N takes N + 1 periods; SW0 at most 500 ohm.
     - conv_fast at every corner, tconv_us, worst of 249 to 251 ns: 37.0 us at
       tt, 58.5 us at ss_cold, 22.0 us at ff_hot; met.
   * - R7
     - serious
     - CI time: about 5,200 clock periods of transistor runs at 1.7 s a period.
     - One conversion per ngspice run; conv_fine, conv_fast and transfer are command
       benches over single-conversion runs.
     - The first whole-converter run took 6.5 s a clock period, and 2.4 s after the
       time-step fix (``notes/xspice-time-step.md``); CI's time is in the README.
   * - R8
     - minor
     - 0 V input at ss_cold with a positive offset trips near code 822, and under never
       rises.
     - Count limits of 640 (fine) and 160 (fast) in julmon_ctrl, with under set.
     - ``tests/ctrl.test`` (Icarus) runs both limits and an input above U0 (code 0,
       over); passed. The logic bench runs both limits around the model, with inputs on
       either side of the held levels next to them, 0 V and inputs above U0; 0 failures
       (``signoff sim``, not yet in a CI run).
   * - R9
     - minor
     - 3.6 V corner: hv NMOS is rated at 3.3 V only for L of 0.6 um or more, PMOS for
       0.5 um or more.
     - Every device whose gate or drain can see VDD keeps those lengths. The only
       shorter devices (0.45 um) are level_up's input inverter on vddl.
     - Read in every file of ``cells/``; no device that sees VDD is shorter.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix as built
     - test or run, result
   * - S1
     - serious
     - A 10 mV conversion followed by a 1.0 V one: the follower slews 3.8 V/us, vf is at
       most 0.95 V at the first decision, and the converter reads code 0 with over.
     - Held in the first transistor run (vf at 0.88 V, code 0, over), and in fast mode at
       ss_cold after a first fix, where the saturated preamp had not swung back. The
       follower's tail is now 20 uA with about 2 pF of Miller capacitance, and its output
       stage 50 uA (``notes/follower-recovery.md``).
     - Every conv_fine, conv_fast and transfer run starts from vc at 10 mV above vcm, and
       prints u0_held (vf at the first decision) and over, and fails on an over-range
       reading: vf within 2 mV of U0 and no over at every corner (1120.3 mV at tt
       fine, 1118.8 mV at ss_cold fast); met.
   * - S2
     - serious
     - ff_hot with a 0.9 mV early trip: error_10mv passes at one quantisation phase
       (0.24 dB) and fails at another (0.71 dB).
     - conv_fine finds unrounded counts from the preamp's settled output at the two
       decisions around each trip, and err_10mv_db is the worst calibrated code error
       over a quantisation phase common to the three codes (``caldb::worst_phase_db``).
     - ``tests/caldb.test`` (known answers, both signs); conv_fine prints err_10mv_db,
       err_10mv_code_db and err_10mv_cont_db; at tt the worst phase reads +0.276 dB in
       the sign-off run of CI; met on the schematic (see R5).
   * - S3
     - serious
     - ff_hot, fast, U0, parked: the follower's output stage keeps 11 uA of 30 uA and the
       margin falls from 65 to about 50 deg.
     - The output stage carries 50 uA, so 31 uA remain with 19 uA parked.
     - stab_follower, worst of fine and fast, parked and unparked, at 10 mV, 100 mV and
       1.12 V, with the real transducer, preamp and StrongARM as loads: 86.1 deg at tt,
       106.5 deg at ss_cold, 71.6 deg at ff_hot (fast, parked, 1.12 V); met.
   * - S4
     - serious
     - The step follows the clk high time: 52% duty lifts the fast step at ff_hot to
       1.01 dB, 48% moves the 10 mV fast conversion past 60 us.
     - The clk high time is an interface limit of 249 to 251 ns (the pulse width's
       share of the +-1% step spread), and its drift after calibration at most 0.3 ns,
       both in the README.
     - conv_fast runs at 249, 250 and 251 ns and reports the worst step and time;
       0.563, 0.571 and 0.571 dB at tt for 249, 250 and 251 ns, worst 0.976 dB at
       ff_hot and 58.5 us at ss_cold; met.
   * - S5
     - minor
     - A mode change during a conversion: the next valid code is a fast code read as a
       fine one.
     - julmon_ctrl stores the mode of each finished conversion with its code and
       presents it as code_fast.
     - ``tests/ctrl.test`` changes the mode inside a conversion and 1 ns before the
       precharge edge, and checks code_fast against the mode each conversion used;
       passed. The logic bench around the model changes the mode inside conversions and
       1 ns before each of the last four falling edges ahead of a precharge; 0 failures
       (``signoff sim``, not yet in a CI run).

Findings during the first design
--------------------------------

These cases came up while the blocks were designed on their own benches and joined
into the converter. Each is a fault of the plan as written, shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix as built, or the reason for none
     - test or run, result
   * - D1
     - serious
     - Charge per pulse: the vc-side dummy of SW1 gives up its charge when a pulse
       starts and takes it back when it ends, so it nets to zero over each cycle. The
       net error is the part of SW1's own channel charge that splits differently at
       closing and at opening (``notes/charge-per-pulse.md``).
     - SW1 and SW2 became a current-steering pair (W1).
     - charge bench, see W1.
   * - D2
     - serious
     - The follower's offset also reaches vc through the SW1 and SW2 overlap (two of
       about 0.9 ns a pulse), which the plan's share c = (C_sink/C)/(1 - xi) leaves out.
     - None needed in the plan's arithmetic: the offset bench measures the converter's
       own equivalent offset, which holds this path.
     - offset bench (see R2).
   * - D3
     - serious
     - p0 = pre AND NOT clk overlaps the end of the pulse, because p1 falls about 6 ns
       after clk while pre rises just after that edge, so u0 would drive the sink.
     - phase_gen also gates p0 with the last tap of its delay chain, so SW0 closes only
       after SW1 has opened (p0 high for about 247 ns).
     - phases bench, with run and pre driven as julmon_ctrl drives them (W10): SW0
       closes 0.79 ns after the last pulse at tt, 0.89 ns at ss_cold and 0.68 ns at
       ff_hot (row precharge_gap).
   * - D4
     - minor
     - level_up's planned ports (in inb) need a complement on vddl from outside.
     - level_up makes the complement itself with an inverter on vddl; its ports are
       in out outb vddl vdd vss.
     - phases bench at every corner: level_up delays 1.1 to 2.4 ns, pulse width within
       0.5 ns of the clk high time.
   * - D5
     - serious
     - One vcasp and one vcasn cannot serve the transducer's 466:1 current range from
       133 nA (fine, 10 mV) to 62 uA (fast, U0).
     - The mirrors switch extra units in fast mode (3 + 3 PMOS, 15 input and 3 output
       NMOS), so each mode spans 113:1 a unit with the ratio unchanged. The transducer's
       ports gain vcasn and vcasp.
     - transducer_dc: step 0.1393 dB fine and 0.5724 dB fast at tt, both inside their
       windows.
   * - D6
     - serious
     - Sink ratio flatness and lag: the NMOS mirror's cascode DIBL moves the ratio by
       0.4% over the range, and 127 nA cannot charge the mirror nodes in 0.15 us.
     - The output cascode is now the steering pair, and one input cascode of five
       steering devices serves both modes, so the input and output units see the same
       drain voltage (``notes/transducer-output-cascode.md``). The lag has no fix yet.
     - transducer_dc: flatness 0.20% at tt, 0.17% at ss_cold and 0.67% at ff_hot, from
       sink leakage at 85 C; lag 0.25, 0.26 and 0.33 us; both unmet at some corner
       (budgets 0.2% and 0.15 us), listed in ``signoff/pending``.
   * - D7
     - minor
     - The loops of the follower and the transducer close inside their cells, where a
       loop-gain probe cannot go.
     - The amplifiers are cells of their own (follower_amp, transducer_amp,
       transducer_path) and the stability benches open the loops with a Tian probe.
     - stab_follower and stab_transducer at every corner.
   * - D8
     - serious
     - The preamp's output level follows rhigh from 1.1 V (ss_cold) to 0.5 V (ff_hot),
       where an NMOS-input StrongARM decides in 31 ns; a 0.4 pF band-limiting load
       leaves the source noise near 60 uV at ff_hot.
     - PMOS-input StrongARM with output inverters; about 1.1 pF a side on the preamp.
     - cmp_func at every corner: correct decisions at +-0.3 mV at 0.51 V and 1.62 V,
       1.7 to 2.1 ns; cmp_noise met (R3).

Review of the whole converter
-----------------------------

The whole converter was reviewed once more when it first worked at typical, with every
block as transistors and the control logic in the loop. The figures are schematic figures
from ``signoff sim signoff/julmon.toml BENCH --corner CORNER`` on the tree that carries
the fix, one bench at one corner, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix as built, or the reason for none
     - test or run, result
   * - W1
     - serious
     - The transmission-gate SW1 left -380, -362 and -336 aC on vc per pulse at 10 mV,
       100 mV and 1.12 V at tt and up to -487 aC at ff_hot, about -0.6 mV of equivalent
       offset.
     - SW1 and SW2 are a pair of saturated 64/1 NMOS devices with a common source at the
       mirror's output, the output cascode of the 5:1 mirror (acc_cell). Their gates
       swing between ground and vsteer, a replica of vcasn behind a source follower in
       phase_gen, through NMOS-only drivers (``notes/steering-drive.md``). The
       half-size dummies stay, driven by the complements. acc_cell's ports lose vdd,
       which nothing in it uses now, and phase_gen's gain vcasp for the replica.
     - charge, three sink currents a level extrapolated to zero, a 50 aC check reading
       back within 0.3 aC: -10.0, -0.2 and -3.6 aC at tt, -10.2, -0.8 and -1.8 aC at
       ss_cold, +26.0, +26.3 and -7.6 aC at ff_hot, where SW0's leakage added about
       36 aC a period (``notes/vc-leakage.md``). SW0's off level now tracks u0, and
       ff_hot reads -3.0, +2.3 and -5.1 aC; met at every corner on the schematic, and
       charge_10mv of ``signoff/acc_cell.toml`` on the extracted cell. The first
       drawn cell read -42 to -53 aC at 100 mV and 1.12 V; the balanced cell of X5
       reads within 8.5 aC at every level and corner.
   * - W2
     - serious
     - The converter's equivalent offset averaged -1.19 mV at tt, and a constant offset
       V leaves about 704 V dB at 10 mV after calibration.
     - The charge per pulse fell with W1, the transducer's output cascode moved into the
       steering pair, and the comparator's trip level is measured at each corner.
       The breakdown below is taken from the block benches, each term referred to vc.
     - offset without mismatch: 0.070 mV at tt, 0.111 mV at ss_cold, 0.173 mV at
       ff_hot; below 0.2 mV at every corner, above the plan's 0.1 mV. Terms at tt,
       ss_cold and ff_hot: charge per pulse at 10 mV -0.016, -0.023 and +0.027 mV;
       transducer zero (transducer_dc, vos_total_uv) -0.002, -0.012 and -0.030 mV;
       comparator trip (cmp_trip) -0.0005, -0.010 and +0.165 mV. The rest is the
       follower's share through the park and the steering overlap, which no block
       bench isolates. With the extracted core the offset bench first read 0.33, 3.02 and
       0.37 mV. The bench started from zero volts and read its first decay steps
       while the transducer's current still settled from the precharge
       (``notes/offset-bench-windows.md``). Started from the operating point and
       skipping three pulses a window, it reads 0.103, 0.064 and 0.285 mV with the
       extracted core; the budget stands in ``signoff/pending``.
   * - W3
     - serious
     - The equivalent offset had a sigma of 3.62 mV over 30 samples; the transducer
       amplifier's 20 um2 pair and 4 um2 loads alone gave more than 1 mV.
     - Shares were measured block by block over the same 30 seeds: transducer
       amplifier 1.9 mV (transducer_dc, vos_uv), comparator trip 0.51 mV (cmp_trip, the
       StrongARM 0.48 mV and the preamp 0.53 mV, partly cancelling). A 160/2 pair with
       8/8 loads took the amplifier to 0.38 mV on its own bench but moved the
       converter's offset to 12.7 mV, and larger StrongARM devices moved its
       systematic trip at ff_hot to 0.83 mV, so both cells stay as they were. A second
       resize lost its phase margin. A chopped amplifier (third attempt) gives
       0.62 mV on the schematic; drawn and extracted it leaves 57.6 deg of phase
       margin at ff_hot and stops every conversion on a time step at its toggle, so it
       is not in the cells (``notes/transducer-amp-offset.md``).
     - offset, 30 samples at tt: sigma 2.34 mV (decay asymptote 2.28 mV, comparator
       trip 0.57 mV), mean 0.01 mV on the schematic, and 2.49 mV with the extracted
       core; unmet (limit 1.2 mV), listed in ``signoff/pending``.
   * - W4
     - serious
     - CI cost: about 7,000 converter clock periods at about 440 accepted and 175
       rejected time points a period at tt (100 mV conversion at tt on the tree before
       this review, ``rusage all``), and CI may run on two cores.
     - The 11-tap make-before-break chain of phase_gen is one slow inverter and a
       cross-coupled NOR pair. conv_fast runs 249 and 251 ns only, transfer takes six
       of its seven inputs at 100 mV or above, the offset bench finds the comparator's
       trip by 13 bisection decisions, and the converter runs use reltol 5e-4, which
       gave the same codes as 2e-4 at 1.0 V, 100 mV and 10 mV at tt. conv.tcl prints
       each run's clock periods and accepted time points.
     - CI run of the drawn core (clean clone of 1a12c87): 3,922 converter clock
       periods (conv_fine 1,493, conv_fast 523, transfer 761, offset 969, trip-level
       runs 177), 267.7 accepted time points a period at tt (unmet, 200), 57.97
       minutes of wall time on eight cores and 17,003 s of CPU time, about 142 minutes
       on two cores (unmet, 120). Both stand in ``signoff/pending``; three attempts on
       the time points are in ``notes/converter-time-points.md``.
   * - W5
     - serious
     - The sign-off configuration listed the thin parents follower and transducer beside
       their parts, and a listed parent hides its child's layout.
     - Only leaf cells are listed. follower and transducer are included by
       julmon_core.sp and by the decks that use them.
     - ``signoff/julmon.toml``; every bench of the sign-off run. acc_cell,
       transducer_amp and transducer_path now carry layout keys, and their
       configurations (``signoff/CELL.toml``) pass DRC, LVS, extraction and their own
       row.
   * - W6
     - minor
     - Thin margins: tconv_fine 248.0 us at ss_cold, step_fast 0.976 dB at ff_hot,
       tconv_fast 58.5 us at ss_cold, step_fine 0.229 dB at ff_hot; the fine step at tt
       sat at 0.135 dB, off the centre of its window.
     - The steps are now read from unrounded counts (W9), the fine step at tt is
       0.1390 dB, on the window's centre, and the README's table gives each margin. The
       fast step reads 0.580 dB at tt, 1.3% above the centre of its window, from the
       251 ns pulse, and was not moved.
     - conv_fine and conv_fast in the sign-off run of CI: tconv_fine 236 us at ss_cold
       (5.6% margin), step_fine 0.234 dB at ff_hot (6.3%), tconv_fast 58.0 us at
       ss_cold (3.3%), step_fast 0.985 dB at ff_hot (1.5%); all met, still thin.
   * - W7
     - serious
     - Mirror mismatch bends the curve: a mirror unit's gm/Id falls from about 29 per volt
       at 10 mV to about 14 near U0, so a pair's threshold difference changes the step
       between decades, and no calibration point removes it.
     - transducer_dc prints each sample's sink ratio at 10 mV, 100 mV and 1.12 V in
       both modes and the calibrated error at 10 mV from the count integral. Larger
       units trade this error against the lag, because the mirror gates are driven by
       the signal current (``notes/transducer-mirror-mismatch.md``). No fix yet.
     - transducer_dc, 30 samples at tt: calibrated error sigma 0.68 dB fine and 0.34 dB
       fast, fine ratio sigma 5.2% at 1.12 V; unmet (0.1 dB and 1%), listed in
       ``signoff/pending``. 12/8 and 80/2 units met both at a lag of 3.0 us.
   * - W8
     - serious
     - cmp_noise drove the preamp from an ideal source and left out the follower's noise,
       which by estimate would take ff_hot from 46.3 uV to 58 to 69 uV.
     - cmp_noise drives inp from follower_amp in unity gain and prints the follower's
       share and the StrongARM's estimate (its input noise over the preamp's gain). The
       follower was not changed: three redesigns traded noise for margin
       (``notes/follower-noise.md``).
     - cmp_noise with ideal bias sources: 58.3 uV at tt, 41.0 uV at ss_cold, 85.9 uV
       at ff_hot, the follower's share 48.8, 34.5 and 72.3 uV. With the bias cell, see
       Y5.
   * - W9
     - minor
     - The steps were read from whole codes; at ff_hot the fast span is 41 codes, so one
       code is 2.4% of the step, more than the row's margin.
     - Both steps come from the unrounded counts; the code figures are printed beside
       them.
     - conv_fast at ff_hot: 0.985 dB from counts against 0.976 dB from codes at
       251 ns in the sign-off run of CI; met.
   * - W10
     - minor
     - The phases bench held run low until after its only precharge, so no pulse ended
       as pre rose and p0_glitch read 0 with or without the gate of D3.
     - phases drives pre and run as julmon_ctrl does, over two conversions of three
       pulses, and measures the steering overlap at both edges, the pulse width and the
       time from the last pulse's end to p0 rising. These are now rows of the project's
       own configuration.
     - phases: overlap 0.22 ns on and 0.33 to 0.35 ns off, pulse width within 0.3 ns
       of the clk high time, SW0 0.68 to 0.89 ns after the last pulse, at tt, ss_cold
       and ff_hot; met.
   * - W11
     - serious
     - The unrounded count interpolated the preamp's zero crossing and accepted a
       crossing up to one step outside the trip step, so the StrongARM's offset and
       kickback never reached err_10mv_db.
     - conv.tcl first bisects the preamp output at which the latch trips in the whole
       core at the same corner, with vc held between pulses, and caldb interpolates
       about that level. A crossing more than 0.2 mV of preamp output (about 10 uV at
       the input) outside the trip step fails the run. The first sign-off of the strict
       check stopped conv_fast at ss_cold on a crossing 0.08 mV outside, 0.009 of a
       step. With the drawn core, a trip level from the comparator chain alone (-0.73 mV
       at ff_hot) missed the loop's trip by 0.53 mV, because the kickback on vf depends
       on its loads (notes/preamp-zero-crossing.md).
     - ``tests/caldb.test``; conv_fine with the extracted core, trip level -0.151 to
       -0.173 mV at tt and -0.139 to -0.185 mV at ff_hot at the preamp output, 10 mV
       crossing 0.97 of the trip step at ff_hot.

Review of the drawn core
------------------------

The drawn core was reviewed once it passed DRC, LVS and every converter row with the
extracted acc_cell, transducer_amp and transducer_path. Two findings of the review of the
changes planned for the bottom of the range (F3 and F4) bear on the same repairs and are
kept here. Figures come from ``signoff sim`` of the named bench and corner on the tree
that carries the fix, unless another run is named; "extracted" means that the drawn cells
were simulated from their extraction and the other cells from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix as built, or the reason for none
     - test or run, result
   * - X1
     - serious
     - phase_gen's slow stage (one inverter of 0.5/7 and 1.65/5 um devices into clkdb)
       ran past its rails: clkdb swung from -1.65 V to +4.67 V at tt and by up to
       1.86 V past a rail at ff_hot, because the long devices' gate area coupled each
       clk edge onto a node that carried two small gates. The request NOR's gates saw
       up to 1.5 V above vdd, the stage's drain junctions were forward biased, and the
       converter's time step stopped there at larger trtol.
     - Two matched halves, each an inverter into 7.8 kOhm of rppd and 150 fF of
       cap_cmim, then an inverter into clkdb (phase_gen). Each RC node carries about
       ten times the gate it feeds. The clk inputs of the request and precharge NORs
       moved to the bottom of their stacks, and the on1 and on2 pull-downs are 2 um,
       because three neighbouring nodes came near the rails once the edges were faster
       (``notes/phase-gen-slow-stage.md``).
     - phases prints rail_excursion_v over all 34 nodes of phase_gen, held to 0.3 V by
       the project's row rail_excursion. Before the fix 1.65, 1.44 and 1.86 V at tt,
       ss_cold and ff_hot (clkdb). After it 0.213, 0.188 and 0.227 V, and 0.188 to
       0.212 V at the four crossings (off1); met. Every phases row holds at the
       seven corners (pulse width -0.385 to +0.389 ns). conv_fine with the new stage,
       extracted, at the former xtrtol 7: err_10mv_db +0.276, +0.173 and -0.235 dB,
       step 0.1388, 0.0870 and 0.2343 dB, tconv 148.5, 236.0 and 88.0 us, idd
       197.6 uA at tt; in the CI run of b57b615 (xtrtol 12, X2) -0.139, -0.087 and
       -0.235 dB, 0.1386, 0.0868 and 0.2341 dB, 148.5, 236.5 and 88.5 us; met.
   * - X2
     - serious
     - CI did not fit a two-core machine: 15,267 to 17,003 s of user CPU time, about 127
       to 142 minutes on two cores against CI's 120, before the model's transistor
       conversions and a longer transfer curve. The converter runs took about 800,000
       accepted time points at 268 a period at tt, and the offset bench's 30 samples
       printed none.
     - The clock of the converter runs is a pulse source with the logic clocked from it
       through an adc_bridge, at xtrtol 12 with a 10 ns maximum step, and a run that
       stops on a time step is retried at trtol 7 (``notes/converter-time-points.md``).
       Every conversion and trip search of a bench runs in its own ngspice process at
       once, so a bench takes its longest conversion. The offset bench runs four
       settling pulses and three measured steps a window without idle periods and ten
       trip decisions from +-4 mV (26.2 periods and about 9,750 points a sample instead
       of 32.3 and 14,000), with the same statistics on the same 30 seeds
       (``notes/offset-bench-windows.md``). acc_cell's row runs the charge bench's
       10 mV level alone (X5). The four sign-off configurations run side by side.
       Every converter-level bench prints its points beside its periods. A second
       round tried xtrtol 20 with a 15 ns step, trip searches at the conversions'
       reltol and the trapezoidal rule on the offset deck; each stopped runs or moved
       a figure (conversions at ss_cold, a latch outside its allowance at ff_hot, a
       trip search at tt, an offset sample, the offset's nominal figure by 60 uV), so
       only the retry changed, to trtol 7 at the same reltol
       (``notes/converter-time-points.md``, ``notes/offset-bench-windows.md``).
     - CI run of b57b615 (``/usr/bin/time -v`` around ``.ci/run`` on a clean
       clone, eight cores): 32.7 minutes of wall time and 12,782 s of user CPU time,
       about 107 minutes on two cores by CPU time alone (not run on two cores). The
       converter-level runs took 4,075.6 clock periods and 1,189,988 accepted time
       points (conversions 805,565, trip searches 67,442, offset 316,981), 237.7 a
       period at tt in conv_fine; both budgets (900,000 and 200) unmet and listed in
       ``signoff/pending``. offset on the new deck, 30 samples on the tree before
       phase_gen's change: sigma 2.482 mV against 2.490 mV on the former deck, each
       sample within 0.10 mV. CI run of 630fd5f, after the second round: 34.1 minutes,
       14,813 s of user CPU time (about 123 minutes on two cores), 1,173,959 points
       (conversions 789,536 with the cheaper retries, trip searches 67,442, offset
       316,981), 237.7 a period at tt; all three budgets unmet. CI run of fd317f5,
       with the model's benches and trip searches that decide 50 ns after their
       operating point: 51.7 minutes, 21,063 s of user CPU time (about 176 minutes on
       two cores), 4,430.8 clock periods and 1,279,870 points in the converter-level
       runs (conversions 789,536, the model's conversions 111,630, trip searches
       61,723 in 62.9 periods, offset 316,981), and 306 periods and 140,368 points in
       the model's pulse runs (510 periods and 176,806 points with its sink-ratio
       runs, CI run of e23fa73); all three budgets unmet.
   * - X3
     - serious
     - transfer converted 1.0, 0.7, 0.5, 0.3, 0.2, 0.1 and 0.01 V, so function_typ fit
       six codes from the top decade and one from the bottom, where error matters most
       and where the mirrors' curvature and the transducer's lag act.
     - transfer converts 1.0, 0.464, 0.215, 0.1, 0.0464, 0.0215 and 0.01 V and prints
       each input's calibrated error from its unrounded count beside fit_err_db
       (``tests/caldb.test`` checks the error at log-spaced inputs against known
       counts).
     - transfer in the CI run of b57b615: codes 8 to 296, fit_err_db 0.0125 dB
       (function_typ met), calibrated errors -0.003, -0.003, +0.009, +0.026 and
       +0.055 dB at 464, 215, 46.4, 21.5 and 10 mV.
   * - X4
     - serious
     - The planted circuit fault mirror_unit_width widened the fine output unit of the
       5:1 mirror in the schematic of transducer_path alone, a drawn cell, so LVS
       failed before any row ran and no figure had to catch it.
     - The fault is now mirror_unit_count: the mirror netlisted and drawn alike with
       four input units instead of five (``tests/faults/mirror_unit_count.patch``
       patches cells/transducer_path.sp and the unit order of layout/julmon_core.tcl,
       and its build remakes the layout). LVS matches, and the sink ratio row must
       catch it. swapped_finger stays the layout fault.
     - ``signoff run signoff/transducer_path.toml``: on a patched copy DRC, LVS and
       extraction pass and path_ratio_fine reads 0.2500 to 0.2503 against 0.198 to
       0.202; the faults check passes (caught).
   * - X5
     - minor
     - The drawn acc_cell added about -45 aC a pulse at 100 mV and 1.12 V (-7.2, -47.6
       and -48.8 aC at tt, extracted), where the schematic read within 10 aC.
     - A breakdown by coupling, removing one group of extracted capacitors at a time,
       put the whole of it on the wiring capacitance of the four steering gates to
       sink: each gate edge couples charge onto sink, which SW1 refills from vc as a
       pulse starts and SW2 from park as it ends, so the imbalance
       C(p1,sink) - C(p2,sink) - C(p1b,sink) + C(p2b,sink) (-52 aF) reaches vc at
       vsteer. Couplings onto vc carry no net charge. The sink bus now runs 1.5 um past
       the outer gate lines, the four devices on sink stand 6 um apart, and park's bus
       runs above the row like vc's; the imbalance is -1.7 aF
       (``notes/charge-per-pulse.md``). acc_cell's row runs the 10 mV level alone
       (benches/charge_10mv.sp, four runs a corner instead of fifteen, the same
       figure to the last digit and the 50 aC check).
     - charge, extracted: -4.2, -0.07 and -0.94 aC at tt, -8.4, -0.82 and -2.83 aC at
       ss_cold, +0.30, +1.81 and -3.96 aC at ff_hot at 10 mV, 100 mV and 1.12 V, the
       check reading 49.87 to 49.98 aC; met. ``signoff run signoff/acc_cell.toml``
       passes with charge_10mv -4.21, -8.44 and +0.30 aC, and -4.20, -8.42 and +0.22 aC
       in the CI run of b57b615. With the balanced cell the 10 mV count of conv_fine
       at tt moved from 295.31 (the run of X1) to 295.68 (that CI run), and
       error_10mv from +0.276 to -0.139 dB. The tolerance accounts for about 0.02 of
       a code of that (``notes/converter-time-points.md``), so the charge removed at
       the upper levels most likely carries the rest; the clock source, which also
       changed between the two runs, was not isolated.
   * - F3
     - moderate
     - A slow stage replaced by one RC before an inverter moves the pulse width by
       0.17 ns (tt) and 0.27 ns (ss_cold) for each 1% of the inverter's switching
       point, against 0.125 ns left in pulse_width at ff_hot, and tracks the passives
       while the level shifter's skew tracks the transistors.
     - Two matched inverting halves (X1), so each clk edge crosses one RC rising and
       the other falling. The first half's NMOS is 1.6 um against 2 um, which centres
       the level shifter's remaining skew (+0.56 to -0.26 ns by hand runs) over the
       corners. That skew is not tracked by the delay.
     - phases at the three corners and four crossings: the delay's own rise-fall skew
       at most 0.05 ns by hand runs; pulse_width -0.385 ns at ff_hot (0.010 ns less
       margin than before) and -0.385 to +0.389 ns over the seven corners (0.111 ns
       the narrowest margin, against 0.074 ns before); met.
   * - F4
     - moderate
     - trtol 15 stopped 0.9 ns after clk edges at tt, inside the clock bridge's 2 ns
       ramp and before clk_h moved, so the slow stage's repair alone would not bring
       the points a period from 268 to 200.
     - The stop is not the bridge's: with clk from a pulse source, and with the core
       alone and no XSPICE device, trtol 15 still stopped about 1.1 ns after an edge.
       Each stop is a Newton failure on a long step across a switching edge from which
       every shorter retry fails. With the RC delay a 20 ns step stops exactly at an
       edge's breakpoint. ngspice's OSDI load evaluates the kit's PSP devices at the
       failed iterate, so a bench cannot recover from one Newton failure. A second
       round tried xtrtol 20 with a 15 ns step (181.6 points a period at tt): it
       stopped four of six conversions at ss_cold, and at ff_hot a conversion's latch
       tripped 0.216 mV of preamp output from its trip level, beyond the bench's
       allowance. The runs keep xtrtol 12 with a 10 ns step and retry a stop at trtol 7
       and the same reltol; the budget is not met and stands in ``signoff/pending``.
     - hand runs of the 100 mV conversion at tt, first 120 periods: 237.1 points a
       period at xtrtol 12 and 10 ns, 217.4 at 15 and 10 ns, 222.7 at 12 and 15 ns, a
       stop at 12 and 20 ns;
       in the CI run of b57b615 two of twelve conv_fast conversions stopped
       and were run again (406.8 points a period at tt); CI runs of d2b1594 and
       96e72ae with xtrtol 20 failed as above (``notes/converter-time-points.md``);
       unmet.

Review of the model and CI cost
-------------------------------

The landed tree with the model, the logic bench, the flow and the datasheet was reviewed
for repeated simulation and for what its benches can convert, together with the review of
the planned bench restructure for CI on two cores (G1 to G7). G2 and G3, the two-core
run itself, are kept for that work and stand in ``signoff/pending`` as ci_two_cores.
Figures come from the named run on the tree that carries the fix; "extracted" means the
drawn cells from their extraction and the other cells from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix as built, or the reason for none
     - test or run, result
   * - Y1
     - serious
     - CI took 17,368 to 21,063 s of user CPU time on eight cores, 145 to 176 minutes
       on two cores by CPU time alone, against 120. transfer and the model bench
       converted 1.0 V, 100 mV and 10 mV at tt again after conv_fine, and every
       offset sample was measured by both the offset bench and model_mc.
     - conv_fine converts the seven inputs of the transfer curve at tt and holds the
       model of the same corner to its own codes, with fine-mode block runs only.
       transfer and the model bench left the configuration. The mismatch bench carries
       the offset row, and the offset bench is kept as ``make offset``.
     - CI run of 8614e9e on eight cores: 14,070 s of user CPU time and 44.2 minutes,
       against 17,368 to 21,063 s before; no input is converted twice at one corner.
       About 117 minutes on two cores by CPU time alone, so ci_two_cores stays open.
   * - Y2
     - serious
     - The trip search stepped the input within 4 mV of the held vc, but the trip lies
       at the follower's offset plus the comparator's, and the follower's offset has a
       sigma of 3.7 mV. Sample 3 (follower +4.2 mV) stopped with no trip at every level.
     - The search reads vf with the input at the held level and bisects from 4 mV on
       either side of it (``blockruns::trip_deck``). It prints the trip step against
       vf, which the model takes as the comparator's offset.
     - mismatch bench, sample 3 at tt: vf at +4.205 mV from the held level and the trip
       at +1.071 mV from vf. ``make sample`` converted sample 3 through at 1.0 V,
       100 mV and 10 mV (codes 8, 146 and 279, runs/sample.txt).
   * - Y3
     - moderate
     - model_mc took the comparator's offset, noise and leakage from decks of their own
       cells, so they drew other devices than the sample's pulse and ratio runs, and a
       sample was not one part.
     - Every block run of the mismatch bench includes the sample's netlist and
       instantiates the core alone: the pulse runs from 10 mV and 1.12 V, the sink
       ratios, the trip with vc held and a .noise of the whole core. The leakage stays
       in the pulse runs' charge instead of coming from a deck of its own.
     - ``make sample`` on samples 3 and 29: each conversion run prints the same vos_mv
       as the mismatch bench's sample of that number (-0.3677 and +8.9376 mV), so the
       conversions and the block runs draw the same part.
   * - Y4
     - minor
     - The datasheet's list of unmet items held the CI budgets (time points and two
       cores) among the part's characteristics.
     - The CI budgets are in the README only.
     - doc/datasheet.md, "Not met".
   * - Y5
     - serious
     - cmp_noise biased follower and preamp from ideal sources, leaving out the bias
       mirror's noise.
     - Both are biased from the bias cell, as in julmon_core.
     - cmp_noise on 7b482df: 62.7, 42.9 and 97.1 uV; unmet at tt and ff_hot.
   * - Y6
     - minor
     - At the count limit a conversion takes the limit's periods, not N + 1. Codes read
       at independent phases can add two steps of quantisation to error_10mv.
     - The datasheet and README say both.
     - The logic bench checks each conversion's length.
   * - G1
     - serious
     - The charge a pulse was fitted over three steps. With a chopped transducer
       amplifier whose offset alternates +a, -a, +a, a third of it is booked as charge,
       up to 0.95 mV of equivalent offset at a sigma of 2.85 mV.
     - Every pulse run has five pulses, and ratio and charge are fitted over the last
       four steps. ``blockruns::decay_ratio`` and ``charge_step`` refuse an odd number
       of steps. The offset deck fits four steps in each window. No chopper is in the
       cells yet, so no block run sets a chopper's state.
     - tests/blockruns.test: an offset alternating each period over four steps books
       less than 2% of (1 - xi) a as charge, and three steps fail. The comparison on
       the chopped schematic over 30 seeds waits for the chopper and stands in
       ``signoff/pending`` (chopper_fit_check).
   * - G4
     - moderate
     - ``signoff sim ... conv_fine --samples 3`` converts a nominal part, because
       conv_fine has no sampled row, so the trip search was never shown on a sample.
     - ``make sample`` runs benches/sample.toml, a configuration outside signoff/ with
       one stretch row of two samples. Each run converts 1.0 V, 100 mV and 10 mV of the
       sample that SAMPLES names, with the named seed in its header, and prints the
       model's calibrated error from the same part's block runs beside the transistors'.
     - ``make sample`` (runs/sample.txt) at tt: sample 3 reads +0.650 dB at 10 mV from
       the transistors and +0.507 dB from its model, sample 29 +4.333 and +4.296 dB.
       A hand run on samples 13 and 9 found the model 14 codes from the transistors
       at 10 mV in sample 13, where the transducer's drive nearly vanishes; that stands
       in ``signoff/pending`` (mismatch_low_drive).
   * - G5
     - moderate
     - Sink ratios taken from pulse runs hold two unknowns, and at 10 mV a zero charge
       puts BEND_FINE_10M 0.47% off.
     - The ratios come from the run that holds vc with a source and SW1 closed, as
       before. The cheaper ratio run is left to the work on two cores.
     - model_curve at tt before and after the block runs moved to five pulses: BEND
       0.99694 and 0.99948 (fine), 0.99339 and 0.99299 (fast), unchanged in their
       printed digits. The seeds were not run again for this finding.
   * - G6
     - moderate
     - A stop in one of the model's block runs voided every conv_fine row at tt, and
       model.tcl retried nothing.
     - conv_fine runs fine-mode block runs only. A block run or trip search that stops
       on a time step runs once more at reltol 5e-4 and trtol 7, the conversions'
       settings, and the bench prints which ones did. Trip searches run at the
       header's reltol of 1e-4.
     - CI run of 8614e9e: no block run or trip search was retried; two conv_fast
       conversions were retried as before. conv_fine at tt holds 17.0 periods of block
       runs against 30.0 in the former model bench.
   * - G7
     - minor
     - offset.sp prints -(Vt + Vcmp + eps/(1 - xi)), so a comparison with a bench of
       the other sign reads each difference as twice the value.
     - vos_mv of the mismatch bench keeps the offset bench's sign
       (``blockruns::equivalent_offset``).
     - tests/blockruns.test, known answers of -1.6000 and -1.7100 mV for unequal terms
       of both signs; the cross-check of both benches on the same 30 seeds in
       ``notes/offset-mismatch-crosscheck.md``.
