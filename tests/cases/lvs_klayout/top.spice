* test case: a top netlist that includes its core from a folder below
.include parts/core.spice
.subckt top a b vss
xcore a b vss core
.ends
