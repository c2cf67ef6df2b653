* test case: instances with one node too few or too many, on a kit that gives W the device's total width and ng the fingers
* as many nodes as ports
.subckt right d g s b r c
xn d g s b sg13_lv_nmos w=2u l=0.13u ng=2
xp d g s b sg13_lv_pmos w=2u l=0.13u ng=2
xr r c b rppd w=1u l=10u
xc r c cap_cmim w=10u l=10u
xu d g s b unit
.ends
.subckt unit d g s b
xm d g s b sg13_lv_nmos w=2u l=0.13u ng=2
.ends
* one node too few or too many
.subckt mos_few d g s b
xm d g s sg13_lv_nmos w=2u l=0.13u ng=2
.ends
.subckt mos_many d g s b
xm d g s b b sg13_lv_nmos w=2u l=0.13u ng=2
.ends
.subckt res_few r c b
xr r c rppd w=1u l=10u
.ends
.subckt res_many r c b
xr r c b b rppd w=1u l=10u
.ends
.subckt cap_few r c
xc r cap_cmim w=10u l=10u
.ends
.subckt cap_many r c
xc r c c cap_cmim w=10u l=10u
.ends
.subckt unit_few d g s b
xu d g s unit
.ends
.subckt unit_many d g s b
xu d g s b b unit
.ends
* one level down
.subckt above d g s b
xbelow d g s b mos_few
.ends
.subckt above_nokit d g s b
xbelow d g s b below_nokit
.ends
.subckt below_nokit d g s b
xm d g s b nokit__nfet w=2u l=0.13u ng=2
.ends
