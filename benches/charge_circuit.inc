.param level=0.51 isink=26n inject=0

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vvcm vcm 0 0.5
vu0 u0 0 1.62
vlevel ref 0 {level}
iref vdd ibias 10u
cref ibias 0 1p

* bias for the steering gate level; the other outputs into fixed levels
xbias ibias ib_vf ib_vct ib_pre vcasn vcasp vdd 0 bias
vlvf ib_vf 0 2
vlvct ib_vct 0 2
vlpre ib_pre 0 2

* pulses from 100 ns on, every 500 ns, with sw0 open throughout
vclk clkl 0 pulse(0 {vddl} 100n 2n 2n 248n 500n)
vrun runl 0 {vddl}
vpre prel 0 0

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

* follower output, following vc
epark parkin 0 vc 0 1
rpark parkin park 1k
cw_park park 0 25f

* nmos mirror output as in fine mode: one unit from a bench reference, three fast-mode
* units off; vmirror reads the current that the pair steers
isrc vdd nin {isink}
xmi nin nin 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cnin nin 0 1p
xmo sink nin mirror 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmirror mirror 0 0
xmx sink 0 0 0 sg13_hv_nmos w=12u l=1u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
cw_sink sink 0 15f

* capacitance check, 10 fC onto vc at 40 ns, before the first pulse
ccal vc calin 10f
vcal calin 0 pwl(0 0 40n 0 41n 1)

* known charge for the method check, inject*10 fF onto vc in the pause after every pulse
cinj vc injin 10f
vinj injin 0 pwl(0 0 450n 0 451n {inject} 950n {inject} 951n {2*inject}
+ 1450n {2*inject} 1451n {3*inject} 1950n {3*inject} 1951n {4*inject})

.ic v(vc)={level}
.option reltol=1e-5 chgtol=1e-19
.tran 1n 2100n
