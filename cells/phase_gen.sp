.subckt phase_gen clk run pre p0 p0b p1 p1b p2 p2b clk_cmp vdd vss

* comparator clock
* 0.6 and 0.5 um lengths on every gate below for the 3.6 v rating
xmnc1 clkn clk vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpc1 clkn clk vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sized for the 50 ff latch clock load
xmnc2 clk_cmp clkn vss vss sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmpc2 clk_cmp clkn vdd vdd sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* pulse delay behind clk_cmp
* the pulse waits for the comparator decision; inverter pairs keep both edges
* equally delayed, and a late run edge is absorbed here too
* long channels for about 0.5 ns a stage
xmnd1 d1 clk vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpd1 d1 clk vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnd2 d2 d1 vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpd2 d2 d1 vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnd3 d3 d2 vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpd3 d3 d2 vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnd4 clkd d3 vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpd4 clkd d3 vdd vdd sg13_hv_pmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* pulse request and tap chain
* the taps alternate polarity; c0 is low during a pulse
xmng0a c0 clkd g0s vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmng0b g0s run vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpg0a c0 clkd vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpg0b c0 run vdd vdd sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* five stages of these set the make-before-break overlap
xmnc1t c1 c0 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpc1t c1 c0 vdd vdd sg13_hv_pmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnc2t c2 c1 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpc2t c2 c1 vdd vdd sg13_hv_pmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnc3t c3 c2 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpc3t c3 c2 vdd vdd sg13_hv_pmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnc4t c4 c3 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpc4t c4 c3 vdd vdd sg13_hv_pmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnc5t c5 c4 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpc5t c5 c4 vdd vdd sg13_hv_pmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnc6t c6 c5 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpc6t c6 c5 vdd vdd sg13_hv_pmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnc7t c7 c6 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpc7t c7 c6 vdd vdd sg13_hv_pmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnc8t c8 c7 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpc8t c8 c7 vdd vdd sg13_hv_pmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnc9t c9 c8 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpc9t c9 c8 vdd vdd sg13_hv_pmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnc10t c10 c9 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpc10t c10 c9 vdd vdd sg13_hv_pmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnc11t c11 c10 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpc11t c11 c10 vdd vdd sg13_hv_pmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* steering pair
* sw1 follows the middle taps; sw2 opens on the late tap and closes on the early one,
* so each switch closes before the other opens
xmpg1a g1s0 c5 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpg1b v1 c5 g1s0 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmng1a v1 c5 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmng1b v1 c5 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmng2a w1 c6 g2s vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmng2b g2s c6 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpg2a w1 c6 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpg2b w1 c6 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpg3a g3s0 c0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpg3b v2 c10 g3s0 vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmng3a v2 c0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmng3b v2 c10 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmng4a w2 c1 g4s vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmng4b g4s c11 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpg4a w2 c1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpg4b w2 c11 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch gate drivers for edges near 0.2 ns
xmnp1 p1 v1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpp1 p1 v1 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnp1b p1b w1 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpp1b p1b w1 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnp2 p2 v2 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpp2 p2 v2 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnp2b p2b w2 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpp2b p2b w2 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* precharge
* sw0 waits for c11, so it never overlaps the pulse that the same half ends
xmnpr preb pre vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmppr preb pre vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* series pmos widened for the three-high stack
xmpg5a g5s0 clk vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpg5b g5s1 preb g5s0 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpg5c y0 c11 g5s1 vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmng5a y0 clk vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmng5b y0 preb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmng5c y0 c11 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnq0 q0 y0 vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpq0 q0 y0 vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* drives the 8 um nmos and the 20 um pmos dummy of sw0
xmnp0 p0 q0 vss vss sg13_hv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpp0 p0 q0 vdd vdd sg13_hv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* drives the 40 um pmos and the 4 um nmos dummy of sw0
xmnp0b p0b y0 vss vss sg13_hv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpp0b p0b y0 vdd vdd sg13_hv_pmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

cw_clkn clkn vss 3f
cw_clkd clkd vss 3f
cw_c0 c0 vss 3f
cw_c5 c5 vss 3f
cw_c6 c6 vss 3f
cw_v1 v1 vss 3f
cw_w1 w1 vss 3f
cw_v2 v2 vss 3f
cw_w2 w2 vss 3f
cw_y0 y0 vss 3f
cw_q0 q0 vss 3f
cw_clk_cmp clk_cmp vss 10f
cw_p0 p0 vss 10f
cw_p0b p0b vss 10f
cw_p1 p1 vss 10f
cw_p1b p1b vss 10f
cw_p2 p2 vss 10f
cw_p2b p2b vss 10f
.ends phase_gen
