.subckt follower in out ib vdd vss
xamp in out out ib vdd vss follower_amp
cw_out out vss 5f
.ends follower
