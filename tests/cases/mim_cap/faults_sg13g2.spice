* test case: SG13G2 cells that the MIM checker must refuse, one fault a cell, sizes in metres
.subckt unequal top bottom
xc1 top bottom cap_cmim w=10u l=10u
xc2 top bottom cap_cmim w=12u l=10u
xc3 top bottom cap_cmim w=10u l=10u
.ends

.subckt multiplied top bottom
xc1 top bottom cap_cmim w=10u l=10u m=2
.ends

.subckt in_um top bottom
xc1 top bottom cap_cmim w=10 l=10
.ends
