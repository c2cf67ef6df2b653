* PMOS 1 : 2 : 4 mirror test cell: a diode-connected unit and outputs of two and four units of 4/2 um, as the bias
* block's PMOS units, sources and bulk on vdd

.subckt mirror_pmos in out2 out4 vdd
xa in in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=1
xb out2 in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2
xc out4 in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4
.ends
