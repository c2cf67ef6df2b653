* test case: one and four 10 x 10 um MIM units on SG13G2, sizes in metres
.subckt one top bottom
xc1 top bottom cap_cmim w=10u l=10u
.ends

.subckt four top bottom
xc1 top bottom cap_cmim w=10u l=10u
xc2 top bottom cap_cmim w=10u l=10u
xc3 top bottom cap_cmim w=10u l=10u
xc4 top bottom cap_cmim w=10u l=10u
.ends
