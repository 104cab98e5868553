charge: net charge per pulse on the accumulation capacitor

.param ustart=0.51 ufinal=0.51

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vvcm vcm 0 0.5

* u0 steps while sw0 is open, so the precharge half starts from ustart
vu0 u0 0 pwl(0 {ustart} 200n {ustart} 210n {ufinal})

* control lines at core levels, 2 ns edges
* the precharge half runs from 350 to 600 ns; the operating point with sw0 closed does not converge,
* so vc starts from an initial condition instead
vclk clkl 0 pulse(0 {vddl} 100n 2n 2n 248n 500n)
vpre prel 0 pwl(0 0 353n 0 355n {vddl} 603n {vddl} 605n 0)
vrun runl 0 pwl(0 0 603n 0 605n {vddl})

xlclk clkl clk clkb vddl vdd 0 level_up
xlpre prel pre preb vddl vdd 0 level_up
xlrun runl run runb vddl vdd 0 level_up

xpg clk run pre p0 p0b p1 p1b p2 p2b clk_cmp vdd 0 phase_gen
ccmp clk_cmp 0 50f

xacc vc u0 sink park vcm p0 p0b p1 p1b p2 p2b vdd 0 acc_cell

* transducer output with no current, and the follower behind its output impedance
csink sink 0 0.3p
vpark parkin 0 {ufinal}
rpark parkin park 1k

* 1e-5 reads the per-pulse step as 1e-6 does within 0.01 uV, where 1e-4 reads it 5% short.
* vc is measured against u0 because a measure keeps only seven digits
.option reltol=1e-5 chgtol=1e-19
.ic v(vc)={ustart}
.tran 1n 11.1u

.control
set num_threads=1
save v(vc) v(u0) v(p0)

* vcm + 10 mV and vcm + 100 mV, precharged from their own level
run
let dvc = v(vc) - v(u0)
meas tran va find dvc at=1000n
meas tran vb find dvc at=11000n
let q = 40e-12*(vb - va)/20*1e18
set q10 = "$&q"

alterparam ustart=0.6
alterparam ufinal=0.6
reset
run
let dvc = v(vc) - v(u0)
meas tran va find dvc at=1000n
meas tran vb find dvc at=11000n
let q = 40e-12*(vb - va)/20*1e18
set q100 = "$&q"

* vcm + 1.12 V, precharged from vcm + 10 mV; settling is read just before the clk edge
alterparam ustart=0.51
alterparam ufinal=1.62
reset
run
let dvc = v(vc) - v(u0)
meas tran vend find dvc at=600n
meas tran va find dvc at=1000n
meas tran vb find dvc at=11000n
let q = 40e-12*(vb - va)/20*1e18
let settle_uv = vend*1e6
let pedestal_uv = va*1e6
echo "q_10mv_ac = $q10"
echo "q_100mv_ac = $q100"
echo "q_1v12_ac = $&q"
print settle_uv pedestal_uv
.endc
.end
