cmp_noise

vdd vdd 0 {vdd}
* strongarm held in reset, as while the preamp settles
vclk clk 0 0

* preamp behind the noisy 10 kohm source
iib1 ib1 0 10u
vfol1 inp1 0 0.51
vsig1 sig1 0 dc 0.51 ac 1
rsrc1 sig1 inn1 10k
xpre1 inp1 inn1 outp1 outn1 ib1 vdd 0 preamp
xsa1 outp1 outn1 clk sap1 san1 vdd 0 strongarm

* the same with a noiseless source
iib2 ib2 0 10u
vfol2 inp2 0 0.51
vsig2 sig2 0 dc 0.51 ac 1
rsrc2 sig2 inn2 10k noisy=0
xpre2 inp2 inn2 outp2 outn2 ib2 vdd 0 preamp
xsa2 outp2 outn2 clk sap2 san2 vdd 0 strongarm

.control
op

* gain and output pole
ac dec 50 1k 10g
let gdb = db(v(outp1,outn1))
meas ac gain_db find gdb at=1k
let fp_target = gain_db - 3.0103
meas ac fp_hz when gdb=$&fp_target
let fstop = 100*fp_hz
let gain = 10^(gain_db/20)
set fstop = "$&fstop"

* output noise to 100 fp, trapezoidal in power, referred by the dc gain
noise v(outp1,outn1) vsig1 dec 50 1k $fstop
setplot noise1
let psd = onoise_spectrum^2
let npts = length(frequency)
let flo = frequency[0,npts-2]
let fhi = frequency[1,npts-1]
let plo = psd[0,npts-2]
let phi = psd[1,npts-1]
let area = 0.5*(plo+phi)*(fhi-flo)
let vout_total = sqrt(mean(area)*length(area))
let vn_total = vout_total/ac1.gain

* again with the source noiseless
noise v(outp2,outn2) vsig2 dec 50 1k $fstop
setplot noise3
let psd = onoise_spectrum^2
let npts = length(frequency)
let flo = frequency[0,npts-2]
let fhi = frequency[1,npts-1]
let plo = psd[0,npts-2]
let phi = psd[1,npts-1]
let area = 0.5*(plo+phi)*(fhi-flo)
let vn_pre = sqrt(mean(area)*length(area))/ac1.gain

let vn_uv = 1e6*noise1.vn_total
let vn_pre_uv = 1e6*vn_pre
let vn_src_uv = sqrt(vn_uv^2 - vn_pre_uv^2)
let gain_db = ac1.gain_db
let fp_mhz = ac1.fp_hz/1e6
print vn_uv vn_pre_uv vn_src_uv gain_db fp_mhz
.endc

.end
