* test case: a continuation line with nothing before it to continue
+ xc1 t b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.subckt lone t b
xc1 t b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
