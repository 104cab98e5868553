.subckt level_down in out vddl vss

* 0.5 um because the gate sees the full VDD; 4 um since it is driven with only vddl of gate drive
xp1 out in vddl vddl sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.6 um because the gate sees the full VDD; 1 um is enough with VDD of gate drive
xn1 out in vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

cw_out out vss 5f
.ends level_down
