# Transducer amplifier second stage and the load's finger width

The load pair of transducer_amp was split into two 1 um fingers a side so that it could be drawn in common centroid. The second-stage NMOS xmn6, six times the load at six times its current, kept two 6 um fingers. At 1 um the narrow-width effect moves the threshold, so the two no longer ran at the same gate voltage for the same current density, and x2 had to sit away from x1 to balance. The amplifier's systematic input offset at vcm + 10 mV read +63, +95 and +42 uV at tt, ss_cold and ff_hot (amp_offset, with the regulated NMOS and the fine source resistor in place), against the 50 uV of the cell's own row.

xmn6 is now twelve fingers of the load's own 1 um by 2 um unit. The offset reads -12.0, -12.2 and -12.2 uV at the three corners on the extracted cell.
