.subckt follower_amp inp inn out ib vdd vss

* bias
* 0.5 um or more on every pmos for the 3.6 v rating; w/l 5 at 10 ua
xmpb ib ib vdd vdd sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 2 of xmpb for a 20 ua tail, so that vf recovers from 10 mV to U0 early enough in the
* 250 ns precharge for the preamp to follow at ss_cold
xmpt tail ib vdd vdd sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input pair
* wide for weak inversion at 10 ua and input headroom at 1.62 v
xmp1 x1 inn tail tail sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
* matched to xmp1
xmp2 x2 inp tail tail sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
* 0.6 um or more on every nmos; l 2 um for matching at 10 ua
xmn3 x1 x1 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matched to xmn3
xmn4 x2 x1 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage, 50 ua; parked at U0 in fast mode at ff_hot it sources 19 ua into the
* park node, and the driver keeps 31 ua for its second pole
* 50/10 of xmn4 for zero systematic offset with no load current
xmn6 out x2 vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
* 5 of xmpb for 50 ua
xmp7 out ib vdd vdd sg13_hv_pmos w=25u l=1u ng=2 as=8.5p ad=4.25p ps=51.36u pd=25.68u
* miller capacitor, about 2 pf, with its nulling resistor; 10 v/us of slew from the tail
xcc x2 cz cap_cmim w=37u l=37u
xrz cz out vss rhigh w=1u l=4u b=0

cw_tail tail vss 3f
cw_x1 x1 vss 3f
cw_x2 x2 vss 3f
cw_out out vss 5f
cw_cz cz vss 2f
.ends follower_amp
