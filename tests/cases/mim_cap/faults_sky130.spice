* test case: SKY130 cells that the MIM checker must refuse, one fault a cell, sizes in um
.subckt unequal top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=12
.ends

.subckt multiplied top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
.ends

.subckt no_length top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10
.ends

.subckt garbled_width top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=1o l=10
.ends

.subckt three_nodes top bottom vss
xc1 top bottom vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

.subckt other_parameter top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 val=200
.ends

.subckt no_mim top bottom
c1 top bottom 200f
.ends

.subckt nested top bottom
xu1 top bottom unequal
.ends
