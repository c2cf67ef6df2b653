* test case: MIM units at and just past the size limits of the SG13G2 Magic device generator, sizes in metres

.subckt wmin_past top bottom
xc1 top bottom cap_cmim w=1.99u l=10u
.ends

.subckt wmin_at top bottom
xc1 top bottom cap_cmim w=2u l=10u
.ends

.subckt wmax_past top bottom
xc1 top bottom cap_cmim w=30.01u l=10u
.ends

.subckt wmax_at top bottom
xc1 top bottom cap_cmim w=30u l=10u
.ends

.subckt lmin_past top bottom
xc1 top bottom cap_cmim w=10u l=1.99u
.ends

.subckt lmin_at top bottom
xc1 top bottom cap_cmim w=10u l=2u
.ends

.subckt lmax_past top bottom
xc1 top bottom cap_cmim w=10u l=30.01u
.ends

.subckt lmax_at top bottom
xc1 top bottom cap_cmim w=10u l=30u
.ends
