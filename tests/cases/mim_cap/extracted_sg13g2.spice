* test case: a 10 x 10 um SG13G2 MIM unit in the form of the flat netlist that signoff extract writes, with the
* wiring capacitance between the plates, to a port and to a substrate net that ties to ground through 1 mOhm
.subckt probe top bot vss
X0 top bot cap_cmim l=10u w=10u
Cw0 bot top 6.9268e-16
Cw1 bot untied_substrate 2.12835e-15
Cw2 top untied_substrate 1.37378e-15
Cw3 top vss 2.5e-15
Cw4 vss bot 0.5f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends probe
