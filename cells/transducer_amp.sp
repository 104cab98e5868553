.subckt transducer_amp inp inn out ib vdd vss

* amplifier bias
* 0.5 um or more on every pmos for the 3.6 v rating; w/l 20 at 10 ua
xmpb ib ib vdd vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
* half of xmpb for a 5 ua tail
xmpt tail ib vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input pair
* wide for weak inversion and a large gm at 2.5 ua
xmp1 x1 inn tail tail sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
* matched to xmp1
xmp2 x2 inp tail tail sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
* 0.6 um or more on every nmos; l 2 um for matching at 2.5 ua
* two 1 um fingers each, so the load pair can be drawn in common centroid
xmn3 x1 x1 vss vss sg13_hv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=3.36u pd=1.68u
* matched to xmn3
xmn4 x2 x1 vss vss sg13_hv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=3.36u pd=1.68u

* second stage, 15 ua
* twelve load fingers, six times xmn4 at six times its current, so x2 balances at zero offset
xmn6 out x2 vss vss sg13_hv_nmos w=12u l=2u ng=12 as=2.38p ad=2.04p ps=18.76u pd=16.08u
* w/l 30 keeps it saturated with 0.15 v across it at the top of the swing
xmp7 out ib vdd vdd sg13_hv_pmos w=30u l=1u ng=3 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* miller capacitor with its nulling resistor
xcc x2 cz cap_cmim w=14u l=14u
xrz cz out vss rhigh w=1u l=4u b=0
.ends transducer_amp
