# Unrounded count outside the trip step

conv_fine at ff_hot stopped on its 10 mV run: the preamp's settled output was already negative (-0.26 mV) at the decision before the trip, so the zero crossing lay outside the two decisions that the interpolation assumed. The StrongARM's own offset moves its trip point a little past the preamp's zero.

caldb::unrounded_count now extrapolates along the same straight line up to one step either side of the trip step, and still fails beyond that or on outputs that do not move.
