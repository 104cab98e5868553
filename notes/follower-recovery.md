# Follower recovery after a low reading

The first 1.0 V conversion that followed a 10 mV one read code 0 with over set at tt. vc was back at U0 after the precharge half, but vf had reached only 0.88 V above vcm at the first decision, below the 1.0 V input: the follower's 6 uA tail slewed 3.8 V/us into its 1.6 pF Miller capacitor.

A 14 uA tail with about 2 pF brought vf within 3 mV of U0 at the first decision at tt, and conv_fine passed at every corner. conv_fast at ss_cold still read the 1.0 V input as over range: vf crossed the input only about 60 ns before the first decision, and the preamp, saturated by the 10 mV reading before, had not swung back (its output still at -126 mV). The tail is now 20 uA, which gave code 3 there with the preamp at +0.74 V at the decision.

Each faster first stage cost phase margin where the parked fast-mode sink current (19 uA at ff_hot) starves the output stage: 45.8 deg at ff_hot with a 28 uA output stage and the 14 uA tail, 60.6 deg with 40 uA and the 20 uA tail. The output stage now carries 50 uA, and stab_follower gives 86.1 deg at tt, 106.5 deg at ss_cold and 71.6 deg at ff_hot. Every converter run starts from vc at 10 mV above vcm, so the 1.0 V point of conv_fine and conv_fast checks this recovery at every corner.
