# Charge per pulse on vc

## Transmission-gate switches

The first acc_cell switched the sink current with transmission gates, SW1 from vc to sink and SW2 from sink to park, and missed the 20 aC budget by about 18 times. With reltol 1e-6 the charge bench read -380, -363 and -336 aC per pulse at vcm + 10 mV, 100 mV and 1.12 V (schematic, tt), and up to -487 aC at ff_hot. A waveform of one pulse at vcm + 10 mV showed vc falling 16.7 uV while SW1 closed and rising 6.8 uV while it opened.

SW1's channel divided between vc (40 pF) and the sink (0.3 pF behind SW2) differently at closing and at opening, because the edges were neither fast nor slow against the sink's time constant. The dummies only reshaped the step of each edge, and a dummy on vc gives back at one edge what it takes at the other, so it cancels nothing over a cycle.

## Steering pair

SW1 and SW2 are now a pair of saturated NMOS devices (64 um by 1 um) that share their source at sink and form the output cascode of the transducer's NMOS mirror. Their gates swing between ground and vsteer, a copy of vcasn made in phase_gen. The channel of a saturated device hangs on its source, and the gate overlap charge that SW1 puts on vc at one edge is taken back at the other at nearly the same vc. Both edges of a pulse are mirror images of each other (one device turns on, then the other turns off).

## Measurement

The charge bench runs each level at three sink currents a factor of 2 apart, reads back the mirror current that was steered, and fits the charge per pulse with a parabola through the three points, taken at zero current. A known 50 aC per pulse, coupled onto vc through 10 fF, reads back as 49.9 to 50.1 aC at every corner.

| corner | vcm + 10 mV | vcm + 100 mV | vcm + 1.12 V |
|---|---|---|---|
| tt | -10.0 aC | -0.2 aC | -3.6 aC |
| ss_cold | -10.2 aC | -0.8 aC | -1.8 aC |
| ff_hot | 26.0 aC | 26.3 aC | -7.6 aC |

At ff_hot the leakage of SW0 into vc adds about 36 aC a period at vcm + 10 mV and 29 aC at 100 mV (see the leakage note), so the switching part there is about -10 aC and -3 aC.

Three things were found on the way to this method:

- With two currents and a straight line, the 1.12 V level read 36 aC at tt. Three currents show that the charge there is a parabola in the current. The effective width grows by about 4e-5 at 2.9 uA, which is a step change and not an offset, and at zero current it reads -0.5 aC.
- With park held at a fixed level rather than following vc, the two drains of the pair differ by up to 50 mV during the 1.12 V runs, and the straight line read 17 aC there instead of 36 aC. The bench now lets park follow vc, as the follower does.
- Below about 50 nA sink settles too slowly to repeat from pulse to pulse within the run (the quarter current at vcm + 10 mV read an effective width 2.3 ns short), so the two lower levels run at 1, 2 and 4 times their own current.

The capacitor that holds vsteer sets the figure at vcm + 10 mV. With 2 pF the effective width there, charge over current, was 250.39 ns at 13 nA, 250.43 ns at 26 nA, 250.05 ns at 51 nA and 249.87 ns at 100 nA (tt), and the parabola through 26, 51 and 100 nA read -20.0 aC (-21.4 aC at ss_cold). With 6 pF every level got worse (-40, -22 and -17 aC at tt), and with 1 pF, whose droop is larger but recovers sooner, it read -10.0 aC. The cell keeps 1 pF. The slow recovery of vsteer during the first tens of ns of each phase, while a sink at a few tens of nA cannot follow its gate, is the likely cause of what remains.

The charge at vcm + 10 mV depends on the shape of the gate edges. A bench that drove the extracted cell from ideal sources, with 3 ns rising and 0.4 ns falling edges through 200 Ohm and the vsteer level from a replica diode, read +25.4 aC at tt where the phase generator's own edges give -10.0 aC. The charge bench of acc_cell's own configuration therefore keeps the phase generator, the bias cell and the level shifters from their schematics as its drive.

Until the off level of SW0 was moved (notes/vc-leakage.md), ff_hot read +26.0 and +26.3 aC at vcm + 10 mV and 100 mV, because SW0's leakage added about 36 aC a period. With the new level the schematic reads -10.0, -0.5 and -1.7 aC at tt, -9.8, -0.5 and +1.0 aC at ss_cold, and -3.0, +2.3 and -5.1 aC at ff_hot (charge, at vcm + 10 mV, 100 mV and 1.12 V).

## Operating point

The operating point with SW0 closed fails to converge (every node reads nan), so the benches start vc from an initial condition with SW0 open.

## Gate coupling to sink in the drawn cell

