# Comparator trip search stopped on a time step under mismatch

model_mc's comparator run (benches/cmp_trip.sp as a block run of the model) stopped on mismatch sample 30 at tt with "Timestep too small; trouble with node ib", at the second decision (0.75 us) of the tenth bisection try at the 600 mV level. The preamp's bias node is fed by an ideal 10 uA source, and with this sample's draws the latch resolved a near-balanced decision where the step fell to 1.25e-21 s. A tighter reltol (5e-5), a looser one (1e-3), the trapezoidal rule and maxord 2 all stopped at the same point.

Fix: `.option rshunt=1e12` in the deck, 1 Tohm from every node to ground. The same sample then ran through and read trip_510_mv = 0.8013 mV against 0.8003 mV before the stop, two steps of the search's 0.5 uV resolution. A 0.2 ns maximum step also ran through, but costs five times the time points.
