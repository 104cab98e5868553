# Transducer mirror mismatch against lag

The mismatch of the mirror pairs bends the conversion curve because the ratio error of a pair is gm/Id times its threshold difference and gm/Id falls as the current rises. transducer_dc prints the sink ratio at 10 mV, 100 mV and 1.12 V in both modes and the calibrated error at 10 mV these ratios cause (calerr_fine_db, calerr_fast_db). The count is integrated over ln U with the step following the ratio, taken linear in ln U between the three points, and read after a two-point calibration at 1.0 V and 100 mV.

Area lowers the threshold difference, but at 10 mV in fine mode the mirror gates are driven by 130 nA through diode-connected devices, so the lag from vf to sink current grows with the gate area on dp and nin. Neither the W/L of a unit nor a different split of the units breaks this. Using all fast-mode units in fine mode as well gives the same trade as larger fine units. The runs below are 30 fixed-seed samples at tt (sigma of calerr and of the ratio at 1.12 V) and the nominal lag at tt. The first row has the original transducer amplifier, the others the larger one of notes/transducer-output-cascode.md, whose slower regulation adds about 0.12 us of lag.

| NMOS unit | PMOS unit | units in fine mode | calerr fine | calerr fast | ratio at 1.12 V, fine | lag |
|---|---|---|---|---|---|---|
| 4/1 | 10/1 | 1 and 5, 1 and 1, shared PMOS cascodes | 0.68 dB | 0.34 dB | 5.2% | 0.25 us |
| 8/2 | 40/2 | 1 and 5, 1 and 1 | 0.27 dB | 0.14 dB | 2.1% | 0.53 us |
| 16/4 | 40/2 | 1 and 5, 1 and 1 | 0.19 dB | 0.08 dB | 1.2% | 0.72 us |
| 8/8 | 40/2 | 1 and 5, 1 and 1, shared PMOS cascodes | 0.21 dB | 0.10 dB | 0.96% | 0.73 us |
| 12/8 | 80/2 | all 24, all 8 | 0.06 dB | 0.09 dB | 0.92% | 3.0 us |

The cell keeps the 4/1 and 10/1 row, because the 8/8 and 40/2 row, with the larger transducer amplifier, moved the converter's offset to 12.7 mV (notes/transducer-output-cascode.md). Meeting 0.1 dB in fine mode takes about four times its gate area and a lag near 3 us, which bends the curve more at 10 mV than the mismatch it removes (the lag budget is 0.15 us for 0.06 dB). Meeting both needs mirror gates that are not driven by the signal current at the bottom of the range.
