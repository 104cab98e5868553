cmp_trip

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
iib ib 0 10u

* clk_cmp rises at 0.25 us and 0.75 us; the second decision follows the first one's kickback
vclk clk 0 pulse(0 {vdd} 0.25u 1n 1n 249n 500n)

* held level on inp, input behind 10 kohm on inn, both set from .control
vhold inp 0 0.51
vdiff vin inp 0
rsrc vin inn 10k

xpre inp inn prep pren ib vdd 0 preamp
xsa prep pren clk sap san vdd 0 strongarm
xsr sap san q qb vdd 0 sr_latch
xld qb cmp vddl 0 level_down
* logic input
cload cmp 0 5f

* latch starts cleared
.ic v(q)=0 v(qb)={vdd}

* One mismatch sample stopped on a time step at the ideal source's bias node while the
* latch resolved a near-balanced second decision; 1 Tohm to ground from every node lets
* it through, with that sample's trip at 10 mV moved by 1 uV.
.option rshunt=1e12

.control
save v(cmp) v(prep) v(pren)
* cmp swings to vddl, at least 1.08 V
let half = 0.5
let levels = vector(3)
let levels[0] = 0.51
let levels[1] = 0.6
let levels[2] = 1.5
let trip = vector(3)
let level = vector(3)
let gain = vector(3)
let j = 0
while j < 3
  let hold = levels[j]
  alter vhold dc = $&hold

  * The first decision reads inp below inn. Bisection on the input step from +-16 mV
  * ends 16 mV/2^15 = 0.5 uV from the trip.
  let low = -16m
  let high = 16m
  let k = 0
  while k < 15
    let mid = 0.5*(low + high)
    alter vdiff dc = $&mid
    tran 1n 0.95u 0 1n
    meas tran decision find v(cmp) at=0.95u
    set run = $curplot
    setplot const
    let tripped = {$run}.decision
    if tripped > half
      let high = mid
    else
      let low = mid
    end
    destroy $run
    let k = k + 1
  end

  * preamp output just before the deciding edge, at the trip and 1 mV above it
  let mid = 0.5*(low + high)
  alter vdiff dc = $&mid
  tran 1n 0.95u 0 1n
  let dpre = v(prep) - v(pren)
  meas tran out_trip find dpre at=0.748u
  set run = $curplot
  setplot const
  let level[j] = {$run}.out_trip
  destroy $run
  let above = mid + 1m
  alter vdiff dc = $&above
  tran 1n 0.95u 0 1n
  let dpre = v(prep) - v(pren)
  meas tran out_above find dpre at=0.748u
  set run = $curplot
  setplot const
  let gain[j] = (level[j] - {$run}.out_above)/1m
  destroy $run
  let trip[j] = mid
  let j = j + 1
end

* trip point at each held level and its part from the strongarm (preamp output at the trip
* over the preamp gain); the preamp's own offset is the rest
let trip_510_mv = 1000*trip[0]
let trip_600_mv = 1000*trip[1]
let trip_1500_mv = 1000*trip[2]
let level_510_mv = 1000*level[0]
let level_600_mv = 1000*level[1]
let level_1500_mv = 1000*level[2]
let gain_510 = gain[0]
let latch_510_mv = -level_510_mv/gain_510
let preamp_510_mv = trip_510_mv - latch_510_mv
print trip_510_mv trip_600_mv trip_1500_mv level_510_mv level_600_mv level_1500_mv
print gain_510 latch_510_mv preamp_510_mv
.endc

.end
