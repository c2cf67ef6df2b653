* test case: a 10 x 10 um SKY130 MIM unit in the form of the flat netlist that signoff extract writes, with the
* wiring capacitance between the plates, to a port and to a substrate net that ties to ground through 1 mOhm
.subckt probe top bot vss
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 bot top 9.48727e-15
Cw1 bot untied_substrate 3.77188e-15
Cw2 top untied_substrate 1.01277e-15
Cw3 top vss 2.5e-15
Cw4 vss bot 0.5f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends probe
