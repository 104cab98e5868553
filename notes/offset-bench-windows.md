# Offset bench windows

With the drawn core the offset bench read an equivalent offset without mismatch of 3.02 mV at ss_cold, while conv_fine at the same corner met error_10mv. The bench started from zero volts (uic) with vc set by .ic, so the bias, the follower and the transducer were still settling through the first decay window, 1 us later. Started from the operating point with vc held, the same deck read 0.34 mV. The shift taken from one step at a time then read 989, 237, 97 and 71 uV for the four steps of the 10 mV window: after each precharge the transducer's current follows vf with its lag (0.26 us at ss_cold), so the first steps of a window decay faster than the later ones. A conversion trips hundreds of steps after its precharge, where none of this is left.

The bench then started from the operating point, ran eight pulses in each window and measured the shift over the last four, with the trip search bisected over 13 decisions from +-8 mV. That cost 32.3 clock periods and about 14,000 accepted time points a sample at tt.

## Cheaper windows

Each window then ran seven pulses after its precharge and measured the shift over the last three steps, the windows followed each other without idle periods, and the trip search took ten decisions from +-4 mV (within 4 uV of the trip; the trips of the former bench's 30 samples spread with a sigma of 0.885 mV and lay within 2.71 mV). The deck runs at trtol 12 and prints its accepted time points and clock periods (length(time), which matched ngspice's rusage count of 6,652 on a hand run). A run cost 26.2 periods and about 9,700 points.

Nominal vos_mv with the extracted core (`signoff sim signoff/julmon.toml offset --corner CORNER --samples 0`, hand runs of the same decks for the variants):

| deck | tt | ss_cold | ff_hot | periods | points at tt |
|---|---|---|---|---|---|
| former, 4 of 8 steps, 13 decisions | 0.1030 | 0.064 | 0.285 | 32.3 | 14,019 |
| 4 of 7 steps, 11 decisions | 0.1038 | | | 27.2 | 12,002 |
| the same at reltol 2e-4 | 0.0921 | | | 27.2 | 9,575 |
| the same with a 20 ns maximum step | 0.1345 | | | 27.2 | 11,446 |
| the same at trtol 12 | 0.0985 | | | 27.2 | 10,067 |
| 3 of 6 steps, 10 decisions, trtol 12 | 0.1005 | 0.0759 | 0.2738 | 24.2 | 8,971 |
| 3 of 7 steps, 10 decisions, trtol 12 | 0.0982 | 0.0627 | 0.2793 | 26.2 | 9,759 |

At tt the former deck splits its figure into a shift of 0.0610 mV and a trip of -0.0420 mV, and the three-step deck into 0.0553 and -0.0430. reltol 2e-4 moved the shift by 10 uV, and a 20 ns maximum step moved the trip by 31 uV, so the bench keeps reltol 1e-4 and the 10 ns step.

Over the 30 fixed-seed samples at tt the deck with three settling pulses read a sigma of 2.460 mV and a mean of -1.287 mV, against 2.490 and -1.328 from the former deck, but two samples with a large negative shift read 0.43 and 0.38 mV less of it. In those samples the transducer's current settles more slowly after the precharge. Sample 5 read a shift of -3.391 mV with three settling pulses, -3.719 with four, -3.818 on the former deck and -4.219 with seven, so even the former deck stops short of the asymptote there. The bench uses four settling pulses. On the same 30 seeds it reads a sigma of 2.482 mV and a mean of -1.324 mV (`signoff sim signoff/julmon.toml offset --corner tt --samples 30 -j 2`), and each sample's vos_mv lies within 0.10 mV of the former deck's (4 uV on average, 24 uV sigma).

A trip search run during the decay, with the input stepped from vf 300 ns after each edge, read a trip 0.54 mV away from the held search at tt: vf dips after each pulse while the follower takes back the transducer's current, and recovers by about 0.6 mV before the next decision in the 30 mV window. The preamp's 66 ns output pole then needs most of the half period to follow. The trip search therefore stays in a phase of its own with vc held.

The deck at reltol 5e-4 (trtol 12) costs about 6,000 points a sample instead of 9,750, but its nominal figure reads 0.084, 0.049 and 0.338 mV at tt, ss_cold and ff_hot against 0.098, 0.063 and 0.279 mV at 1e-4, the trip search alone moving by 16 uV at tt (`signoff sim signoff/julmon.toml offset --corner CORNER --samples 0` on a copy of the deck). That is more than the budget of systematic offset can spare, so the bench keeps reltol 1e-4.

## Trapezoidal integration, tried and not taken

The trapezoidal rule (method=trap) was tried on the deck to cut its time points. Hand runs of the deck that CI wrote (b57b615), nominal with the extracted core at tt and ff_hot, and samples 1 and 16 at tt:

