* MIM array test cell: two capacitors in the ratio 1 : 4 of one 10 x 10 um unit, interleaved, in a ring of dummy
* units on vss

.subckt mim_ratio top_a bottom_a top_b bottom_b vss
xca top_a bottom_a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb1 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb2 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb3 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb4 top_b bottom_b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
