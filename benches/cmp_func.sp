cmp_func

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
iib ib 0 10u

* clk_cmp rises at 0.5 us and every 500 ns after
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 249n 500n)

* input behind 10 kohm; the held level (inp) steps by +-0.3 mV at each falling clk edge
* A trip (cmp high) is expected where inp is below inn.
vin vin 0 pwl(0 0.51 1.75u 0.51 1.76u 1.62)
rsrc vin inn 10k
vod inp vin pwl(0 0.3m 0.75u 0.3m 0.755u -0.3m 1.25u -0.3m 1.255u 0.3m 2.75u 0.3m 2.755u -0.3m 3.25u -0.3m 3.255u 0.3m)

xpre inp inn prep pren ib vdd 0 preamp
xsa prep pren clk sap san vdd 0 strongarm
xsr sap san q qb vdd 0 sr_latch
xld qb cmp vddl 0 level_down
* logic input
cload cmp 0 5f

* latch starts cleared
.ic v(q)=0 v(qb)=3

.control
save v(clk) v(cmp) v(vdd) v(vddl) vdd#branch
tran 0.1n 4u

* decisions, read at the end of the reset half that follows
meas tran cmp_lo_neg find v(cmp) at=1.45u
meas tran cmp_lo_pos find v(cmp) at=1.95u
meas tran cmp_hi_neg find v(cmp) at=3.45u
meas tran cmp_hi_pos find v(cmp) at=3.95u
let vth_cmp = 0.5*vecmax(v(vddl))
let dec_lo_neg = cmp_lo_neg gt vth_cmp
let dec_lo_pos = cmp_lo_pos gt vth_cmp
let dec_hi_neg = cmp_hi_neg gt vth_cmp
let dec_hi_pos = cmp_hi_pos gt vth_cmp
print dec_lo_pos dec_lo_neg dec_hi_pos dec_hi_neg

* clk_cmp to cmp, worst of four edges
let vclk_half = 0.5*vecmax(v(vdd))
meas tran t_lo_rise trig v(clk) val=$&vclk_half rise=2 targ v(cmp) val=$&vth_cmp rise=1 td=0.9u
meas tran t_lo_fall trig v(clk) val=$&vclk_half rise=3 targ v(cmp) val=$&vth_cmp fall=1 td=1.4u
meas tran t_hi_rise trig v(clk) val=$&vclk_half rise=6 targ v(cmp) val=$&vth_cmp rise=1 td=2.9u
meas tran t_hi_fall trig v(clk) val=$&vclk_half rise=7 targ v(cmp) val=$&vth_cmp fall=1 td=3.4u
let delay_ns = 1e9*max(max(t_lo_rise, t_lo_fall), max(t_hi_rise, t_hi_fall))
print delay_ns

* average over one period
let idd = -vdd#branch
meas tran idd_avg avg idd from=1.0u to=1.5u
let idd_ua = 1e6*idd_avg
print idd_ua
.endc

.end
