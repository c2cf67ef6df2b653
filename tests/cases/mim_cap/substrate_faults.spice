* test case: extracted cells whose capacitors the plate-to-substrate reader must refuse
.subckt garbled_value top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 top untied_substrate 1.0x2e-15
Rsubstrate untied_substrate 0 1m
.ends garbled_value

.subckt no_value top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 top untied_substrate
Rsubstrate untied_substrate 0 1m
.ends no_value
