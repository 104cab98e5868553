path_ratio: sink ratio of the transducer path behind an ideal amplifier
.include ../cells/bias.sp

.param vin=1.62 fm=0
vdd vdd 0 {vdd}
vvcm vcm 0 0.5
vin in 0 {vin}
iref vdd ibias 10u

xbias ibias ib_vf ib_vct ib_pre vcasn vcasp vdd 0 bias
vlvf ib_vf 0 2
vlvct ib_vct 0 2
vlpre ib_pre 0 2

* amplifier stand-in with a gain of 10,000
bamp ga 0 v = max(0, min(v(vdd), 1.8 + 1e4*(v(in) - v(src))))

xdut ga src sink vcm fast fastb vcasn vcasp vdd 0 transducer_path

* conducting steering device of the accumulation cell, its drain at the input level
vhold hold 0 {vin}
xsteer hold vcasn sink 0 sg13_hv_nmos w=64u l=1u ng=4 as=16.32p ad=10.88p ps=98.04u pd=65.36u

vfast fast 0 {fm*vdd}
vfastb fastb 0 {(1-fm)*vdd}

.control
set num_threads=1
let r = vector(6)
let k = 0
foreach mode 0 1
  alterparam fm = $mode
  foreach level 0.51 0.6 1.62
    alterparam vin = $level
    reset
    op
    let r[k] = -i(vhold)/i(vvcm)
    let k = k + 1
  end
end
let ratio_fine_10mv = r[0]
let ratio_fine_100mv = r[1]
let ratio_fine_1v12 = r[2]
let ratio_fast_10mv = r[3]
let ratio_fast_100mv = r[4]
let ratio_fast_1v12 = r[5]
let flatness_fine_pct = 100*(r[0]/r[2] - 1)
let flatness_fast_pct = 100*(r[3]/r[5] - 1)
print ratio_fine_10mv ratio_fine_100mv ratio_fine_1v12 ratio_fast_10mv ratio_fast_100mv ratio_fast_1v12 flatness_fine_pct flatness_fast_pct
.endc
.end
