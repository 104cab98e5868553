# Offset bench windows

With the drawn core the offset bench read an equivalent offset without mismatch of 3.02 mV at ss_cold, while conv_fine at the same corner met error_10mv. The bench started from zero volts (uic) with vc set by .ic, so the bias, the follower and the transducer were still settling through the first decay window, 1 us later. Started from the operating point with vc held, the same deck read 0.34 mV. The shift taken from one step at a time then read 989, 237, 97 and 71 uV for the four steps of the 10 mV window: after each precharge the transducer's current follows vf with its lag (0.26 us at ss_cold), so the first steps of a window decay faster than the later ones. A conversion trips hundreds of steps after its precharge, where none of this is left.

The bench now starts from the operating point, and each window runs seven pulses and measures the shift over the last four. Nominal vos_mv with the extracted core: 0.103 mV at tt, 0.064 mV at ss_cold and 0.285 mV at ff_hot. Each run costs 32.3 clock periods instead of 26.3.
