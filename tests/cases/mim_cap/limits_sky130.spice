* test case: MIM units at and just past the size limits of the SKY130 Magic device generator, sizes in um

.subckt wmin_past top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.99 l=10
.ends

.subckt wmin_at top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=10
.ends

.subckt wmax_past top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=30.01 l=10
.ends

.subckt wmax_at top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=10
.ends

.subckt lmin_past top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=1.99
.ends

.subckt lmin_at top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=2
.ends

.subckt lmax_past top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=30.01
.ends

.subckt lmax_at top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=30
.ends
