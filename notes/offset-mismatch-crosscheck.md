# Offset bench against the mismatch bench

The offset row is taken from the mismatch bench, which gives each fixed-seed sample an
equivalent offset from the block runs of one draw of the whole core:
vos_mv = -(Vt + Vcmp + eps/(1 - xi)), with Vt from the pulse run from 10 mV, Vcmp from the
trip search with vc held at 10 mV, and eps the charge a pulse beyond the decay at xi of
10 mV. The offset bench measures the same quantity, in the same sign, as the asymptote of
two decay windows (30 mV and 10 mV) less the comparator's trip. Both benches ran on the
same 30 seeds at tt with the extracted core:

- mismatch: the CI run of 8614e9e (`signoff sim signoff/julmon.toml mismatch --corner tt
  --samples 30` read the same figures on the same tree).
- offset: `make offset` on eeabf41, which differs from 8614e9e only in the offset deck's
  four-step windows (runs/offset.txt).

Both benches instantiate the core alone with the same netlist, so a seed draws the same
devices in both. The trips agree sample by sample to within 0.08 mV (the mismatch bench's
reads 0.059 mV higher on average, sigma 0.010 mV), which confirms the common draw.

| | offset bench | mismatch bench |
|---|---|---|
| sigma of vos_mv over 30 samples | 2.884 mV | 3.035 mV |
| mean | -0.048 mV | -0.329 mV |

The difference (mismatch less offset) has a mean of -0.280 mV and a sigma of 0.514 mV. It
comes from the shift term. In 27 samples the two read within 0.33 mV of each other, but
in samples 13, 9 and 7 the mismatch bench reads 2.32, 1.59 and 1.15 mV lower. Those are the
samples whose follower and transducer offsets nearly cancel the 10 mV level at the
transducer's input: vc + Vf - Vt is 0.3, 1.1 and 1.2 mV, against 3.3 mV or more in every
other sample. Near zero drive the sink current is far from proportional to the level, so
the mismatch bench's fit at one level and the offset bench's fit over two windows, which
assumes one ratio at 30 mV and at 10 mV, book the bend differently. Over the 25 samples
with more than 4 mV of drive the difference is -0.111 mV with a sigma of 0.111 mV.

The transistors decide between the two in such samples. `SAMPLES="13 9" signoff sim
benches/sample.toml sample --corner tt --samples 2` on eeabf41 converted both samples at
1.0 V, 100 mV and 10 mV beside the model of each from the mismatch bench's block runs:

| sample | code at 10 mV, transistors | model | calibrated error at 10 mV, transistors | model |
|---|---|---|---|---|
| 9 | 344 | 343 | -5.197 dB | -4.814 dB |
| 13 | 303 | 289 | -0.524 dB | +1.451 dB |

In sample 9 the model of the mismatch bench follows the transistors within one code, and
both read an offset further from zero than the offset bench's. In sample 13, with 0.3 mV of
drive, the model reads 14 codes early at 10 mV, so neither bench gives that part's offset
well. The model holds xi at 10 mV from the sink ratio of a run with vc held at 10 mV, and
a part whose transducer is nearly cut off there does not decay as a constant ratio about
its asymptote. This stands in signoff/pending (mismatch_low_drive). The 10 mV conversion
of sample 9 stopped on a time step and ran through at trtol 7.

Columns: vos_mv of each bench, their difference, the shift term of each (vos_mv plus the
trip), the trip of each (input less vf), and vc + Vf - Vt at 10 mV from the mismatch
bench's pulse run (mV).

