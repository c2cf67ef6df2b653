* NMOS common-centroid pair test cell: 4 fingers a device, W = 2 um a finger, L = 0.5 um

.subckt pair_cc_n da db ga gb s vss
xa da ga s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
xb db gb s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
.ends
