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
* sink held at the input level
vsink sink 0 {vin}

vfast fast 0 {fm*vdd}
vfastb fastb 0 {(1-fm)*vdd}

.control
set noaskquit
let g = vector(6)
let headroom = 10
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
    let vos = (v(in) - v(xdut.src)) * 1e6
    let ratio = isink / ires
    let hr = v(vddt) - v(xdut.ga)
    if hr < headroom
      let headroom = hr
    end
    let g[k] = gg
    let k = k + 1
    echo "point mode $mode in $lev isink $&isink ires $&ires g $&gg ratio $&ratio vos_uv $&vos headroom $&hr"
    if $lev = 1.62
      if $mode = 0
        let idd_vct = -i(vddt) * 1e6
        let idd_bias = -i(vddb) * 1e6
        let idd_vf = -i(vddf) * 1e6
        echo "idd_vct_ua = $&idd_vct"
        echo "idd_bias_ua = $&idd_bias"
        echo "idd_vf_ua = $&idd_vf"
      end
    end
  end
end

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

* lag at 10 mV, fine mode
alterparam fm = 0
alterparam vin = 0.51
reset
save vsink#branch
tran 1n 3u
let isink = -i(vsink)
meas tran i0 avg isink from=0.8u to=1u
meas tran i1 avg isink from=2.8u to=3u
let ith = i0 + 0.9 * (i1 - i0)
meas tran t90 when isink=ith cross=last
let lag = (t90 - 1u) * 1e6
echo "lag_us = $&lag"
.endc
.end
