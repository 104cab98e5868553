cmp_noise

vdd vdd 0 {vdd}
* strongarm held in reset, as while the preamp settles
vclk clk 0 0
vclk_on clk_on 0 {vdd}

* held capacitor voltage, 10 mV above vcm
vvc vc 0 0.51

* Each copy has a bias cell of its own, wired as in julmon_core: ib_vf to the follower,
* ib_pre to the preamp, and ib_vct into a copy of the transducer amplifier's bias diode.
* The mirror noise of ib_vf reaches vf through the follower's output stage.

* converter's comparator: follower into inp, noisy 10 kohm source on inn
iref1 vdd ibias1 10u
cref1 ibias1 0 1p
xbias1 ibias1 ibf1 ibv1 ib1 vcasn1 vcasp1 vdd 0 bias
xmv1 ibv1 ibv1 vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xfol1 vc inp1 inp1 ibf1 vdd 0 follower_amp
cw_vf1 inp1 0 25f
vsig1 sig1 0 dc 0.51 ac 1
rsrc1 sig1 inn1 10k
xpre1 inp1 inn1 outp1 outn1 ib1 vdd 0 preamp
xsa1 outp1 outn1 clk sap1 san1 vdd 0 strongarm

* the same with the source noiseless
iref2 vdd ibias2 10u
cref2 ibias2 0 1p
xbias2 ibias2 ibf2 ibv2 ib2 vcasn2 vcasp2 vdd 0 bias
xmv2 ibv2 ibv2 vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xfol2 vc inp2 inp2 ibf2 vdd 0 follower_amp
cw_vf2 inp2 0 25f
vsig2 sig2 0 dc 0.51 ac 1
rsrc2 sig2 inn2 10k noisy=0
xpre2 inp2 inn2 outp2 outn2 ib2 vdd 0 preamp
xsa2 outp2 outn2 clk sap2 san2 vdd 0 strongarm

* preamp alone, inp on a quiet source; ib_vf into a copy of the follower's bias diode
iref3 vdd ibias3 10u
cref3 ibias3 0 1p
xbias3 ibias3 ibf3 ibv3 ib3 vcasn3 vcasp3 vdd 0 bias
xmf3 ibf3 ibf3 vdd vdd sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmv3 ibv3 ibv3 vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
vfol3 inp3 0 0.51
vsig3 sig3 0 dc 0.51 ac 1
rsrc3 sig3 inn3 10k noisy=0
xpre3 inp3 inn3 outp3 outn3 ib3 vdd 0 preamp
xsa3 outp3 outn3 clk sap3 san3 vdd 0 strongarm

* strongarm with its tail on, inputs at the preamp's output level (set below)
vsap sap4 0 dc 0.75 ac 1
vsan san4 0 dc 0.75
xsa4 sap4 san4 clk_on outp4 outn4 vdd 0 strongarm

* resistor noise check: rhigh against a built-in resistor
ichk1 0 rn1 dc 0 ac 1
xrchk rn1 0 0 rhigh w=4u l=145u b=0
ichk2 0 rn2 dc 0 ac 1
rchk rn2 0 50k

.control
op
let cm = v(outp3)
alter vsap dc = $&cm
alter vsan dc = $&cm

* gain and output pole of the converter's comparator
ac dec 50 1k 10g
let gdb = db(v(outp1,outn1))
meas ac gain_db find gdb at=1k
let fp_target = gain_db - 3.0103
meas ac fp_hz when gdb=$&fp_target
let gain = 10^(gain_db/20)
let fstop = 100*fp_hz
set fstop = "$&fstop"
let gdb3 = db(v(outp3,outn3))
meas ac gain3_db find gdb3 at=1k
let gain3 = 10^(gain3_db/20)
let rhigh_ohm = mag(v(rn1)[0])
let rref_ohm = mag(v(rn2)[0])

* Output noise up to 100 fp, trapezoidal in power, referred by the dc gain. Each
* noise run leaves its spectrum in noise1, noise3, ... in that order.
noise v(outp1,outn1) vsig1 dec 50 1k $fstop
noise v(outp2,outn2) vsig2 dec 50 1k $fstop
noise v(outp3,outn3) vsig3 dec 50 1k $fstop
* The strongarm has no settled output to band-limit it, so its input-referred density is
* integrated up to 500 MHz, the bandwidth of its 1 ns integration window. At this dc point
* its pair sits in triode under the latch, so the figure is an upper estimate.
noise v(xsa4.np,xsa4.nn) vsap dec 50 1k 500meg
noise v(rn1) ichk1 dec 10 10k 100k
noise v(rn2) ichk2 dec 10 10k 100k

setplot noise1
let psd = onoise_spectrum^2
let n = length(frequency)
let area = 0.5*(psd[0,n-2] + psd[1,n-1])*(frequency[1,n-1] - frequency[0,n-2])
let vn = sqrt(mean(area)*length(area))/ac1.gain
setplot noise3
let psd = onoise_spectrum^2
let n = length(frequency)
let area = 0.5*(psd[0,n-2] + psd[1,n-1])*(frequency[1,n-1] - frequency[0,n-2])
let vn = sqrt(mean(area)*length(area))/ac1.gain
setplot noise5
let psd = onoise_spectrum^2
let n = length(frequency)
let area = 0.5*(psd[0,n-2] + psd[1,n-1])*(frequency[1,n-1] - frequency[0,n-2])
let vn = sqrt(mean(area)*length(area))/ac1.gain3
setplot noise7
let psd = inoise_spectrum^2
let n = length(frequency)
let area = 0.5*(psd[0,n-2] + psd[1,n-1])*(frequency[1,n-1] - frequency[0,n-2])
let vn = sqrt(mean(area)*length(area))
setplot noise9
let psd_rhigh = onoise_spectrum[0]^2
setplot noise11
let psd_ref = onoise_spectrum[0]^2

* every share in uV at the preamp input
let vn_uv = 1e6*noise1.vn
let vn_pre_uv = 1e6*noise5.vn
let vn_follower_uv = 1e6*sqrt(noise3.vn^2 - noise5.vn^2)
let vn_src_uv = 1e6*sqrt(noise1.vn^2 - noise3.vn^2)
let vn_strongarm_uv = 1e6*noise7.vn
let vn_strongarm_referred_uv = vn_strongarm_uv/ac1.gain3
let vn_with_strongarm_uv = sqrt(vn_uv^2 + vn_strongarm_referred_uv^2)
let gain_db = ac1.gain_db
let fp_mhz = ac1.fp_hz/1e6
* 1 when rhigh is as noisy as its resistance says
let rhigh_noise_ratio = (noise9.psd_rhigh/ac1.rhigh_ohm)/(noise11.psd_ref/ac1.rref_ohm)
print vn_uv vn_pre_uv vn_follower_uv vn_src_uv vn_strongarm_uv vn_strongarm_referred_uv
print vn_with_strongarm_uv gain_db fp_mhz rhigh_noise_ratio
.endc

.end
