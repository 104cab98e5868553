# First conversion ignored the mode pin

conv_fast at tt read code 8 for 1.0 V, the fine code, and its 10 mV run never ended. Each converter run holds the first conversion after reset, and julmon_ctrl started it at the first falling edge, when the mode pin had not yet passed its two-stage synchroniser, so fast was still 0.

The first precharge now waits two falling edges after reset, so the first conversion runs in the mode held through reset. tests/ctrl.test checks code_fast of that conversion.
