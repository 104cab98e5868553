# Transducer amplifier offset

The transducer amplifier's offset goes straight into the converter's equivalent offset. With a 20/1 PMOS input pair at 2.5 uA a side (weak inversion, about 69 uS) and 2/2 NMOS loads (about 32 uS), the loads give about 1.6 mV of sigma and the pair about 1.0 mV. transducer_dc reads 1.9 mV over 30 samples at tt, against 0.5 mV.

The lag of the transducer loop also reads as offset. At vcm + 10 mV the regulated NMOS carries 133 nA, so its source follower passes only about 0.22 of the loop gain and the loop is about four times slower than at U0. A lag that grows as the level falls removes a little more charge per pulse at the bottom of the range, which the offset bench sees as a constant term. An amplifier with less bandwidth therefore trades random offset for systematic offset.

## Attempts

| attempt | change | result | status |
|---|---|---|---|
| 1 | 160/2 pair, 8/8 loads, 24/4 second stage, 26 um Miller capacitor, 20 um nulling resistor | amplifier sigma 0.38 mV on transducer_dc, phase margin at least 69 deg, but the converter's nominal offset moved from 0.08 mV to 1.9 mV (12.7 mV together with larger mirror units) | withdrawn |
| 2 | 40/2 pair, 2/8 loads, second stage 24/8 at 30 uA with its 60/1 source, Miller capacitor unchanged | systematic offset (amp_offset) -185 uV at tt and -3.3 mV at ff_hot at vcm + 10 mV, phase margin (stab_transducer) 28, 23 and 32 deg at tt, ff_hot and ss_cold | withdrawn |
| 3 | input and output chopper in transducer_amp, toggled once a period in the pause by a flip-flop in phase_gen, sizes unchanged | schematic: offset sigma 0.62 mV and mean -0.016 mV over 30 samples at tt, nominal offset 0.003, 0.032 and 0.019 mV, phase margin 67.5, 74.0 and 62.3 deg at tt, ss_cold and ff_hot; drawn and extracted: phase margin 62.7, 69.1 and 57.6 deg, amp_offset -12.0 to -12.2 uV, and conv_fine stops on "timestep too small" at the chopper toggle at every corner | not adopted |

The second attempt kept the first stage's bandwidth but put 190 um2 of second-stage gate on the Miller node, which brought the second pole down to the crossover. Restoring the margin needs a larger Miller capacitor, which brings back the lag of the first attempt.

The third attempt chops the amplifier's offset at the clock rate without narrowing the loop. Four 1/0.6 NMOS switches swap the pair's gates between vf and src, and four more swap which load drain is the mirror's diode and which drives the Miller node, so both the pair and the loads lie inside the chopper. phase_gen toggles chop on the falling clk edge, 6 to 8 ns after SW1 turns off, so the chopper moves only while the sink current is parked, and pre holds chop high so that every conversion starts in the same state. Consecutive pulses then see opposite offset signs, and the decay averages them. Over 30 samples the comparator's trip (0.61 mV sigma) is now the larger share, against 0.25 mV for the decay asymptote. The chopper adds a systematic shift of -0.06 to -0.18 mV, which cancels the earlier positive one at every corner.

The chopper was then drawn: four two-finger NMOS devices west of the input pair, each sharing its middle diffusion between two switches, with their nets on Metal4 tracks. transducer_amp's own configuration passed (DRC, LVS, amp_offset within 50 uV, and the swapped_finger fault caught). Two faults keep it out of the cells. With the extracted cell the loop's phase margin at ff_hot is 57.6 deg (stab_transducer), against 62.1 deg for the chopped schematic; removing the wiring capacitance of x1 and x2 from the extraction gives back 3.4 deg, and most of it is the pair's own buses under the tail. And every converter run with the extracted chopped cell stopped on "timestep too small" 10 ns after a falling clk edge, where the slow node of the chopper's toggle delay crosses the next inverter's threshold; the same deck ran through with the schematic amplifier or with the extracted coupling from the chop tracks removed (1.9 fF from chop to inp). So error_10mv and the step rows were never measured with it, and the offset row stays unmet. The toggle clock could be taken from an edge that is already clean (the end of p1) instead of the slow ramp, and the chop tracks spaced from inp; neither was tried.
