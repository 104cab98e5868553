# Charge per pulse on vc

The first acc_cell misses the 20 aC budget by about 18 times at tt. With reltol 1e-6 the charge bench reads -380, -363 and -336 aC per pulse at vcm + 10 mV, 100 mV and 1.12 V (schematic, tt). A waveform of one pulse at vcm + 10 mV shows vc falling 16.7 uV while SW1 closes and rising 6.8 uV while it opens, with the sink held by SW2 during both edges. At reltol 1e-5 the same cell reads -290 to -208 aC at ss_cold and -487 to -467 aC at ff_hot.

The vc-side dummy of SW1 releases its charge at the start of the pulse and takes the same charge back at the end, so over a whole cycle it cancels nothing. Under make-before-break the net step is the part of SW1's own channel charge that vc gives while the switch closes and does not get back while it opens. The channel divides between vc (40 pF) and the sink (0.3 pF behind SW2 and 1 kOhm) differently at turn-on and at turn-off, because the edges are neither fast nor slow against the sink's time constant. The dummies only shape the step of each edge.

Fixes not yet tried: a smaller SW1, since the residue scales with its channel charge; p1 and p1b edges far faster or far slower than the sink time constant, so that both edges divide the charge alike; and a trim of the SW1 NMOS to PMOS ratio so the two channel charges cancel over the vc range.

The operating point with SW0 closed fails to converge (every node reads nan), so the benches start vc from an initial condition with SW0 open.
