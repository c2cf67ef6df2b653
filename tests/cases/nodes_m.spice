* test case: instances with one node too few or too many, on a kit that gives W a finger and m the fingers
* as many nodes as ports
.subckt right d g s b r c
xn d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xp d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2
xr r c b sky130_fd_pr__res_high_po w=0.35 l=10
xc r c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu d g s b unit
.ends
.subckt unit d g s b
xm d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
.ends
* one node too few or too many
.subckt mos_few d g s b
xm d g s sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
.ends
.subckt mos_many d g s b
xm d g s b b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
.ends
.subckt res_few r c b
xr r c sky130_fd_pr__res_high_po w=0.35 l=10
.ends
.subckt res_many r c b
xr r c b b sky130_fd_pr__res_high_po w=0.35 l=10
.ends
.subckt cap_few r c
xc r sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt cap_many r c
xc r c c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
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
xm d g s b nokit__nfet w=1 l=0.15 m=2
.ends
