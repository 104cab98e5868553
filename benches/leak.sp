leak: leakage onto the accumulation capacitor between pulses

vdd vdd 0 {vdd}
vvcm vcm 0 0.5
vu0 u0 0 1.62
iref vdd ibias 10u
cref ibias 0 1p

* bias for the steering gate level; the other outputs into fixed levels
xbias ibias ib_vf ib_vct ib_pre vcasn vcasp vdd 0 bias
vlvf ib_vf 0 2
vlvct ib_vct 0 2
vlpre ib_pre 0 2

* vc held by a source, whose current is the leakage
vvc vc 0 1.62

* pause: sw0 and sw1 off, sw2 carrying the sink current, dummies at their complements,
* from the phase generator itself with clk low and run high
vclk clk 0 0
vrun run 0 {vdd}
vpre pre 0 0
xpg clk run pre vcasp u0 p0 p0b p1 p1b p2 p2b clk_cmp vdd 0 phase_gen

xacc vc u0 sink park vcm p0 p0b p1 p1b p2 p2b 0 acc_cell
epark park 0 vc 0 1

* mirror output at the fine-mode sink current at u0, the highest in fine mode, which
* leaves sink at its lowest and sw1 closest to conduction
isrc vdd nin 2.9u
xmi nin nin 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo sink nin 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmx sink 0 0 0 sg13_hv_nmos w=12u l=1u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u

.control
set num_threads=1
dc vvc 0.51 1.62 0.0111
* positive onto vc
let leak = i(vvc)*1e12
let size = abs(leak)
meas dc vc_leak_pa max size
meas dc leak_10mv_pa find leak at=0.51
meas dc leak_100mv_pa find leak at=0.6105
meas dc leak_1v12_pa find leak at=1.62
let p0b_off = v(p0b)[0]
print vc_leak_pa leak_10mv_pa leak_100mv_pa leak_1v12_pa p0b_off
.endc
.end
