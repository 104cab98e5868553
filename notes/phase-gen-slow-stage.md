# Pulse delay of the phase generator

phase_gen delays the level-shifted clock (clk) by about 3 ns before the request NOR, so that the StrongARM has decided before vc moves. The delay was one slow inverter (xmnd 0.5 by 7 um, xmpd 1.65 by 5 um) into clkdb, which carried only the two gates of the request NOR. The gate area of the long devices coupled each clk edge onto clkdb, so the node jumped well past the rails before the stage pulled it back. The phases bench read clkdb from -1.65 V to +4.67 V at tt (3.3 V), and the worst excursion past a rail was 1.44 V at ss_cold and 1.86 V at ff_hot. The request NOR's gates saw up to 1.5 V above vdd, the stage's drain junctions were forward biased, and the converter's time step stopped there at larger trtol (notes/converter-time-points.md).

## Delay as built

The delay is now two matched halves, each an inverter into an RC (rppd, 1 by 30 um, about 7.8 kOhm, into a 150 fF cap_cmim), followed by an inverter that drives clkdb. Each RC node carries about ten times the gate it feeds, so no edge can throw it past the rails. Every clk edge crosses one RC node rising and the other falling, through the same switching point, so R*C, the switching point and the drivers' on-resistance drop out of the pulse width to first order. With matched drivers, hand runs of the phases bench at the seven corners below gave the chain at most 0.05 ns of rise-fall skew.

What is left of the pulse width error is the level shifter's own skew, which those hand runs put at +0.56 ns (ff, 3.0 V, 85 C) down to -0.26 ns (ss, 3.6 V, -40 C), and which this delay does not track. The first driver's NMOS is 1.6 um against 2 um in the second half, which starts each pulse later than it ends and puts the seven corners evenly about the centre of the 0.5 ns window.

With the new delay alone, hand runs of the phases bench put three more nodes near or past 0.3 V, each from a gate's channel coupling onto a node with little to hold it: g5s0 0.35 V above vdd and rqs 0.29 V above it at tt, once clk and clkdb switched faster, and on2 0.29 V below ground at ff_hot, as with the old stage.

| node | mechanism | change |
|---|---|---|
| rqs | clkdb on the top PMOS of the request NOR lifted the floating middle node above vdd | runb's PMOS on top, clkdb's next to req |
| g5s0 | the same with clk in the precharge NOR | preb on top, on1 in the middle, clk next to y0 |
| on1, on2 | down1 and down2 fall under the channel of the bottom PMOS, which on1 and on2 gate | xmn1c and xmn2c 2 um instead of 1 um |

Swapping the order of the four make-before-break and enable NORs instead (on1, on2, off1 and off2 on top) moved the problem onto their middle nodes s1 to s4, which then rose 0.33 to 0.36 V above vdd at tt and up to 0.41 V with ss transistors at 3.6 V and -40 C, so those stacks keep their order.

## Phases bench

benches/phases.sp prints rail_excursion_v, the worst distance by which any internal node or output of phase_gen leaves vdd or ground over the whole run, and the name of that node. The row rail_excursion of signoff/julmon.toml holds it to 0.3 V. Each figure below is from `signoff sim signoff/julmon.toml phases --corner C` (sign-off corners) or `signoff sim benches/crossings.toml phases --corner C` (crossings), on the schematics of bias, level_up and phase_gen with the extracted acc_cell. The old stage is commit d79bf65 with the new bench.

