.subckt sr_latch sb rb q qb vdd vss

* q = nand(sb, qb)
* 0.5 um for the 3.6 V rating; 2 um is ample for the small load
xp1 q sb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as xp1
xp2 q qb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.6 um for the 3.6 V rating; 2 um in series to match the pull-up
xn1 q sb n1 vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as xn1
xn2 n1 qb vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* qb = nand(rb, q)
* same as xp1
xp3 qb rb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as xp1
xp4 qb q vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as xn1
xn3 qb rb n2 vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same as xn1
xn4 n2 q vss vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

cw_q q vss 3f
cw_qb qb vss 3f
.ends sr_latch
