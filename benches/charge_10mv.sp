charge_10mv: net charge per pulse on the accumulation capacitor at vcm + 10 mV
.include ../cells/bias.sp
.include ../cells/level_up.sp
.include ../cells/phase_gen.sp
.include $ROOT/benches/charge_circuit.inc

.control
set num_threads=1
save v(vc) v(ref) i(vmirror)

* charge.sp's 10 mV level: three sink currents from 26 nA, each doubling, and a parabola
* through them taken at zero current. A fourth run at the middle current carries 50 aC
* injected per pulse, which must read back against the same run without it.
let q = vector(3)
let amps = vector(3)
let m = 0
while m < 4
  let doubling = m
  if m = 3
    let doubling = 1
    alterparam inject=5m
  end
  let amp = 26e-9*2^doubling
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
  if m < 3
    let q[m] = cap*(vb - va)/2
    let amps[m] = imean
  else
    let q_check_ac = 1e18*(cap*(vb - va)/2 - q[1])
  end
  let m = m + 1
end
let w0 = amps[1]*amps[2]/((amps[0] - amps[1])*(amps[0] - amps[2]))
let w1 = amps[0]*amps[2]/((amps[1] - amps[0])*(amps[1] - amps[2]))
let w2 = amps[0]*amps[1]/((amps[2] - amps[0])*(amps[2] - amps[1]))
let q_10mv_ac = 1e18*(w0*q[0] + w1*q[1] + w2*q[2])
let cap_pf = cap*1e12
print q_10mv_ac q_check_ac cap_pf
.endc
.end
