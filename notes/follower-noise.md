# Follower noise at the comparator

cmp_noise first drove the preamp's inp from an ideal source, so the follower's noise was left out of the row. With follower_amp in unity gain on inp, as in the converter, and the follower and preamp still biased from ideal 10 uA sources, the bench read 58.3 uV at tt, 41.0 uV at ss_cold and 85.9 uV at ff_hot, of which the follower gave 48.8, 34.5 and 72.3 uV. The preamp alone (20.5, 13.4 and 32.0 uV) and the 10 kOhm source (24.3, 17.7 and 33.4 uV) were unchanged by the follower.

The follower's noise does not fall with the input pair's gm. In a unity-gain Miller amplifier the output noise power goes as kT/Cc times a noise factor, and the preamp's output pole (2.4 MHz at tt, 4.1 MHz at ff_hot) lies near the follower's own bandwidth, so little of it is cut. At ff_hot the bias diode (xmpb), whose noise reaches the output stage through xmp7, and the output stage itself (xmp7, xmn6 and the nulling resistor) give more than the input pair does.

Attempts, schematic, cmp_noise total in uV with ideal bias sources and the worst stab_follower margin:

| variant | tt | ss_cold | ff_hot | worst margin |
|---|---|---|---|---|
| as built: 20 uA tail, 2 pF, 50 uA output stage | 58.3 | 41.0 | 85.9 | 71.1 deg at ff_hot |
| 160 um pair, 40 uA tail, 5.4 pF, 50 uA output stage | 42.3 | 27.9 | 74.8 | 35.5 deg at ff_hot, fast, parked, 1.12 V |
| the same with a 1.5 times longer nulling resistor | 40.6 | 27.6 | 69.7 | 28.8 deg at ss_cold, second 0 dB crossing near 105 MHz |
| 40 uA tail, 5.4 pF, RC filter on the bias gates, 70 uA output stage | 39.6 | 27.4 | 62.2 | loop gain above 0 dB again near 50 MHz at ss_cold |

The wide pair's gm times the nulling resistor exceeds one at ss_cold, so the loop gain keeps a plateau above 0 dB at high frequency. Keeping that product below one puts the zero in the right half-plane unless the output stage carries well over 100 uA, and every doubling of Cc needs a doubling of the tail to keep the 10 V/us that the recovery from 10 mV to U0 needs within the 250 ns precharge. The follower stays as built. Biased from the bias cell, as the bench now is, the mirror noise of ib_vf adds to the follower's share, and the row is unmet at tt and ff_hot (signoff/pending).
