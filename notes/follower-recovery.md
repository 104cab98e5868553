# Follower recovery after a low reading

The first 1.0 V conversion that followed a 10 mV one read code 0 with over set at tt. vc was back at U0 after the precharge half, but vf had reached only 0.88 V above vcm at the first decision, below the 1.0 V input: the follower's 6 uA tail slewed 3.8 V/us into its 1.6 pF Miller capacitor.

The tail is now 14 uA and the Miller capacitor about 2 pF, so vf is within 3 mV of U0 at the first decision at tt. The faster first stage cost phase margin where the parked fast-mode sink current starves the output stage (45.8 deg at ff_hot with a 28 uA output stage), so the output stage now carries 40 uA and keeps 21 uA at that point (70.5 deg at ff_hot). Every converter run starts from vc at 10 mV above vcm, so conv_fine's 1.0 V point checks this recovery at every corner.
