.subckt transducer_path ga src sink vcm fast fastb vcasn vcasp vdd vss

* regulated nmos
* w/l 100 for 0.1 v overdrive at 62 ua at ss_cold; drain sees nearly vdd
xmr dp ga src vss sg13_hv_nmos w=60u l=0.6u ng=4 as=15.3p ad=10.2p ps=92.04u pd=61.36u

* source resistor, fast part then fine part to vcm
xr1 src r1 vss rhigh w=1u l=6.3u b=0
xr2 r1 rm vss rhigh w=1u l=6.3u b=0
xr3 rm r3 vss rhigh w=1u l=6.3u b=0
xr4 r3 r4 vss rhigh w=1u l=6.3u b=0
xr5 r4 r5 vss rhigh w=1u l=6.3u b=0
xr6 r5 r6 vss rhigh w=1u l=6.3u b=0
xr7 r6 r7 vss rhigh w=1u l=6.3u b=0
xr8 r7 r8 vss rhigh w=1u l=6.3u b=0
* quarter segment sets the fine to fast ratio of 4.12
* drawn at l 1.58 um, because the generator centres the body and so keeps its length on a 10 nm grid
xr9 r8 vcm vss rhigh w=1u l=1.58u b=0
* mode switch at the vcm end; w for about 70 ohm at vgs 2.8 v
xms rm fast vcm vss sg13_hv_nmos w=20u l=0.6u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u

* pmos low-voltage cascode mirror, 1:1
* w/l 10 keeps dp above 1.75 v at 15 ua per unit at ss_cold
xmpm1 pa dp vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* one cascode for both modes, four units of 64/0.8; l 0.8 um against dibl
* sharing it leaves no floating source on the idle fast units in fine mode
xmpc1 dp vcasp pa vdd sg13_hv_pmos w=256u l=0.8u ng=16 as=48.96p ad=43.52p ps=294.12u pd=261.44u
* matched to xmpm1
xmpm2 pb dp vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* matched to xmpc1
xmpc2 nin vcasp pb vdd sg13_hv_pmos w=256u l=0.8u ng=16 as=48.96p ad=43.52p ps=294.12u pd=261.44u

* fast-mode units, three per side, so the current per unit spans the same 113:1 in both modes
* three units of xmpm1
xmpm1x pa dpx vdd vdd sg13_hv_pmos w=30u l=1u ng=3 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* three units of xmpm2
xmpm2x pb dpx vdd vdd sg13_hv_pmos w=30u l=1u ng=3 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* gate switch, only passes a gate voltage
xmgn dp fast dpx vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gate switch pmos side
xmgp dp fastb dpx vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds the fast-mode units off in fine mode
xmgu dpx fast vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nmos low-voltage cascode mirror, 5:1
* five units of 4/1; l 1 um for matching
xmnm1 na nin vss vss sg13_hv_nmos w=20u l=1u ng=5 as=4.08p ad=4.08p ps=26.04u pd=26.04u
* one cascode for both modes, 5 units of the steering device, so na tracks sink in both modes
xmnc1 nin vcasn na vss sg13_hv_nmos w=320u l=1u ng=20 as=59.84p ad=54.4p ps=359.48u pd=326.8u
* one unit; its cascode is the steering pair of the accumulation cell
xmnm2 sink nin vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* fast-mode units, 15 in and 3 out
* fifteen units of 4/1
xmnm1x na ninx vss vss sg13_hv_nmos w=60u l=1u ng=15 as=10.88p ad=10.88p ps=69.44u pd=69.44u
* three units
xmnm2x sink ninx vss vss sg13_hv_nmos w=12u l=1u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
* gate switch
xmhn nin fast ninx vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gate switch pmos side
xmhp nin fastb ninx vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds the fast-mode units off in fine mode
xmhd ninx fastb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dummies at both ends of the mirror arrays and of the resistor string, tied off
xrd_0 vss vss vss rhigh w=1u l=6.3u b=0
xrd_1 vss vss vss rhigh w=1u l=6.3u b=0
xmnd vss vss vss vss sg13_hv_nmos w=4u l=1u ng=2
xmpd vdd vdd vdd vdd sg13_hv_pmos w=10u l=1u ng=2
.ends transducer_path
