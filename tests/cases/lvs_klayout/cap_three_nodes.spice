* test case: a MIM capacitor with a third node
.subckt cap t b vss
xc t b vss cap_cmim w=10u l=10u
.ends
