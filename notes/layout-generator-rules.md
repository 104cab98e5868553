# Device generator against the kit's rules

The kit's Magic generators for sg13_hv_nmos and sg13_hv_pmos give devices that are clean on their own but break rules once they are wired and placed in rows. Each case below was found by the KLayout deck or Magic's DRC and fixed in layout/julmon_core.tcl.

| rule | cause | fix |
|---|---|---|
| M2.d, Metal2 area under 0.144 um2 | the generator's gate vias leave a small Metal2 pad on a one-finger gate | gates strapped across all fingers (conn_gates 1), or the generator's gate vias turned off (viagate 0) and vias drawn only where a gate is wired |
| M2.b, Metal2 space | with gate vias and full-length source and drain vias, the gate strap's Metal2 came 0.15 um from the source and drain strips | source and drain vias shortened to 90% of the finger (viasrc 90, viadrn 90) |
| pSD.i1, pSD.j1 | without the lower gate contact (botc 0) the generator puts the substrate ring too close to the thick-oxide gate | gate-to-ring space raised to 0.26 um (diff_gate_space) |
| M1.e | a vss rail merged into the guard rings made them wide metal 0.21 um from the gate straps | the rail runs 0.3 um below the rings and meets them at their corners |
| V1 enclosure | a via1 on the generator's 0.16 um gate strap | Metal1 widened to 0.21 um under each such via |
| TM1 and Via2 slivers | Magic's findlabel pads a point label by one grid step, so a wire taken from the centre of the padded box landed 5 nm off | terminal positions are taken from the label's corner |

One more trap sits in Magic itself. Helper procedures first named snap, wire and path replaced Magic's own commands of those names, and later calls drew nothing or the wrong thing. No procedure of the layout script takes the name of a Magic command.
