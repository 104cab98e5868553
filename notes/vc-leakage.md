# Leakage on vc

The leak bench holds vc with a source in the pause state (SW0 and SW1 off, SW2 carrying 2.9 uA, every dummy at its complement) and sweeps vc from 0.51 to 1.62 V. Its current, positive onto vc, is the leakage.

| corner | vcm + 10 mV | vcm + 100 mV | vcm + 1.12 V |
|---|---|---|---|
| tt | 0.43 pA | 0.31 pA | -0.03 pA |
| ss_cold | 0.004 pA | 0.01 pA | -0.04 pA |
| ff_hot | 72.6 pA | 58.2 pA | -0.52 pA |

At ff_hot the leakage misses the 20 pA budget by 3.6 times at the bottom of the range. Removing devices one at a time shows that it is almost all SW0's 40 um PMOS (67.6 pA of the 72.6 pA), while the steering pair and its dummies leak under 0.5 pA. It is gate-induced drain leakage: p0b holds the PMOS gate at VDD (3.6 V) while its drain, vc, sits at 0.51 V. With the gate held at lower levels the leakage at vcm + 10 mV reads 12.3 pA at 2.2 V, 18.7 pA at 2.6 V, 32.4 pA at 3.0 V and 285 pA at u0 (1.62 V), where the channel itself conducts. The fix holds p0b's off level one PMOS gate-source voltage above u0 instead of at VDD. A 4/1 PMOS source follower in its own well, with u0 on its gate and 2.5 uA from a copy of the phase generator's vcasp branch, makes the level p0hi, and 2 pF on p0hi carries the p0b edge. u0 carries no current. The leak bench now takes its gate levels from the phase generator itself in the pause state.

| corner | p0b off level | vcm + 10 mV | vcm + 100 mV | vcm + 1.12 V |
|---|---|---|---|---|
| tt | 2.47 V | 0.008 pA | 0.016 pA | -0.05 pA |
| ss_cold | 2.57 V | 0.003 pA | 0.015 pA | -0.05 pA |
| ff_hot | 2.36 V | 14.2 pA | 11.8 pA | -0.42 pA |

Before the fix the charge bench saw the same leakage over its 500 ns periods, about 36 aC a period at vcm + 10 mV at ff_hot, and read +26.0 aC per pulse there. With the fix it reads -3.0, +2.3 and -5.1 aC at vcm + 10 mV, 100 mV and 1.12 V at ff_hot.
