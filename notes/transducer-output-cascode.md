# Transducer output cascode

Once the steering pair of acc_cell became the output cascode of the 5:1 NMOS mirror, the fine-mode sink ratio rose by 1.2% from 10 mV to 1.12 V at tt (transducer_dc, flat_fine_pct 1.24). The steering device (64/1, one for both modes) carries the fine output unit at a quarter of the current density of the old input cascodes (five units of 16/1), so sink sat about 50 mV above na and the output unit saw more drain voltage than the input units, by an amount that grew with current. The fast mode, with four output units through the same device, was matched and stayed at 0.44%.

The fix is one input cascode for both modes, xmnc1 of 320/1 (five steering devices), with the drains of the fine and fast input units joined at na. Its density equals the steering device's in fine mode (5 units against 1) and in fast mode (20 against 4). flat_fine_pct is now 0.20% at tt and 0.17% at ss_cold.

Separate PMOS cascodes for the fast units left their sources (pax, pbx) floating in fine mode, held only by the leakage of the idle mirror units. Once the mirror units were made larger, every operating point of transducer_dc failed in Newton, gmin and source stepping, and ngspice fell back to a short transient operating point that had not settled, so the 10 mV ratio read 0.4% low at tt and moved with the length of the pseudo-transient. The PMOS cascodes are now shared in the same way as the NMOS one, which removes those nodes, and every operating point converges directly.

The lag window of transducer_dc ended 2 us after the step, too short once the mirror gate area grew, so a 3 us lag read as 1.7 us. The bench now settles for 9 us.

## Amplifier and mirror resize, withdrawn

A transducer amplifier with a 160/2 input pair, 8/8 loads, a 24/4 second stage, a 26 by 26 um Miller capacitor and a 20 um rhigh nulling resistor brought the amplifier's offset sigma from 1.9 mV to 0.38 mV over 30 samples at tt, with a systematic offset below 10 uV and at least 69 deg of phase margin at tt, ss_cold and ff_hot. Mirror units of 8/8 (NMOS) and 40/2 (PMOS) brought the ratio's sigma at 1.12 V to 0.96%. Together they moved the converter's equivalent offset (offset bench, tt, no mismatch) from 0.08 mV to 12.7 mV, and 13.3 mV mean over the first 20 samples. The amplifier alone gave 1.9 mV and the mirrors alone 0.8 mV, so the two slower loops interact with the pulse and park steps on vf and sink. The cause is not found yet, and the cell keeps the original amplifier and mirror sizes.
