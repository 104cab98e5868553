# Unrounded count lost on an early noisy trip

The model's count output is the noiseless crossing, N = ln(vin/U0) / ln(xi), worked out at the decision where the input first lies above the held level. That condition leaves out the comparator's noise sample but also asks for the previous noisy decision to be low. When a noise sample trips the comparator one decision before the noiseless crossing, the conversion ends there and count keeps the 0.0 written at decision 0.

An Icarus run of julmon_model with julmon_ctrl, VN_COMPARATOR = 0.2 mV, SEED = 3, fine mode and the input at N = 194.2, gave 204 results: 163 with code 195 and count 194.2, and 41 with code 194 and count 0.0. With the noise at zero, as in the logic bench, count agrees with N within 1e-6 in every conversion that trips.

The fix: the model now takes count at the first decision where either the noiseless level lies below the input or the noisy comparator trips, from the two held levels about that decision in ln. At an early noisy trip the ratio exceeds one and the count extrapolates to the noiseless crossing (the model bench's block-run parameters at tt with 0.2 mV of noise read 295.52 at 10 mV for code 295).