| corner | stage | overlap_on (ns) | overlap_off (ns) | pulse_width (ns) | lead (ns) | precharge_gap (ns) | rail_excursion (V) | worst node |
|---|---|---|---|---|---|---|---|---|
| tt | old | 0.220 | 0.339 | -0.338 | 3.49 | 0.741 | 1.650 | clkdb |
| tt | new | 0.150 | 0.243 | -0.242 | 3.60 | 0.671 | 0.213 | off1 |
| ss_cold | old | 0.220 | 0.349 | +0.066 | 3.37 | 0.857 | 1.444 | clkdb |
| ss_cold | new | 0.151 | 0.257 | +0.173 | 4.08 | 0.764 | 0.188 | off1 |
| ff_hot | old | 0.220 | 0.328 | -0.375 | 3.49 | 0.609 | 1.857 | clkdb |
| ff_hot | new | 0.147 | 0.232 | -0.385 | 3.16 | 0.599 | 0.227 | off1 |
| ss 3.6 V -40 C | old | 0.206 | 0.312 | +0.327 | 2.76 | 0.853 | 1.736 | clkdb |
| ss 3.6 V -40 C | new | 0.140 | 0.225 | +0.389 | 3.81 | 0.747 | 0.196 | off1 |
| ff 3.0 V 85 C | old | 0.244 | 0.377 | -0.426 | 4.24 | 0.720 | 1.524 | clkdb |
| ff 3.0 V 85 C | new | 0.164 | 0.270 | -0.381 | 3.46 | 0.743 | 0.208 | off1 |
| ff wcs 3.0 V -40 C | old | 0.182 | 0.280 | -0.033 | 2.85 | 0.890 | 1.521 | clkdb |
| ff wcs 3.0 V -40 C | new | 0.124 | 0.204 | -0.128 | 3.72 | 0.781 | 0.201 | off1 |
| ss bcs 3.6 V 85 C | old | 0.266 | 0.407 | -0.273 | 4.02 | 0.731 | 1.751 | clkdb |
| ss bcs 3.6 V 85 C | new | 0.179 | 0.292 | -0.038 | 3.53 | 0.760 | 0.212 | off1 |

p0_glitch reads 0 at every corner with both stages. The pulse width spans -0.385 to +0.389 ns over the seven corners, against -0.426 to +0.327 ns before, so the narrowest margin to 0.5 ns grows from 0.074 ns to 0.111 ns, while ff_hot alone loses 0.010 ns. The overlaps shrink by about 0.07 ns at the start of a pulse and 0.1 ns at its end, from the faster on1 and on2 falls. The worst node is now off1, 0.19 to 0.23 V below ground, which off2's fall reaches through the channel of xmp2b.

## Converter

conv_fine with the new delay (`signoff sim signoff/julmon.toml conv_fine --corner C`, extracted acc_cell, transducer_amp and transducer_path, other cells from their schematics) against the CI run of the old stage:

| figure | tt | ss_cold | ff_hot | old stage (tt, ss_cold, ff_hot) |
|---|---|---|---|---|
| err_10mv_db | +0.2759 | +0.1732 | -0.2353 | +0.276, +0.173, -0.235 |
| step_db | 0.13878 | 0.08703 | 0.23429 | 0.1387, 0.0870, 0.2342 |
| tconv_us | 148.5 | 236.0 | 88.0 | 148.5, 236.5, 88.0 |
| idd_ua | 197.55 | 193.75 | 202.73 | 194.7, 191.1, 199.8 |
| decade_ratio | 1.00000 | 0.99565 | 1.00000 | 1.000, 1.000, 1.000 |
| codes at 1.0 V, 100 mV, 10 mV | 8, 152, 296 | 12, 242, 471 | 5, 90, 175 | |
| counts at 1.0 V, 100 mV, 10 mV | 7.0876, 151.5328, 295.3137 | 11.3600, 241.7223, 470.9561 | 4.1856, 89.7373, 174.9167 | |
| clock periods | 469.6 | 738.6 | 283.7 | 469.6, 739.6, 283.6 |
| points_per_period | 286.3 | 289.4 | 288.9 | 267.7 at tt |

Every row of conv_fine holds at the three corners. The supply current rises by about 3 uA; charging the two 150 fF nodes to vdd once a period accounts for 2 uA of it, and the crossover current of the two inverters that they drive for most of the rest. A clock period costs about 7% more accepted time points, most likely because the delay now switches three inverters about 1.2 ns apart where the slow stage switched once. decade_ratio at ss_cold is one code of 230 (471 - 242 against 242 - 12).

The charge bench (`signoff sim signoff/julmon.toml charge --corner C --samples 0`, extracted acc_cell) reads -7.1, -47.5 and -48.1 aC at 10 mV, 100 mV and 1.12 V at tt and -13.9, -51.4 and -52.7 aC at ss_cold, against -7.2, -47.6 and -48.8 aC and -13.8, -52.2 and -53.2 aC with the old stage, so the shorter overlaps leave the charge per pulse where it was.
