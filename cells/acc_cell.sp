.subckt acc_cell vc u0 sink park vcm p0 p0b p1 p1b p2 p2b vss

* 40 pf unit array, 8 by 4
* the layout generator draws at most 30 um a side, so 28.82 um squares give
* 1.2505 pf each with the fringe, 40.016 pf in all
xc1 vc vcm cap_cmim w=28.82u l=28.82u
xc2 vc vcm cap_cmim w=28.82u l=28.82u
xc3 vc vcm cap_cmim w=28.82u l=28.82u
xc4 vc vcm cap_cmim w=28.82u l=28.82u
xc5 vc vcm cap_cmim w=28.82u l=28.82u
xc6 vc vcm cap_cmim w=28.82u l=28.82u
xc7 vc vcm cap_cmim w=28.82u l=28.82u
xc8 vc vcm cap_cmim w=28.82u l=28.82u
xc9 vc vcm cap_cmim w=28.82u l=28.82u
xc10 vc vcm cap_cmim w=28.82u l=28.82u
xc11 vc vcm cap_cmim w=28.82u l=28.82u
xc12 vc vcm cap_cmim w=28.82u l=28.82u
xc13 vc vcm cap_cmim w=28.82u l=28.82u
xc14 vc vcm cap_cmim w=28.82u l=28.82u
xc15 vc vcm cap_cmim w=28.82u l=28.82u
xc16 vc vcm cap_cmim w=28.82u l=28.82u
xc17 vc vcm cap_cmim w=28.82u l=28.82u
xc18 vc vcm cap_cmim w=28.82u l=28.82u
xc19 vc vcm cap_cmim w=28.82u l=28.82u
xc20 vc vcm cap_cmim w=28.82u l=28.82u
xc21 vc vcm cap_cmim w=28.82u l=28.82u
xc22 vc vcm cap_cmim w=28.82u l=28.82u
xc23 vc vcm cap_cmim w=28.82u l=28.82u
xc24 vc vcm cap_cmim w=28.82u l=28.82u
xc25 vc vcm cap_cmim w=28.82u l=28.82u
xc26 vc vcm cap_cmim w=28.82u l=28.82u
xc27 vc vcm cap_cmim w=28.82u l=28.82u
xc28 vc vcm cap_cmim w=28.82u l=28.82u
xc29 vc vcm cap_cmim w=28.82u l=28.82u
xc30 vc vcm cap_cmim w=28.82u l=28.82u
xc31 vc vcm cap_cmim w=28.82u l=28.82u
xc32 vc vcm cap_cmim w=28.82u l=28.82u

* sw0 from u0, dummy on vc
* the pmos wells sit on u0, the highest level vc reaches, to avoid the body effect at 1.62 v
* 8 um keeps sw0 under 500 ohm at vc = 0.51 v, ss_cold
xm0n vc p0 u0 vss sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 40 um carries sw0 at vc = 1.62 v, ss_cold
xm0p vc p0b u0 u0 sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* half-size dummies
xm0nd vc p0b vc vss sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm0pd vc p0 vc u0 sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* steering pair, the output cascode of the transducer's nmos mirror
* both devices stay saturated, so their channels hang on sink and the gate overlap
* charge on vc is given back at the other edge
* 64 um by 1 um in four fingers, as wide as the mirror's old output cascodes
xm1 vc p1 sink vss sg13_hv_nmos w=64u l=1u ng=4 as=16.32p ad=10.88p ps=98.04u pd=65.36u
* same as xm1, so sink stays put when the current is steered
xm2 park p2 sink vss sg13_hv_nmos w=64u l=1u ng=4 as=16.32p ad=10.88p ps=98.04u pd=65.36u

* half-size dummies, sw1 on both sides and sw2 on sink
xm1d vc p1b vc vss sg13_hv_nmos w=32u l=1u ng=2 as=10.88p ad=5.44p ps=65.36u pd=32.68u
xm1s sink p1b sink vss sg13_hv_nmos w=32u l=1u ng=2 as=10.88p ad=5.44p ps=65.36u pd=32.68u
xm2s sink p2b sink vss sg13_hv_nmos w=32u l=1u ng=2 as=10.88p ad=5.44p ps=65.36u pd=32.68u

.ends acc_cell
