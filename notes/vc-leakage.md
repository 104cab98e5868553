# Leakage on vc

The leak bench holds vc with a source in the pause state (SW0 and SW1 off, SW2 carrying 2.9 uA, every dummy at its complement) and sweeps vc from 0.51 to 1.62 V. Its current, positive onto vc, is the leakage.

| corner | vcm + 10 mV | vcm + 100 mV | vcm + 1.12 V |
|---|---|---|---|
| tt | 0.43 pA | 0.31 pA | -0.03 pA |
| ss_cold | 0.004 pA | 0.01 pA | -0.04 pA |
| ff_hot | 72.6 pA | 58.2 pA | -0.52 pA |

At ff_hot the leakage misses the 20 pA budget by 3.6 times at the bottom of the range. Removing devices one at a time shows that it is almost all SW0's 40 um PMOS (67.6 pA of the 72.6 pA), while the steering pair and its dummies leak under 0.5 pA. It is gate-induced drain leakage: p0b holds the PMOS gate at VDD (3.6 V) while its drain, vc, sits at 0.51 V. With the gate held at lower levels the leakage at vcm + 10 mV reads 12.3 pA at 2.2 V, 18.7 pA at 2.6 V, 32.4 pA at 3.0 V and 285 pA at u0 (1.62 V), where the channel itself conducts. An off level for p0b of about u0 + 0.6 V to u0 + 1 V, tracked to u0 rather than derived from VDD, would meet the budget. That level is not built yet.

The charge bench sees the same leakage over its 500 ns periods, about 36 aC a period at vcm + 10 mV at ff_hot.
