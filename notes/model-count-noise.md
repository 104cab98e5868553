# Unrounded count lost on an early noisy trip

The model's count output is the noiseless crossing, N = ln(vin/U0) / ln(xi), worked out at the decision where the input first lies above the held level. That condition leaves out the comparator's noise sample but also asks for the previous noisy decision to be low. When a noise sample trips the comparator one decision before the noiseless crossing, the conversion ends there and count keeps the 0.0 written at decision 0.

An Icarus run of julmon_model with julmon_ctrl, VN_COMPARATOR = 0.2 mV, SEED = 3, fine mode and the input at N = 194.2, gave 204 results: 163 with code 195 and count 194.2, and 41 with code 194 and count 0.0. With the noise at zero, as in the logic bench, count agrees with N within 1e-6 in every conversion that trips.

The count should come from the two held levels on either side of the input whatever decision trips, for example latched at the first decision whose noiseless level lies below the input and held until the next precharge. The model has not been changed yet, so a bench that reads count with comparator noise gets 0.0 for every early trip.
