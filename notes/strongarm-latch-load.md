# StrongARM repeated its last decision

With the SR latch's NAND inputs on the StrongARM's latch nodes, cmp_func at tt gave the same decision for +0.3 mV and −0.3 mV (about ±4 mV at the StrongARM inputs). A second StrongARM on the same preamp outputs, loaded by equal capacitors, decided correctly. The NAND inputs load the two nodes differently depending on the latch's state, and the imbalance outweighs a few mV of input. The latch nodes now drive one small inverter each inside the strongarm cell, and the SR latch hangs on the inverter outputs.
