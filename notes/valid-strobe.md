# valid merged on back-to-back results

valid was first a register held high for one clock period after each result. A conversion that ends at code 0 (input above U0) takes one period, so two such results in a row kept valid high for two periods with no falling edge, and a reader counting rising edges lost a result. The Icarus test of julmon_ctrl showed it at its first over-range case.

valid is now high for the precharge half that follows each result (pre and a flag that a result exists), so every result gives its own pulse.