| sample | offset | mismatch | difference | shift, offset | shift, mismatch | trip, offset | trip, mismatch | drive at 10 mV |
|---|---|---|---|---|---|---|---|---|
| 1 | +2.135 | +1.983 | -0.153 | +2.092 | +1.991 | -0.043 | +0.009 | 11.4 |
| 2 | -1.471 | -1.529 | -0.059 | -2.115 | -2.126 | -0.645 | -0.597 | 6.5 |
| 3 | -0.104 | -0.368 | -0.263 | +0.907 | +0.704 | +1.012 | +1.071 | 14.8 |
| 4 | +2.715 | +2.493 | -0.221 | +2.429 | +2.281 | -0.285 | -0.212 | 12.4 |
| 5 | -5.009 | -5.231 | -0.222 | -4.443 | -4.611 | +0.566 | +0.620 | 8.9 |
| 6 | +0.849 | +0.717 | -0.132 | -0.186 | -0.257 | -1.035 | -0.974 | 8.8 |
| 7 | -3.393 | -4.538 | -1.145 | -3.975 | -5.066 | -0.582 | -0.528 | 1.2 |
| 8 | +0.177 | +0.118 | -0.059 | -1.155 | -1.172 | -1.332 | -1.290 | 8.2 |
| 9 | -3.577 | -5.166 | -1.589 | -3.159 | -4.682 | +0.418 | +0.483 | 1.1 |
| 10 | -0.497 | -0.578 | -0.081 | -0.235 | -0.260 | +0.262 | +0.317 | 13.4 |
| 11 | +1.267 | +1.162 | -0.105 | +1.052 | +1.005 | -0.215 | -0.157 | 7.8 |
| 12 | -0.361 | -0.500 | -0.139 | +0.096 | +0.023 | +0.457 | +0.522 | 5.7 |
| 13 | +1.143 | -1.180 | -2.324 | +0.827 | -1.431 | -0.316 | -0.251 | 0.3 |
| 14 | -1.765 | -2.012 | -0.247 | -2.722 | -2.919 | -0.957 | -0.907 | 3.8 |
| 15 | +0.830 | +0.727 | -0.103 | +1.185 | +1.146 | +0.355 | +0.419 | 9.5 |
| 16 | -1.942 | -1.915 | +0.027 | -0.125 | -0.045 | +1.816 | +1.870 | 11.1 |
| 17 | +0.596 | +0.708 | +0.111 | +0.772 | +0.960 | +0.176 | +0.253 | 17.2 |
| 18 | -3.631 | -3.894 | -0.264 | -3.705 | -3.903 | -0.074 | -0.009 | 4.9 |
| 19 | +4.288 | +4.383 | +0.095 | +3.081 | +3.232 | -1.207 | -1.151 | 11.3 |
| 20 | +1.359 | +1.191 | -0.168 | +1.691 | +1.587 | +0.332 | +0.396 | 16.6 |
| 21 | -3.025 | -3.212 | -0.187 | -2.599 | -2.711 | +0.426 | +0.501 | 14.4 |
| 22 | +3.688 | +3.667 | -0.021 | +2.254 | +2.265 | -1.434 | -1.401 | 10.2 |
| 23 | -3.523 | -3.657 | -0.134 | -2.566 | -2.622 | +0.957 | +1.034 | 11.1 |
| 24 | +1.089 | +1.233 | +0.145 | +1.733 | +1.939 | +0.645 | +0.706 | 13.5 |
| 25 | +1.904 | +1.699 | -0.205 | +1.244 | +1.100 | -0.660 | -0.599 | 12.2 |
| 26 | +0.425 | +0.266 | -0.159 | +0.444 | +0.335 | +0.020 | +0.069 | 4.8 |
| 27 | -3.021 | -3.348 | -0.326 | -4.478 | -4.743 | -1.457 | -1.396 | 3.3 |
| 28 | -0.940 | -1.148 | -0.208 | -0.483 | -0.641 | +0.457 | +0.507 | 12.3 |
| 29 | +9.043 | +8.938 | -0.105 | +8.187 | +8.134 | -0.855 | -0.804 | 12.6 |
| 30 | -0.701 | -0.865 | -0.164 | -0.338 | -0.437 | +0.363 | +0.429 | 6.5 |
