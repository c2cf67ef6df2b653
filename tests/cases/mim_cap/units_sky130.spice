* test case: one and four 10 x 10 um MIM units on SKY130, sizes in um
.subckt one top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

.subckt four top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
