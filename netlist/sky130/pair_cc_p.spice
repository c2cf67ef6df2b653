* PMOS common-centroid pair test cell: 2 fingers a device, W = 4 um a finger, L = 1 um

.subckt pair_cc_p da db ga gb s vdd
xa da ga s vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2
xb db gb s vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2
.ends
