.subckt bias ibias ib_vf ib_vct ib_pre vcasn vcasp vdd vss

* reference input, low-voltage cascoded diode
* l 2 um for matching; w for 0.15 v overdrive at 10 ua
xmn0 n0 ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 0.6 um for the 3.6 v rating; wide for a low vgs so the mirror keeps 0.2 v
xmc0 ibias vcasn n0 vss sg13_hv_nmos w=24u l=0.6u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* bias current outputs, 10 ua each
* same as xmn0 for a 1:1 copy
xmn1 n1 ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* same as xmc0; drain sees the block's pmos diode near vdd
xmc1 ib_vf vcasn n1 vss sg13_hv_nmos w=24u l=0.6u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
* same as xmn0 for a 1:1 copy
xmn2 n2 ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* same as xmc0
xmc2 ib_vct vcasn n2 vss sg13_hv_nmos w=24u l=0.6u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
* same as xmn0 for a 1:1 copy
xmn3 n3 ibias vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* same as xmc0
xmc3 ib_pre vcasn n3 vss sg13_hv_nmos w=24u l=0.6u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* pmos cascode voltage
* half of xmn0 for 5 ua; no cascode here, so the loop through vcasn has no zero-current state
xmn4 vcasp ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* narrow diode so vdd - vcasp equals the cascode vsg plus the mirror's saturation voltage
xmpd vcasp vcasp vdd vdd sg13_hv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* nmos cascode voltage
* copy of xmpd, about 5 ua
xmpe vcasn vcasp vdd vdd sg13_hv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* narrow diode so vcasn equals the cascode vgs plus the mirror's saturation voltage
xmne vcasn vcasn vss vss sg13_hv_nmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

cw_ibias ibias vss 5f
cw_vcasn vcasn vss 10f
cw_vcasp vcasp vss 10f
.ends bias
