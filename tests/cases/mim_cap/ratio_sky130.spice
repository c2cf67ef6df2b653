* test case: a 1-unit and a 4-unit capacitor on SKY130, given in both orders, units interleaved in the second
.subckt small_first a b c vss
xa1 a c sky130_fd_pr__cap_mim_m3_1 w=8 l=6
xb1 b c sky130_fd_pr__cap_mim_m3_1 w=8 l=6
xb2 b c sky130_fd_pr__cap_mim_m3_1 w=8 l=6
xb3 b c sky130_fd_pr__cap_mim_m3_1 w=8 l=6
xb4 b c sky130_fd_pr__cap_mim_m3_1 w=8 l=6
.ends

.subckt large_first a b c vss
xb1 b c sky130_fd_pr__cap_mim_m3_1 w=8 l=6
xb2 b c sky130_fd_pr__cap_mim_m3_1 w=8 l=6
xa1 a c sky130_fd_pr__cap_mim_m3_1 w=8 l=6
xb3 b c sky130_fd_pr__cap_mim_m3_1 w=8 l=6
xb4 b c sky130_fd_pr__cap_mim_m3_1 w=8 l=6
.ends
