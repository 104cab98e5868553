# Preamp noise at ff_hot

The first preamp used a 160 um by 2 um input pair with 25 um square load capacitors. Its gm/id was only 12 at ff_hot, so the gain was 15 dB and cmp_noise gave 44 uV for the preamp alone and 57 uV with the source at ff_hot. The pair is now 320 um by 1 um (same area and vth sigma, gm/id 17 at ff_hot) and the capacitors are 27 um square. cmp_noise now gives 32 uV and 46 uV at ff_hot.
