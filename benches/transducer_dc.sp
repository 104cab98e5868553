transducer_dc: sink transconductance, flatness, headroom and lag of the transducer
.include ../cells/transducer.sp
.include ../cells/follower.sp
.param vin=1.62 fm=0
vddb vddb 0 {vdd}
vddt vddt 0 {vdd}
vddf vddf 0 {vdd}
vddp vddp 0 {vdd}
vvcm vcm 0 0.5
iref vddb ibias 10u

xbias ibias ib_vf ib_vct ib_pre vcasn vcasp vddb 0 bias
xdut in vcm sink fast fastb ib_vct vcasn vcasp vddt 0 transducer

* the other bias outputs, loaded as in the converter
xfol in vf ib_vf vddf 0 follower
* preamp stand-in: its pmos bias diode
xpre ib_pre ib_pre vddp vddp sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
cf vf 0 0.3p

* input: level plus a 1 mV step for the lag
vinb inb 0 {vin}
vstep in inb pwl(0 0 1u 0 1.001u 1m)
* steering drain held at the input level
vsink hold 0 {vin}
* conducting steering device of the accumulation cell
xsteer hold vcasn sink 0 sg13_hv_nmos w=64u l=1u ng=4 as=16.32p ad=10.88p ps=98.04u pd=65.36u

vfast fast 0 {fm*vdd}
vfastb fastb 0 {(1-fm)*vdd}

.control
set noaskquit
let g = vector(6)
let r = vector(6)
let vos = vector(6)
let headroom = 10
let vsink_top = 0
let vdp_top = 0
let vsink_top_fast = 0
let vdp_top_fast = 0
let idd_vct = 0
let idd_bias = 0
let idd_vf = 0
let izero = 0
let k = 0
foreach mode 0 1
  alterparam fm = $mode
  foreach lev 0.51 0.6 1.62
    alterparam vin = $lev
    reset
    op
    let isink = -i(vsink)
    let ires = i(vvcm)
    let gg = isink / ($lev - 0.5)
    let vv = (v(in) - v(xdut.src)) * 1e6
    let ratio = isink / ires
    let hr = v(vddt) - v(xdut.ga)
    if hr < headroom
      let headroom = hr
    end
    let g[k] = gg
    let r[k] = ratio
    let vos[k] = vv
    let k = k + 1
    echo "point mode $mode in $lev isink $&isink ires $&ires g $&gg ratio $&ratio vos_uv $&vv headroom $&hr"
    if $lev = 1.62
      if $mode = 0
        let idd_vct = -i(vddt) * 1e6
        let idd_bias = -i(vddb) * 1e6
        let idd_vf = -i(vddf) * 1e6
        let vsink_top = v(sink)
        let vdp_top = v(xdut.xpath.dp)
        echo "idd_vct_ua = $&idd_vct"
        echo "idd_bias_ua = $&idd_bias"
        echo "idd_vf_ua = $&idd_vf"
      else
        let vsink_top_fast = v(sink)
        let vdp_top_fast = v(xdut.xpath.dp)
      end
    end
  end
end

* sink current at zero input that the resistor does not carry, leakage only
alterparam fm = 0
alterparam vin = 0.5
reset
op
let izero = -i(vsink) - r[0] * i(vvcm)

let gfine = g[2] * 1e6
let gfast = g[5] * 1e6
let dev = abs(g / g[2] - 1)
let flatfine = 100 * vecmax(dev[0,1])
let dev = abs(g / g[5] - 1)
let flatfast = 100 * vecmax(dev[3,4])
let stepfine = 8.686 * g[2] * 250e-9 / 40e-12
let stepfast = 8.686 * g[5] * 250e-9 / 40e-12
echo "g_fine_ua_per_v = $&gfine"
echo "g_fast_ua_per_v = $&gfast"
echo "flat_fine_pct = $&flatfine"
echo "flat_fast_pct = $&flatfast"
echo "step_fine_db = $&stepfine"
echo "step_fast_db = $&stepfast"
echo "amp_headroom_v = $&headroom"
echo "vsink_top_v = $&vsink_top"
echo "vdp_top_v = $&vdp_top"
echo "vsink_top_fast_v = $&vsink_top_fast"
echo "vdp_top_fast_v = $&vdp_top_fast"

* offset: regulation error at 10 mV less the zero-input sink current referred to the input
let vosfine = vos[0]
let vosfast = vos[3]
let voszero = -izero / g[0] * 1e6
let vostotal = vosfine + voszero
echo "vos_uv = $&vosfine"
echo "vos_fast_uv = $&vosfast"
echo "vos_zero_uv = $&voszero"
echo "vos_total_uv = $&vostotal"

* sink ratio and the calibrated error it causes at 10 mV
* the count is the integral of d(ln u) over the step, the step follows the ratio,
* which is taken linear in ln u between 10 mV, 100 mV and 1.12 V
let x10 = ln(0.01)
let x100 = ln(0.1)
let x1 = ln(1.0)
let x112 = ln(1.12)
let m = 0
foreach mname fine fast
  let ra = r[m]
  let rb = r[m + 1]
  let rc = r[m + 2]
  let rd = rb + (rc - rb) * (x1 - x100) / (x112 - x100)
  let nlow = (x100 - x10) / rb
  if abs(rb - ra) > 1e-9 * rb
    let nlow = (x100 - x10) * ln(rb / ra) / (rb - ra)
  end
  let nhigh = (x1 - x100) / rb
  if abs(rd - rb) > 1e-9 * rb
    let nhigh = (x1 - x100) * ln(rd / rb) / (rd - rb)
  end
  let calerr = 20 * (1 - nlow / nhigh)
  echo "ratio_{$mname}_10m = $&ra"
  echo "ratio_{$mname}_100m = $&rb"
  echo "ratio_{$mname}_1v12 = $&rc"
  echo "calerr_{$mname}_db = $&calerr"
  let m = m + 3
end

* lag at 10 mV, fine mode
alterparam fm = 0
alterparam vin = 0.51
reset
save vsink#branch
tran 2n 10u
let isink = -i(vsink)
meas tran i0 avg isink from=0.8u to=1u
meas tran i1 avg isink from=9.6u to=10u
let ith = i0 + 0.9 * (i1 - i0)
meas tran t90 when isink=ith cross=last
let lag = (t90 - 1u) * 1e6
echo "lag_us = $&lag"
.endc
.end
