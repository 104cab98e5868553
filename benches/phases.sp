phases: level shifters and phase generator on an accumulation cell

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vvcm vcm 0 0.5
vu0 u0 0 1.62
vpark parkin 0 1.0
iref vdd ibias 10u
cref ibias 0 1p

* bias for the steering gate level; the other outputs into fixed levels
xbias ibias ib_vf ib_vct ib_pre vcasn vcasp vdd 0 bias
vlvf ib_vf 0 2
vlvct ib_vct 0 2
vlpre ib_pre 0 2

* control lines as the logic drives them, clk with 2 ns edges and pre and run with 0.5 ns
* edges on the same clock edges: pre rises at the falling edge that ends the last pulse of
* a conversion, run falls there, and both turn back at the next rising edge
* clk rises at 100 ns and every 500 ns after; conversions of three pulses from 600 and 2100 ns
vclk clkl 0 pulse(0 {vddl} 100n 2n 2n 248n 500n)
vpre prel 0 pwl(0 0 350n 0 350.5n {vddl} 600n {vddl} 600.5n 0
+ 1850n 0 1850.5n {vddl} 2100n {vddl} 2100.5n 0)
vrun runl 0 pwl(0 0 600n 0 600.5n {vddl} 1850n {vddl} 1850.5n 0 2100n 0 2100.5n {vddl})

xlclk clkl clk clkb vddl vdd 0 level_up
xlpre prel pre preb vddl vdd 0 level_up
xlrun runl run runb vddl vdd 0 level_up

xpg clk run pre vcasp u0 p0 p0b p1 p1b p2 p2b clk_cmp vdd 0 phase_gen
* strongarm clock input
ccmp clk_cmp 0 50f
* wiring between the blocks
cw_p0 p0 0 10f
cw_p0b p0b 0 10f
cw_p1 p1 0 10f
cw_p1b p1b 0 10f
cw_p2 p2 0 10f
cw_p2b p2b 0 10f

xacc vc u0 sink park vcm p0 p0b p1 p1b p2 p2b 0 acc_cell
rpark parkin park 1k

* mirror output unit at 3 ua, and the three fast-mode units off
isrc vdd nin 3u
xmi nin nin 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo sink nin 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmx sink 0 0 0 sg13_hv_nmos w=12u l=1u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
cw_sink sink 0 15f

.ic v(vc)=1.0
.tran 0.1n 2400n

.control
set num_threads=1
save v(vddl) v(clkl) v(clk_cmp) v(p0) v(p1) v(p2) v(p1b) v(p2b) v(sink) v(xpg.vsteer) v(vdd)
save v(p0b) v(xpg.clkn) v(xpg.dl1) v(xpg.dr1) v(xpg.dl2) v(xpg.dr2) v(xpg.clkdb) v(xpg.runb)
+ v(xpg.req) v(xpg.rqs) v(xpg.reqb) v(xpg.off1) v(xpg.s1) v(xpg.off2) v(xpg.s2) v(xpg.on1)
+ v(xpg.on2) v(xpg.vgf) v(xpg.vrep) v(xpg.down1) v(xpg.s3) v(xpg.down2) v(xpg.s4) v(xpg.preb)
+ v(xpg.g5s0) v(xpg.g5s1) v(xpg.y0) v(xpg.q0) v(xpg.p0hi)
run
let h = v(vdd)[0]/2
let hl = v(vddl)[0]/2
meas tran steer find v(xpg.vsteer) at=1000n
let hs = steer/2

* second pulse of the first conversion, clk rising at 1100 ns
meas tran t_clk_r when v(clkl)=hl rise=3
meas tran t_clk_f when v(clkl)=hl fall=3
meas tran t_cmp_r when v(clk_cmp)=h rise=3
meas tran t_p1_r when v(p1)=hs rise=2
meas tran t_p1_f when v(p1)=hs fall=2
meas tran t_p2_f when v(p2)=hs fall=2
meas tran t_p2_r when v(p2)=hs rise=2
let p12 = v(p1) - v(p2)
meas tran t_x_r when p12=0 rise=2
meas tran t_x_f when p12=0 fall=2
meas tran sink_min min v(sink) from=1090n to=1400n
meas tran sink_max max v(sink) from=1090n to=1400n

* last pulse of the first conversion, ended by run at 1850 ns, then sw0
meas tran t_last_f when v(p1)=hs fall=3
meas tran t_p0_r when v(p0)=h rise=2
meas tran t_p0_f when v(p0)=h fall=2
meas tran t_next_r when v(p1)=hs rise=4

* p0 outside the precharge halves (350 to 600 ns, 1850 to 2100 ns)
meas tran p0_early max v(p0) from=1n to=340n
meas tran p0_mid max v(p0) from=610n to=1840n
meas tran p0_late max v(p0) from=2110n to=2400n
meas tran p0_on max v(p0) from=1860n to=2090n

let overlap_on_ns = (t_p2_f - t_p1_r)*1e9
let overlap_off_ns = (t_p1_f - t_p2_r)*1e9
let tp_ns = (t_p1_f - t_p1_r)*1e9
let tclk_ns = (t_clk_f - t_clk_r)*1e9
let tsteer_ns = (t_x_f - t_x_r)*1e9
let width_err_ns = tsteer_ns - tclk_ns
let lead_ns = (t_p1_r - t_cmp_r)*1e9
let delay_ns = (t_x_r - t_clk_r)*1e9
let p0_gap_ns = (t_p0_r - t_last_f)*1e9
let p0_lead_ns = (t_next_r - t_p0_f)*1e9
let vsteer_v = steer
let sink_swing_mv = (sink_max - sink_min)*1e3
let p0_glitch = 0
if p0_early > h
  let p0_glitch = 1
end
if p0_mid > h
  let p0_glitch = 1
end
if p0_late > h
  let p0_glitch = 1
end
if p0_on < h
  let p0_glitch = 1
end
* worst excursion of a phase_gen node past vdd or ground over the whole run
let rail_excursion_v = 0
set rail_worst_node = none
foreach node clkn dl1 dr1 dl2 dr2 clkdb runb req rqs reqb off1 s1 off2 s2 on1 on2 vgf vrep
+ vsteer down1 s3 down2 s4 preb g5s0 g5s1 y0 q0 p0hi
  let excursion = vecmax(v(xpg.$node)) - v(vdd)[0]
  if excursion > rail_excursion_v
    let rail_excursion_v = excursion
    set rail_worst_node = $node
  end
  let excursion = -vecmin(v(xpg.$node))
  if excursion > rail_excursion_v
    let rail_excursion_v = excursion
    set rail_worst_node = $node
  end
end
foreach node clk_cmp p0 p0b p1 p1b p2 p2b
  let excursion = vecmax(v($node)) - v(vdd)[0]
  if excursion > rail_excursion_v
    let rail_excursion_v = excursion
    set rail_worst_node = $node
  end
  let excursion = -vecmin(v($node))
  if excursion > rail_excursion_v
    let rail_excursion_v = excursion
    set rail_worst_node = $node
  end
end

print overlap_on_ns overlap_off_ns tp_ns tclk_ns tsteer_ns width_err_ns lead_ns delay_ns
print p0_gap_ns p0_lead_ns p0_glitch vsteer_v sink_swing_mv rail_excursion_v
echo rail_worst_node: $rail_worst_node
.endc
.end
