.subckt preamp inp inn outp outn ib vdd vss

* bias mirror
* 2 um for output resistance and matching; two 4 um fingers take the 10 uA
xmb ib ib vdd vdd sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* six fingers of the same size for a 30 uA tail; 0.6 V across it at 1.62 V input on 3.0 V (0.25 V needed)
xmt tail ib vdd vdd sg13_hv_pmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* input pair, bulk on the tail
* 320 um by 1 um: 0.25 mV vth sigma per side, and gm/id near 19 at 15 uA for gain and noise
xm1 outn inp tail tail sg13_hv_pmos w=320u l=1u ng=16 as=66.8p ad=60.8p ps=366.7u pd=326.1u
* matched to xm1
xm2 outp inn tail tail sg13_hv_pmos w=320u l=1u ng=16 as=66.8p ad=60.8p ps=366.7u pd=326.1u

* loads
* 50 kohm puts the outputs near 0.75 V at 15 uA (1.1 V at ss_cold, still 0.17 V below the pair's source at 0.51 V in); 4 um wide for matching
xr1 outp vss vss rhigh w=4u l=145u b=0
* matched to xr1
xr2 outn vss vss rhigh w=4u l=145u b=0

* band limit
* 27 um square (about 1.1 pF) puts the output pole near 2.4 MHz, so the source noise stays in budget at ff_hot
xc1 outp vss cap_cmim w=27u l=27u
* matched to xc1
xc2 outn vss cap_cmim w=27u l=27u

cw_tail tail vss 5f
cw_ib ib vss 3f
cw_outp outp vss 8f
cw_outn outn vss 8f
.ends preamp
