.subckt strongarm inp inn clk outp outn vdd vss

* clock inverter
* 0.5 and 0.6 um for the 3.6 V rating; sized for a sub-nanosecond edge on the tail gate
xmc1 clkb clk vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* see xmc1
xmc2 clkb clk vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail switch
* 0.5 um for the 3.6 V rating; 8 um lifts the tail to vdd within a nanosecond
xm0 tail clkb vdd vdd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input pair
* PMOS because the preamp outputs sit between 0.5 and 1.1 V; 16 um by 1 um for about 1.1 mV vth sigma
xm1 np inp tail vdd sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* matched to xm1
xm2 nn inn tail vdd sg13_hv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* cross-coupled latch
* 0.5 um for the 3.6 V rating; 4 um for regeneration in about a nanosecond
xm3 latp latn np vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* matched to xm3
xm4 latn latp nn vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.6 um for the 3.6 V rating; 2 um holds the low side
xm5 latp latn vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matched to xm5
xm6 latn latp vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset to vss while clk is low
* 0.6 um for the 3.6 V rating; 1 um clears the nodes well inside the 250 ns low half
xm7 latp clkb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as xm7
xm8 latn clkb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as xm7, on the pair drains so no charge is left from the last decision
xm9 np clkb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as xm7
xm10 nn clkb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverters
* Keep the SR latch off the latch nodes. Its load differs with its state and makes the
* latch repeat its last decision at a few mV of input.
* 0.5 um for the 3.6 V rating; 2 um drives the SR latch in well under a nanosecond
xm11 outp latp vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.6 um for the 3.6 V rating; 1 um pull-down
xm12 outp latp vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as xm11
xm13 outn latn vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as xm12
xm14 outn latn vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

cw_clkb clkb vss 3f
cw_tail tail vss 3f
cw_np np vss 3f
cw_nn nn vss 3f
cw_latp latp vss 3f
cw_latn latn vss 3f
cw_outp outp vss 5f
cw_outn outn vss 5f
.ends strongarm
