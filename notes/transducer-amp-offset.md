# Transducer amplifier offset

The transducer amplifier's offset goes straight into the converter's equivalent offset. With a 20/1 PMOS input pair at 2.5 uA a side (weak inversion, about 69 uS) and 2/2 NMOS loads (about 32 uS), the loads give about 1.6 mV of sigma and the pair about 1.0 mV. transducer_dc reads 1.9 mV over 30 samples at tt, against 0.5 mV.

The lag of the transducer loop also reads as offset. At vcm + 10 mV the regulated NMOS carries 133 nA, so its source follower passes only about 0.22 of the loop gain and the loop is about four times slower than at U0. A lag that grows as the level falls removes a little more charge per pulse at the bottom of the range, which the offset bench sees as a constant term. An amplifier with less bandwidth therefore trades random offset for systematic offset.

## Attempts

| attempt | change | result | status |
|---|---|---|---|
| 1 | 160/2 pair, 8/8 loads, 24/4 second stage, 26 um Miller capacitor, 20 um nulling resistor | amplifier sigma 0.38 mV on transducer_dc, phase margin at least 69 deg, but the converter's nominal offset moved from 0.08 mV to 1.9 mV (12.7 mV together with larger mirror units) | withdrawn |
| 2 | 40/2 pair, 2/8 loads, second stage 24/8 at 30 uA with its 60/1 source, Miller capacitor unchanged | systematic offset (amp_offset) -185 uV at tt and -3.3 mV at ff_hot at vcm + 10 mV, phase margin (stab_transducer) 28, 23 and 32 deg at tt, ff_hot and ss_cold | withdrawn |

The second attempt kept the first stage's bandwidth but put 190 um2 of second-stage gate on the Miller node, which brought the second pole down to the crossover. Restoring the margin needs a larger Miller capacitor, which brings back the lag of the first attempt. The amplifier keeps its original sizes. An amplifier whose offset is chopped at the clock rate would remove the random part without narrowing the loop, and is the next step.
