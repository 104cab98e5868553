charge: net charge per pulse on the accumulation capacitor
.include ../cells/bias.sp
.include ../cells/level_up.sp
.include ../cells/phase_gen.sp
.include $ROOT/benches/charge_circuit.inc

.control
set num_threads=1
save v(vc) v(ref) i(vmirror)

* Each level runs at three sink currents a factor of 2 apart, with the mirror current that
* the pair steered read back, and the charge per pulse is fitted by a parabola through the
* three and taken at zero current. The pulse charge I*t_p and the slight growth of t_p with
* the current drop out, and what stays is the charge that does not scale with the current.
* The two lower levels step up from their own current, because below about 50 nA sink
* settles too slowly to repeat from pulse to pulse within the run.
let levels = vector(3)
let levels[0] = 0.51
let levels[1] = 0.6
let levels[2] = 1.62
let currents = vector(3)
let currents[0] = 26e-9
let currents[1] = 260e-9
let currents[2] = 2.9e-6
let factors = vector(3)
let factors[0] = 2
let factors[1] = 2
let factors[2] = 0.5
let result = vector(4)

* three levels, then 100 mV again with 50 aC injected per pulse
let k = 0
while k < 4
  let j = k
  if k = 3
    let j = 1
    alterparam inject=5m
  end
  let lv = levels[j]
  alterparam level = $&lv
  let q = vector(3)
  let amps = vector(3)
  let m = 0
  while m < 3
    let amp = currents[j]*factors[j]^m
    alterparam isink = $&amp
    reset
    run
    let dvc = v(vc) - v(ref)
    meas tran v30 find dvc at=30n
    meas tran v80 find dvc at=80n
    meas tran va find dvc at=1090n
    meas tran vb find dvc at=2090n
    meas tran imean avg i(vmirror) from=1090n to=2090n
    let cap = 10e-15/(v80 - v30)
    let q[m] = cap*(vb - va)/2
    let amps[m] = imean
    let m = m + 1
  end
  let w0 = amps[1]*amps[2]/((amps[0] - amps[1])*(amps[0] - amps[2]))
  let w1 = amps[0]*amps[2]/((amps[1] - amps[0])*(amps[1] - amps[2]))
  let w2 = amps[0]*amps[1]/((amps[2] - amps[0])*(amps[2] - amps[1]))
  let result[k] = 1e18*(w0*q[0] + w1*q[1] + w2*q[2])
  let k = k + 1
end

* the method check must read back 50 aC
let q_10mv_ac = result[0]
let q_100mv_ac = result[1]
let q_1v12_ac = result[2]
let q_check_ac = result[3] - result[1]
let cap_pf = cap*1e12
print q_10mv_ac q_100mv_ac q_1v12_ac q_check_ac cap_pf
.endc
.end
