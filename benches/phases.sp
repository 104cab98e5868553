phases: level shifters and phase generator on an accumulation cell

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vvcm vcm 0 0.5
vu0 u0 0 1.62
vpark parkin 0 1.62

* control lines at core levels, 2 ns edges
* pre spans the precharge half from 350 to 600 ns; run rises with the fall of pre
vclk clkl 0 pulse(0 {vddl} 100n 2n 2n 248n 500n)
vpre prel 0 pwl(0 0 353n 0 355n {vddl} 603n {vddl} 605n 0)
vrun runl 0 pwl(0 0 603n 0 605n {vddl})
vfast fastl 0 0

xlclk clkl clk clkb vddl vdd 0 level_up
xlpre prel pre preb vddl vdd 0 level_up
xlrun runl run runb vddl vdd 0 level_up
xlfast fastl fast fastb vddl vdd 0 level_up

* mode switch gates of the transducer
cfast fast 0 10f
cfastb fastb 0 10f

xpg clk run pre p0 p0b p1 p1b p2 p2b clk_cmp vdd 0 phase_gen
* strongarm clock input
ccmp clk_cmp 0 50f

xacc vc u0 sink park vcm p0 p0b p1 p1b p2 p2b vdd 0 acc_cell
csink sink 0 0.3p
rpark parkin park 1k

.ic v(vc)=1.62
.tran 0.5n 2200n

.control
set num_threads=1
run
let h = v(vdd)[0]/2
let hl = v(vddl)[0]/2
* third pulse after precharge, clk rising near 1600 ns
meas tran t_clk_r when v(clkl)=hl rise=4
meas tran t_clk_f when v(clkl)=hl fall=4
meas tran t_lu_r when v(clk)=h rise=4
meas tran t_lu_f when v(clk)=h fall=4
meas tran t_cmp_r when v(clk_cmp)=h rise=4
meas tran t_p1_r when v(p1)=h rise=3
meas tran t_p1_f when v(p1)=h fall=3
meas tran t_p2_f when v(p2)=h fall=3
meas tran t_p2_r when v(p2)=h rise=3
meas tran t_p1b_f when v(p1b)=h fall=3
meas tran t_p1b_r when v(p1b)=h rise=3
meas tran t_p2b_r when v(p2b)=h rise=3
meas tran t_p2b_f when v(p2b)=h fall=3
* p0 outside the precharge half (350 to 600 ns)
meas tran p0_early max v(p0) from=0.5n to=340n
meas tran p0_late max v(p0) from=610n to=2200n
meas tran p0_on max v(p0) from=360n to=590n
meas tran t_p0_r when v(p0)=h rise=1
meas tran t_p0_f when v(p0)=h fall=1
let overlap_rise_ns = (t_p2_f - t_p1_r)*1e9
let overlap_fall_ns = (t_p1_f - t_p2_r)*1e9
let overlap_rise_b_ns = (t_p2b_r - t_p1b_f)*1e9
let overlap_fall_b_ns = (t_p1b_r - t_p2b_f)*1e9
let tp_ns = (t_p1_f - t_p1_r)*1e9
let tclk_ns = (t_clk_f - t_clk_r)*1e9
let lead_ns = (t_p1_r - t_cmp_r)*1e9
let skew1_ns = (t_p1b_f - t_p1_r)*1e9
let delay_rise_ns = (t_p1_r - t_clk_r)*1e9
let delay_fall_ns = (t_p1_f - t_clk_f)*1e9
let lu_rise_ns = (t_lu_r - t_clk_r)*1e9
let lu_fall_ns = (t_lu_f - t_clk_f)*1e9
let p0_width_ns = (t_p0_f - t_p0_r)*1e9
let p0_glitch = 0
if p0_early > h
  let p0_glitch = 1
end
if p0_late > h
  let p0_glitch = 1
end
if p0_on < h
  let p0_glitch = 1
end
print overlap_rise_ns overlap_fall_ns overlap_rise_b_ns overlap_fall_b_ns
print lu_rise_ns lu_fall_ns
print tp_ns tclk_ns lead_ns skew1_ns delay_rise_ns delay_fall_ns p0_width_ns p0_glitch
.endc
.end
