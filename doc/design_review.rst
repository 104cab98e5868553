Design review
=============

The plan of julmon was reviewed twice before and during the first design work. Each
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
     - charge bench at 10 mV, 100 mV and 1.12 V (``make charge`` runs it at every
       corner): -380, -362 and -336 aC at tt, -290 to -208 aC at ss_cold, -487 to
       -467 aC at ff_hot; unmet (20 aC), see D1.
   * - R2
     - serious
     - offset row, 30 samples: the follower's offset reached the code with weight 0.84,
       1.42 mV of sigma.
     - vf feeds both the preamp and the transducer (julmon_core), so the follower's
       offset cancels but for its share through the park.
     - offset bench, 30 fixed-seed samples, decay asymptote less the comparator's trip
       point: sigma 3.62 mV and mean -1.19 mV at tt, of which the comparator's trip
       point has 0.67 mV; unmet (limit 1.2 mV). The transducer's zero and the
       follower's share through the park and the overlap (D2) dominate.
   * - R3
     - serious
     - cmp_noise at 85 C: with only the StrongARM as load the preamp is kT/C limited at
       80 to 130 uV.
     - cap_cmim band-limiting loads on the preamp outputs. The planned 0.4 pF a side
       left the source's share at about 60 uV at ff_hot, so the built loads are about
       1.1 pF a side (output pole 2.4 MHz at tt).
     - cmp_noise at every corner with the 10 kohm source in the deck: 31.8 uV at tt
       (source share 24.3 uV), 22.2 uV at ss_cold, 46.3 uV at ff_hot; met.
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
     - conv_fine at every corner, err_10mv_db as the worst over quantisation phases
       (second review, S2): -1.10 dB at tt, -1.64 dB at ss_cold,
       -0.70 dB at ff_hot; unmet, listed in ``signoff/pending``.
   * - R6
     - serious
     - ss_cold, fast, 10 mV with a full-period precharge: code 118, valid at 60.0 us.
     - Precharge in the clk-low half before the first decision (julmon_ctrl), so a code N
       takes N + 1 periods; SW0 at most 500 ohm.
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
       over); passed. The logic bench around the model is not built yet.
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
       over every quantisation phase (``caldb::worst_phase_db``).
     - ``tests/caldb.test`` (known answers, both signs); conv_fine prints err_10mv_db,
       err_10mv_code_db and err_10mv_cont_db; at tt the worst phase reads -1.10 dB
       against -0.97 dB at the phase that ran; unmet (see R5).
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
       passed. The logic bench around the model is not built yet.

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
     - None yet. The candidates are a smaller SW1, p1 edges far faster or slower than
       the sink node's time constant, and a trimmed ratio of SW1's NMOS and PMOS.
     - charge bench: -380, -362 and -336 aC at 10 mV, 100 mV and 1.12 V at tt, up to
       -487 aC at ff_hot; unmet (budget 20 aC), listed in ``signoff/pending``.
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
     - phases bench: p0_glitch 0 at tt, ss_cold and ff_hot.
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
     - None yet; a longer mirror length or another mirror scheme is needed.
     - transducer_dc: flatness 0.43% (budget 0.2%), lag 0.27 us (budget 0.15 us) at tt;
       unmet, listed in ``signoff/pending``.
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
