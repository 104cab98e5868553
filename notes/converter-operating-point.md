# Converter operating point

The first whole-converter run stopped before its first time step: ngspice's operating point failed through gmin and source stepping, and the transient fallback ended in "timestep too small". With the control pins low, SW0 and SW1 are open and vc sits between the 40 pF array and switch junctions only, so the node has no DC path, and an .ic on vc did not help the solver. A 1 Tohm shunt on every node converged, but it is a leak on vc that the circuit does not have.

The converter benches now start the transient from initial conditions (uic) with vc set to its previous level, and every block powers up from zero inside the first 0.75 us, before the first precharge. The bias cell has no zero-current state (see bias-zero-state.md), so it always starts.
