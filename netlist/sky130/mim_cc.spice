* MIM array test cell: the core's Cc as its four units, top plate on z and bottom plate on out, in a ring of
* dummy units on vss

.subckt mim_cc z out vss
xcc1 z out sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92
xcc2 z out sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92
xcc3 z out sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92
xcc4 z out sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92
.ends