The first drawn acc_cell read -7.2, -47.6 and -48.8 aC at 10 mV, 100 mV and 1.12 V at tt, -13.8, -52.2 and -53.2 aC at ss_cold and -5.1, -42.3 and -48.3 aC at ff_hot (charge, extracted), about -45 aC more than the schematic at the two upper levels.

Each edge of a steering gate couples charge onto sink through the gate's wiring capacitance to sink, and the device that conducts after the edge makes it up. As a pulse starts, p1 and p2b rise and p2 and p1b fall, and SW1 then refills sink from vc. As it ends, every edge is reversed and SW2 refills sink from park. The bench then reads vsteer (C(p1,sink) - C(p2,sink) - C(p1b,sink) + C(p2b,sink)) per pulse, and the fit at zero current keeps it, because it does not scale with the current. The extraction had 3.607, 3.582, 3.456 and 3.379 fF, an imbalance of -52 aF, or -48 aC at vsteer = 0.93 V. The sink bus ended 0.08 um short of the far edge of the p2b line. The devices stood 1.2 um apart, so each gate also coupled to its neighbour's sink diffusion and wiring, most of all p1b on the vc-side dummy to the sink dummy beside it. Park's riser ran down past SW2's gate strap and across the sink bus, screening p2 from sink by 20 aF, while vc's riser rises away from SW1. At 10 mV the sink currents (26 to 104 nA) leave sink too slow to settle within a phase, so both devices share the refill and most of it cancels.

Couplings onto vc itself carry no net charge, because every gate returns to its level once a period. The breakdown below removes one group of capacitors at a time from a copy of the extracted netlist and runs the bench's 100 mV level at tt with ngspice, from the deck and netlist that signoff wrote for the first drawn cell (the full bench read -47.6 aC there).

| removed from the extraction | 100 mV, tt |
|---|---|
| nothing | -47.6 aC |
| every coupling capacitor | -0.4 aC |
| p1, p1b, p2 and p2b to sink | +2.0 aC |
| none, but p1b to sink scaled until the four balance | +2.0 aC |
| p1 and p1b to vc | -47.6 aC |
| p0 and p0b to vc, p0 to p0b | -47.8 aC |
| sink to vc | -48.6 aC |
| park to sink, sink to vss, p1 to park, park to vc | -48.5 aC |
| every capacitor of p2 and p2b | +141.2 aC |

The sink bus now runs 1.5 um past the outer steering gate lines at both ends, the four devices on sink (SW1, SW2 and their sink-side dummies) stand 6 um from their neighbours, and park's bus runs above the row like vc's. The extraction then gives 3.574, 3.574, 3.416 and 3.414 fF, an imbalance of -1.7 aF (about -1.6 aC). Closer spacing does not hold the balance: at 4 um the extraction still gave p1 and p2 6.7 aF apart.

| corner | vcm + 10 mV | vcm + 100 mV | vcm + 1.12 V | 50 aC check |
|---|---|---|---|---|
| tt | -4.2 aC | -0.07 aC | -0.94 aC | 49.87 aC |
| ss_cold | -8.4 aC | -0.82 aC | -2.83 aC | 49.94 aC |
| ff_hot | +0.30 aC | +1.81 aC | -3.96 aC | 49.98 aC |

These are from `signoff sim signoff/julmon.toml charge --corner CORNER` with the balanced cell (extracted). The corner crossings in runs/crossings.txt still hold the first drawn cell.

## Row of acc_cell's own configuration

acc_cell's row runs benches/charge_10mv.sp, which includes the circuit that charge.sp includes (benches/charge_circuit.inc) and runs only its 10 mV level, the same three runs and fit, with the 50 aC check in one run at the middle current against that current's run without it. That is four runs a corner in place of twelve, each of about 17,300 accepted time points: 69,353 in all at tt against 207,778 for charge.sp (ngspice's rusage, on copies of the two tt decks with the balanced cell). `make charge` still runs charge.sp with all three levels and its three-run check at 100 mV. Both columns below are from the balanced cell (extracted), charge.sp's from the runs above and charge_10mv.sp's from `signoff run signoff/acc_cell.toml`, whose spec group took 584 s for the three corners one run at a time.

| corner | charge.sp, q_10mv_ac | charge_10mv.sp, q_10mv_ac | charge.sp check | charge_10mv.sp check |
|---|---|---|---|---|
| tt | -4.2097 aC | -4.2097 aC | 49.866 aC | 49.996 aC |
| ss_cold | -8.4386 aC | -8.4386 aC | 49.944 aC | 50.011 aC |
| ff_hot | +0.2961 aC | +0.2961 aC | 49.976 aC | 49.984 aC |
