# Steering gate drive

The steering pair's gates swing between ground and vsteer, about 0.93 V at tt and 0.87 V at ff_hot. The first phase_gen for the pair drove each gate with an inverter whose PMOS ran from vsteer. With only 0.9 V of gate drive that PMOS took about 3.5 ns to lift SW1's 64 um gate, while the NMOS of the other inverter dropped SW2's gate in 0.3 ns. The phases bench read an overlap of -1.6 ns at tt and -2.1 ns at ss_cold, and sink fell from 0.28 V to 33 mV at tt (below ground at ss_cold) while neither device conducted, which leaves the mirror device in its linear region at every edge.

The drivers are now NMOS on both sides. The pull-up passes vsteer with vdd on its gate, so it has about 2.4 V of drive and lifts the gate in about 0.5 ns. The pull-up is enabled by on1 and the pull-down by down1 = nor(req, on1), which are never high together, so no driver shorts vsteer to ground. The overlap is then 0.22 to 0.35 ns at every corner, and sink moves by about 80 mV at 3 uA.

Each rising gate takes its charge from vsteer, which droops by about 170 mV into its 1 pF capacitor at tt and is back within 6 mV 40 ns later. A larger capacitor holds the level better but slows its recovery, and the charge bench reads worse with it (see the charge note).
