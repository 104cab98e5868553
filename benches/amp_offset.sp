amp_offset: systematic input offset of the transducer amplifier

vdd vdd 0 {vdd}
vin in 0 0.51
* 10 ua drawn from the amplifier's bias diode, as the bias cell's ib_vct does
iref ibias 0 10u

xdut in src ga ibias vdd 0 transducer_amp

* regulated nmos and the fine source resistor of the transducer path
vvcm vcm 0 0.5
xmr vdd ga src 0 sg13_hv_nmos w=60u l=0.6u ng=4 as=15.3p ad=10.2p ps=92.04u pd=61.36u
rsource src vcm 75k

.control
set num_threads=1
dc vin 0.51 1.62 0.0111
let vos = (v(src) - v(in))*1e6
meas dc vos_10mv_uv find vos at=0.51
meas dc vos_100mv_uv find vos at=0.6105
meas dc vos_1v12_uv find vos at=1.62
let size = abs(vos)
meas dc amp_vos_uv max size
print amp_vos_uv vos_10mv_uv vos_100mv_uv vos_1v12_uv
.endc
.end
