.include follower.sp
.include transducer.sp

.subckt julmon_core vin vcm u0 ibias clk run pre fast cmp vdd vddl vss

* control lines up to vdd
xshift_clk clk clk_h clk_hb vddl vdd vss level_up
xshift_run run run_h run_hb vddl vdd vss level_up
xshift_pre pre pre_h pre_hb vddl vdd vss level_up
xshift_fast fast fast_h fast_hb vddl vdd vss level_up
xphase clk_h run_h pre_h vcasp u0 p0 p0b p1 p1b p2 p2b clk_cmp vdd vss phase_gen

* references
xbias ibias ib_vf ib_vct ib_pre vcasn vcasp vdd vss bias

* accumulation loop
xacc vc u0 sink vf vcm p0 p0b p1 p1b p2 p2b vss acc_cell
xfollower vc vf ib_vf vdd vss follower
xtransducer vf vcm sink fast_h fast_hb ib_vct vcasn vcasp vdd vss transducer

* comparator chain
xpreamp vf vin pre_p pre_n ib_pre vdd vss preamp
xlatch pre_p pre_n clk_cmp sa_p sa_n vdd vss strongarm
xhold sa_p sa_n q qb vdd vss sr_latch
xdown qb cmp vddl vss level_down

* estimated wiring between blocks
cw_vc vc vss 15f
cw_vf vf vss 25f
cw_sink sink vss 10f
cw_vin vin vss 10f
cw_pre_p pre_p vss 5f
cw_pre_n pre_n vss 5f
cw_p0 p0 vss 10f
cw_p0b p0b vss 10f
cw_p1 p1 vss 10f
cw_p1b p1b vss 10f
cw_p2 p2 vss 10f
cw_p2b p2b vss 10f
cw_clk_cmp clk_cmp vss 8f
cw_fast fast_h vss 8f
cw_fastb fast_hb vss 8f
cw_qb qb vss 3f
.ends julmon_core
