.subckt phase_gen clk run pre vcasp u0 p0 p0b p1 p1b p2 p2b clk_cmp vdd vss

* comparator clock
* 0.6 and 0.5 um lengths on every gate below for the 3.6 v rating
xmnc1 clkn clk vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpc1 clkn clk vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sized for the 50 ff latch clock load
xmnc2 clk_cmp clkn vss vss sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmpc2 clk_cmp clkn vdd vdd sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* pulse delay behind clk_cmp
* Two matched halves, each an inverter into an rc, hold the pulse until the strongarm has
* decided. Each clk edge crosses one rc rising and the other falling, so r*c and the
* switching point drop out of the pulse width.
* narrower than xmnd2 to start each pulse about 0.07 ns later than it ends, which centres the
* level shifter's rise-fall skew over the corners
xmnd1 dl1 clk vss vss sg13_hv_nmos w=1.6u l=0.6u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* on-resistance small beside the 7.8 kohm
xmpd1 dl1 clk vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* rppd for its small temperature coefficient
xrd1 dl1 dr1 vss rppd w=1u l=30u b=0
* 150 ff, ten times the next gate, so the edges leave dr1 within the rails
xcd1 dr1 vss cap_cmim w=10u l=10u
xmnd2 dl2 dr1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd2 dl2 dr1 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrd2 dl2 dr2 vss rppd w=1u l=30u b=0
xcd2 dr2 vss cap_cmim w=10u l=10u
* same as xmnd2 and xmpd2, so both rc nodes cross the same switching point
xmnd3 clkdb dr2 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd3 clkdb dr2 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pulse request
xmnr runb run vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpr runb run vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* nor, high while the delayed clk and run are both high
xmnq1 req clkdb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnq2 req runb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* runb on top ties rqs to vdd through a conversion, and holds it near ground between
* conversions, so the clkdb edges never lift a floating rqs above vdd
xmpq1 rqs runb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpq2 req clkdb rqs vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnq3 reqb req vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpq3 reqb req vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* make-before-break pair
* off1 = nor(req, off2) and off2 = nor(reqb, off1), so a switch turns off only after the
* other has been told to turn on; the order is mirrored at the two edges of a pulse
xmn1a off1 req vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn1b off1 off2 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1a s1 req vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp1b off1 off2 s1 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2a off2 reqb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2b off2 off1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2a s2 reqb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2b off2 off1 s2 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2 um holds on1 low as down1 falls under the channel of xmp3b
xmn1c on1 off1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1c on1 off1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as xmn1c, against xmp4b
xmn2c on2 off2 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2c on2 off2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* steering gate level
* a replica of the bias cell's vcasn diode under a source follower; the follower and its
* capacitor carry the gate charge, so the edges never reach vcasn
* half of the bias cell's 5 ua branch
xmpl vgf vcasp vdd vdd sg13_hv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* matched to xmnf at the same current
xmnl vgf vgf vrep vss sg13_hv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* half of the vcasn diode, at half its current
xmnk vrep vrep vss vss sg13_hv_nmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* wide, so it sources a gate edge's charge with a small drop
xmnf vdd vgf vsteer vss sg13_hv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* copy of xmnk, the follower's 2.5 ua
xmns vsteer vrep vss vss sg13_hv_nmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 1 pf, small so the follower restores the level within a few tens of ns
xcs vsteer vss cap_cmim w=25.8u l=25.8u

* driver enables
* up1 = on1 and down1 = nor(req, on1) are never high together, and down1 rises only after
* on1 has fallen, so a driver never shorts vsteer; the same holds for the second pair
xmn3a down1 req vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn3b down1 on1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp3a s3 req vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp3b down1 on1 s3 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn4a down2 reqb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn4b down2 on2 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp4a s4 reqb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp4b down2 on2 s4 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steering gate drivers
* nmos on both sides: with vdd on its gate the pull-up passes vsteer with 2.4 v of drive,
* where a pmos would have only 0.9 v
xmup1 vsteer on1 p1 vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdn1 p1 down1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmup2 vsteer on2 p2 vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdn2 p2 down2 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dummy drivers, the same enables swapped, so each dummy edge lands on its switch edge
xmup1b vsteer down1 p1b vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdn1b p1b on1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* half the load of p1b
xmup2b vsteer down2 p2b vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdn2b p2b on2 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge
* sw0 waits for on1 to fall, so it never overlaps the pulse that the same half ends
xmnpr preb pre vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmppr preb pre vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* series pmos widened for the three-high stack
* clk at the bottom, for the same reason as clkdb in the request nor
xmpg5a g5s0 preb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpg5b g5s1 on1 g5s0 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpg5c y0 clk g5s1 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmng5a y0 clk vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmng5b y0 preb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmng5c y0 on1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnq0 q0 y0 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpq0 q0 y0 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* drives the 8 um nmos and the 20 um pmos dummy of sw0
xmnp0 p0 q0 vss vss sg13_hv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpp0 p0 q0 vdd vdd sg13_hv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* drives the 40 um pmos and the 4 um nmos dummy of sw0
xmnp0b p0b y0 vss vss sg13_hv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpp0b p0b y0 p0hi vdd sg13_hv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* sw0 off level
* A pmos gate at vdd over a drain at 0.5 v leaks through gate-induced drain leakage at 85 c,
* so sw0's gate is held one pmos gate-source voltage above u0 instead.
* 2.5 ua, as xmpl
xmph p0hi vcasp vdd vdd sg13_hv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* source follower from u0 in its own well; u0 carries no current
xmpf vss u0 p0hi p0hi sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2 pf carries the p0b edge with about 0.2 v of sag
xcp1 p0hi vss cap_cmim w=25.8u l=25.8u
xcp2 p0hi vss cap_cmim w=25.8u l=25.8u

cw_clkn clkn vss 3f
cw_dl1 dl1 vss 3f
cw_dr1 dr1 vss 5f
cw_dl2 dl2 vss 3f
cw_dr2 dr2 vss 5f
cw_clkd clkdb vss 3f
cw_runb runb vss 3f
cw_req req vss 3f
cw_reqb reqb vss 3f
cw_off1 off1 vss 3f
cw_off2 off2 vss 3f
cw_on1 on1 vss 3f
cw_on2 on2 vss 3f
cw_down1 down1 vss 3f
cw_down2 down2 vss 3f
cw_vgf vgf vss 2f
cw_vrep vrep vss 2f
cw_vsteer vsteer vss 10f
cw_y0 y0 vss 3f
cw_q0 q0 vss 3f
cw_p0hi p0hi vss 5f
cw_clk_cmp clk_cmp vss 10f
cw_p0 p0 vss 10f
cw_p0b p0b vss 10f
cw_p1 p1 vss 10f
cw_p1b p1b vss 10f
cw_p2 p2 vss 10f
cw_p2b p2b vss 10f
.ends phase_gen
