# Offset bench windows

With the drawn core the offset bench read an equivalent offset without mismatch of 3.02 mV at ss_cold, while conv_fine at the same corner met error_10mv. The bench started from zero volts (uic) with vc set by .ic, so the bias, the follower and the transducer were still settling through the first decay window, 1 us later. Started from the operating point with vc held, the same deck read 0.34 mV. The shift taken from one step at a time then read 989, 237, 97 and 71 uV for the four steps of the 10 mV window: after each precharge the transducer's current follows vf with its lag (0.26 us at ss_cold), so the first steps of a window decay faster than the later ones. A conversion trips hundreds of steps after its precharge, where none of this is left.

The bench then started from the operating point, ran eight pulses in each window and measured the shift over the last four, with the trip search bisected over 13 decisions from +-8 mV. That cost 32.3 clock periods and about 14,000 accepted time points a sample at tt.

## Cheaper windows

Each window now runs seven pulses after its precharge and measures the shift over the last three steps, the windows follow each other without idle periods, and the trip search takes ten decisions from +-4 mV (within 4 uV of the trip; the trips of the former bench's 30 samples spread with a sigma of 0.885 mV and lay within 2.71 mV). The deck runs at trtol 12 and prints its accepted time points and clock periods (length(time), which matched ngspice's rusage count of 6,652 on a hand run). A run costs 26.2 periods and about 9,700 points.

Nominal vos_mv with the extracted core (`signoff sim signoff/julmon.toml offset --corner CORNER --samples 0`, hand runs of the same decks for the variants):

| deck | tt | ss_cold | ff_hot | periods | points at tt |
|---|---|---|---|---|---|
| former, 4 of 8 steps, 13 decisions | 0.1030 | 0.064 | 0.285 | 32.3 | 14,019 |
| 4 of 7 steps, 11 decisions | 0.1038 | | | 27.2 | 12,002 |
| the same at reltol 2e-4 | 0.0921 | | | 27.2 | 9,575 |
| the same with a 20 ns maximum step | 0.1345 | | | 27.2 | 11,446 |
| the same at trtol 12 | 0.0985 | | | 27.2 | 10,067 |
| 3 of 6 steps, 10 decisions, trtol 12 | 0.1005 | 0.0759 | 0.2738 | 24.2 | 8,971 |
| 3 of 7 steps, 10 decisions, trtol 12 (in use) | 0.0982 | 0.0627 | 0.2793 | 26.2 | 9,759 |

At tt the former deck splits its figure into a shift of 0.0610 mV and a trip of -0.0420 mV, and the deck in use into 0.0553 and -0.0430. reltol 2e-4 moved the shift by 10 uV, and a 20 ns maximum step moved the trip by 31 uV, so the bench keeps reltol 1e-4 and the 10 ns step.

Over the 30 fixed-seed samples at tt the deck with three settling pulses read a sigma of 2.460 mV and a mean of -1.287 mV, against 2.490 and -1.328 from the former deck, but two samples with a large negative shift read 0.43 and 0.38 mV less of it. In those samples the transducer's current settles more slowly after the precharge. Sample 5 read a shift of -3.391 mV with three settling pulses, -3.719 with four, -3.818 on the former deck and -4.219 with seven, so even the former deck stops short of the asymptote there. The bench uses four settling pulses. On the same 30 seeds it reads a sigma of 2.482 mV and a mean of -1.324 mV (`signoff sim signoff/julmon.toml offset --corner tt --samples 30 -j 2`), and each sample's vos_mv lies within 0.10 mV of the former deck's (4 uV on average, 24 uV sigma).

A trip search run during the decay, with the input stepped from vf 300 ns after each edge, read a trip 0.54 mV away from the held search at tt: vf dips after each pulse while the follower takes back the transducer's current, and recovers by about 0.6 mV before the next decision in the 30 mV window. The preamp's 66 ns output pole then needs most of the half period to follow. The trip search therefore stays in a phase of its own with vc held.

The deck at reltol 5e-4 (trtol 12) costs about 6,000 points a sample instead of 9,750, but its nominal figure reads 0.084, 0.049 and 0.338 mV at tt, ss_cold and ff_hot against 0.098, 0.063 and 0.279 mV at 1e-4, the trip search alone moving by 16 uV at tt (`signoff sim signoff/julmon.toml offset --corner CORNER --samples 0` on a copy of the deck). That is more than the budget of systematic offset can spare, so the bench keeps reltol 1e-4.

## Trapezoidal integration

The deck now integrates with the trapezoidal rule (method=trap) at reltol 1e-4 and trtol 12. Hand runs of the deck that CI wrote (b57b615), nominal with the extracted core at ff_hot, and sample 1 at tt:

| settings | ff_hot nominal vos_mv | shift, trip (mV) | points | tt sample 1 vos_mv | points |
|---|---|---|---|---|---|
| gear, reltol 1e-4, trtol 12 (former) | 0.2793 | | | 2.1326 | 10,568 |
| gear, reltol 2e-5, trtol 7 | 0.2452 | 0.2022, -0.0430 | 20,041 | | |
| trap, reltol 2e-5, trtol 7 | 0.2444 | 0.2015, -0.0430 | 14,889 | | |
| trap, reltol 1e-4, trtol 12 (in use) | 0.2370 | 0.1941, -0.0430 | 7,467 | 2.1313 | 7,690 |
| trap, reltol 1e-4, trtol 20 | 0.2361 | | 6,342 | 2.1238 | 6,481 |
| trap, reltol 2e-4, trtol 12 | stopped at 9.50 us | | | | |
| trap, reltol 5e-4, trtol 12 | 0.4518 | 0.3307, -0.1211 | 4,120 | | |
| gear, reltol 5e-4, trtol 12 | | | | 2.1195 (stopped at 13.00 us) | 6,103 |

The two runs at reltol 2e-5 agree within 1 uV, and the trapezoidal rule at 1e-4 lies 8 uV below them where gear at 1e-4 lay 34 uV above. At trtol 20 the nominal run at tt stopped on a time step 8.50 us in, at the first decision, so the deck keeps trtol 12. An ngspice `option` command between `stop` and `resume` left the time points of the decisions unchanged, so the trip search cannot take a looser tolerance than the windows in the same run.

Nominal figures of the deck in use: 0.1007 mV at tt (hand run, as above), 0.0363 mV at ss_cold (`signoff sim signoff/julmon.toml offset --corner ss_cold --samples 0`) and 0.2370 mV at ff_hot (hand run); a run costs 26.2 periods and about 7,700 points.
