stab_follower: loop gain of the follower with its real loads, Tian double injection
.include ../cells/transducer.sp
.param vin=1.62 fm=0 park=1
vddb vddb 0 {vdd}
vddf vddf 0 {vdd}
vddt vddt 0 {vdd}
vvcm vcm 0 0.5
iref vddb ibias 10u
xbias ibias ib_vf ib_vct ib_pre vcasn vcasp vddb 0 bias

* capacitor stand-in on the input
vin in 0 {vin}

* loop opened between the output (a) and the inverting input (b)
xamp in b out ib_vf vddf 0 follower_amp
vprobe out b dc 0 ac 0
iprobe 0 b dc 0 ac 0

* loads: transducer input, preamp input with its strongarm, wiring, transducer sink through the closed park switch
xtr out vcm sink fast fastb ib_vct vcasn vcasp vddt 0 transducer
vddp vddp 0 {vdd}
vref ref 0 {vin}
xpre out ref prep pren ib_pre vddp 0 preamp
vclk clk 0 0
xsa prep pren clk sap san vddp 0 strongarm
cwire out 0 25f
rpark sink out {2k + (1 - park) * 1t}
* unparked, the sink sits on the capacitor
vcap capn 0 {vin}
rcap sink capn {1 + park * 1t}
vfast fast 0 {fm*vdd}
vfastb fastb 0 {(1-fm)*vdd}

.control
set noaskquit
let worst = 1000
let ugfworst = 0
foreach mode 0 1
  if $mode = 0
    set mname = "fine"
  else
    set mname = "fast"
  end
  alterparam fm = $mode
  foreach pk 1 0
    if $pk = 1
      set pname = "park"
    else
      set pname = "unpark"
    end
    alterparam park = $pk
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

      alter @vprobe[acmag] = 1
      alter @iprobe[acmag] = 0
      ac dec 50 1 1g
      set vplot = $curplot
      let tv = -v(out) / v(b)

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
      echo "pm_{$mname}_{$pname}_{$lname} = $&pm"
      echo "ugf_{$mname}_{$pname}_{$lname}_mhz = $&fcm"
      if pm < worst
        let worst = pm
        let ugfworst = fcm
      end
      destroy $vplot
      destroy $curplot
    end
  end
end
echo "pm_deg = $&worst"
echo "ugf_mhz = $&ugfworst"
.endc
.end
