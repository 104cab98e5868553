# Transducer path wiring capacitance

The first LVS-clean transducer_path had 183 fF on nin and 101 fF on dp, against the 5 fF of the schematic's old estimates. Both nodes set the mirrors' poles, so the transducer's lag at the bottom of the range grows with them. Long parallel Metal2 and Metal4 stubs, Metal2 on every finger column and closely spaced channel tracks made most of it.

The rows are now aligned to the routing channel, the finger columns are Metal1 only, the wide upper devices join their fingers with Metal2 straps so that one stub per net crosses the channel, and the tracks are 1.0 um apart. The extraction reads 71.2 fF on nin and 43.2 fF on dp, most of it inside the two wide cascodes.

Two LVS faults came up during the rework. A Metal1 gate exit of the mode switch touched the vss strap at the cell edge and shorted fast to vss, so the upper row starts further from the edge. The vcm wire lost its contact once the columns became Metal1 only, and a via1 was added.