| settings | tt nominal vos_mv | ff_hot nominal vos_mv | points at tt | sample 1 vos_mv | sample 16 vos_mv |
|---|---|---|---|---|---|
| gear, reltol 2e-5, trtol 7 (reference) | 0.1016 | 0.2452 | 21,208 | | |
| trap, reltol 2e-5, trtol 7 (reference) | 0.1014 | 0.2444 | 15,652 | | |
| gear, reltol 1e-4, trtol 12 (three steps) | 0.0982 | 0.2793 | about 10,500 | 2.1326 | -1.9452 |
| trap, reltol 1e-4, trtol 7 | 0.1620 | 0.2390 | 9,219 | 2.1168 | -1.9445 |
| trap, reltol 1e-4, trtol 10 | | | | | -1.9645 |
| trap, reltol 1e-4, trtol 12 | 0.1007 | 0.2370 | 7,693 | 2.1313 | stopped at 13.004 us |
| trap, reltol 1e-4, trtol 20 | stopped at 8.50 us | 0.2361 | | 2.1238 | |
| trap, reltol 2e-4, trtol 12 | | stopped at 9.50 us | | | |
| trap, reltol 5e-4, trtol 12 | 0.2301 | 0.4518 | 4,098 | | |
| gear, reltol 5e-4, trtol 12 | | | | 2.1195, stopped at 13.00 us | |

The two methods agree within 1 uV at reltol 2e-5, which stands as the reference. At trtol 12 the trapezoidal rule costs a quarter fewer points than gear and reads within 8 uV of the reference at both corners, and over the same 30 seeds at tt (CI runs of d2b1594 and 96e72ae) it read a sigma of 2.877 mV and a mean of -0.038 mV against 2.876 and -0.036 mV on the three-step deck. But sample 16 stopped on a time step at its last decision, 13.004 us in, in both runs, and signoff voids a run that stops. At the default trtol of 7, sample 16 runs through, but the nominal figure at tt reads 0.1620 mV, 60 uV from the reference, where gear at reltol 1e-4 and trtol 12 reads 0.0982 mV. An ngspice `option` command between `stop` and `resume` left the time points of the decisions unchanged, so the trip search cannot take another tolerance than the windows in the same run. The deck therefore stays on gear at reltol 1e-4 and trtol 12, which ran all 30 samples through in every CI run, at about 10,500 points a sample.

## Four steps in each window

The deck now fits four steps in each window, on the levels after four to eight pulses, so each window runs eight pulses after its precharge and the second window and the trip search start 0.5 us and 1 us later. A chopped transducer amplifier alternates the sign of its offset every period, and a fit over an odd number of steps books a third of it as charge, while over an even number the two signs cancel. The shift is taken from the sums of four levels and divided by four steps.

Nominal at tt with the extracted core (`signoff sim signoff/julmon.toml offset --corner tt --samples 0`):

| deck | vos_mv | shift_mv | threshold_mv | points | periods |
|---|---|---|---|---|---|
| 3 of 7 steps, run again | 0.1013 | 0.0583 | -0.0430 | 10,555 | 26.2 |
| 4 of 8 steps | 0.1022 | 0.0593 | -0.0430 | 11,403 | 28.2 |
| 4 of 8 steps, rshunt 1e15 (in use) | 0.1027 | 0.0597 | -0.0430 | 11,397 | 28.2 |

The three-step deck run again beside it reads 0.1013 mV where the table above gives 0.0982 mV, so the fourth step moves the figure by 1 uV. A sample costs 11,330 to 11,510 points and 28.2 periods.

In the first run of the 30 samples, sample 11 stopped on a time step 14.004 us in, 4.1 ns after the clk edge of its last decision, while the StrongARM latch regenerated slowly from a near balance (latp and latn 76 mV apart about 1 ns after clk_cmp rose). With itl4=100 it stopped at the same point. rshunt=1e12, the fix used in cmp_trip (notes/cmp-trip-time-step.md), took it through but moved its shift by 18.5 uV and the nominal one by 14.7 uV, 1e13 moved the sample's by 1.8 uV, and 1e14 stopped the nominal run at its first time point. At 1e15 both run through and the nominal figure moves by 0.5 uV, so the deck sets rshunt=1e15. This moves the time points rather than removing the cause, and a stop can come back on another sample or corner.

Over the 30 fixed-seed samples at tt the deck reads a sigma of 2.884 mV and a mean of -0.048 mV (`make offset`, which runs `signoff sim signoff/julmon.toml offset --corner tt --samples 30` and writes runs/offset.txt), against 2.876 and -0.036 mV on the three-step deck. Samples 1 and 16 read 2.1354 and -1.9417 mV, against 2.1326 and -1.9452 mV. Without the shunt the other 29 samples read within 10 uV of these figures, 0.5 uV on average.
