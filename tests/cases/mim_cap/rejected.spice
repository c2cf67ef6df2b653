* test case: a cell that ngspice rejects, since its one instance names no subcircuit or model
.subckt rejected top bottom
xc1 top bottom no_such_capacitor w=10 l=10
.ends
