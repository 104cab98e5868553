# Comparator trip point

cmp_trip bisects the input step at which preamp, StrongARM and SR latch trip, at held levels of 0.51, 0.6 and 1.5 V, and splits the trip into the preamp's own zero and the StrongARM's part (the preamp output at the trip over the preamp's gain). Over 30 fixed-seed samples at tt the trip has a sigma of 0.51 mV and a mean of 0.09 mV at 0.51 V. The StrongARM's part has 0.48 mV and the preamp's 0.53 mV, partly cancelling. With the resistors' mismatch left out the sigma is 0.65 mV, so the transistors dominate, not the load resistors. The systematic trip, without mismatch, is -0.0005 mV at tt, -0.010 mV at ss_cold and +0.165 mV at ff_hot.

A StrongARM with a 32 um by 2 um pair and latch devices of four times the area, and a preamp pair of 640 um by 1 um, brought the sigma to 0.39 mV at tt. At ff_hot that StrongARM tripped 0.83 mV off systematically, and cmp_func saw no trip at +-0.3 mV there. The larger pair alone gave 0.83 mV and the larger latch alone 0.36 mV, and the wider preamp pair with the first StrongARM 0.29 mV. The cells stay as they were until the source of the systematic part at ff_hot is found. Every try starts from a cleared SR latch, as the converter's decisions before a trip do, so the latch's state may take part, which has not been checked.

The first 30-sample run stopped one sample with "timestep too small" at a decision edge. The bench now limits the time step to 1 ns.
