.subckt level_up in out outb vddl vdd vss

* complement on the core supply
* sees vddl only, so 0.45 um; wide for a prompt rise at 1.08 v and ss_cold
xmp0 inb in vddl vddl sg13_hv_pmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* sees vddl only, so 0.45 um
xmn0 inb in vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* cross-coupled stage
* 0.6 um for the 3.6 v drain; wide to overpower the latch pmos at vgs = 1.08 v, ss_cold
xmn1 na in vss vss sg13_hv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn2 nb inb vss vss sg13_hv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* narrow and long so the pull-downs win by about 2:1 at ss_cold
xmp1 na nb vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp2 nb na vdd vdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* outputs
* each output is taken two stages from the opposite node, so the latch pmos rise on one edge
* stands against the vddl inverter on the other
xmn3 nbx nb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp3 nbx nb vdd vdd sg13_hv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn4 nax na vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp4 nax na vdd vdd sg13_hv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn5 out nbx vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp5 out nbx vdd vdd sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmn6 outb nax vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp6 outb nax vdd vdd sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

cw_inb inb vss 2f
cw_na na vss 3f
cw_nb nb vss 3f
cw_out out vss 3f
cw_outb outb vss 3f
.ends level_up
