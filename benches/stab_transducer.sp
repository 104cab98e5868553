stab_transducer: loop gain of the transducer regulation loop, Tian double injection
.param vin=1.62 fm=0
vddb vddb 0 {vdd}
vddt vddt 0 {vdd}
vvcm vcm 0 0.5
iref vddb ibias 10u
xbias ibias ib_vf ib_vct ib_pre vcasn vcasp vddb 0 bias
rvf ib_vf vddb 200k
rpre ib_pre vddb 200k

* loop opened between the resistor top (a) and the amplifier's inverting input (b)
xamp in b ga ib_vct vddt 0 transducer_amp
xpath ga a sink vcm fast fastb vcasn vcasp vddt 0 transducer_path
vprobe a b dc 0 ac 0
iprobe 0 b dc 0 ac 0

* input behind the follower's output resistance, steering drain held at the input level
vinb inb 0 {vin}
rin inb in 100
vsink hold 0 {vin}
* conducting steering device of the accumulation cell
xsteer hold vcasn sink 0 sg13_hv_nmos w=64u l=1u ng=4 as=16.32p ad=10.88p ps=98.04u pd=65.36u
vfast fast 0 {fm*vdd}
vfastb fastb 0 {(1-fm)*vdd}

.control
set noaskquit
let worst = 1000
let ugfworst = 0
let headroom = 10
foreach mode 0 1
  if $mode = 0
    set mname = fine
  else
    set mname = fast
  end
  alterparam fm = $mode
  foreach lev 0.51 0.6 1.62
    if $lev = 0.51
      set lname = "10m"
    end
    if $lev = 0.6
      set lname = "100m"
    end
    if $lev = 1.62
      set lname = "1v12"
    end
    alterparam vin = $lev
    reset
    op
    let hr = v(vddt) - v(ga)
    if hr < headroom
      let headroom = hr
    end

    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 50 1 1g
    set vplot = $curplot
    let tv = -v(a) / v(b)

    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 50 1 1g
    let ia = -i(vprobe)
    let ti = ia / (1 - ia)
    let tv = {$vplot}.tv
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loopdb = db(loop)
    let loopph = 180 / pi * cph(loop)
    meas ac fc when loopdb=0 fall=1
    meas ac phc find loopph at=fc
    let pm = 180 + phc
    let fcm = fc / 1e6
    echo "pm_{$mname}_{$lname} = $&pm"
    if pm < worst
      let worst = pm
      let ugfworst = fcm
    end
    destroy $vplot
    destroy $curplot
  end
end
echo "pm_deg = $&worst"
echo "ugf_mhz = $&ugfworst"
echo "amp_headroom_v = $&headroom"
if headroom < 0.1
  echo "Error: transducer amplifier output within 0.1 V of VDD"
end
.endc
.end
