* MIM array test cell: two capacitors in the ratio 1 : 4 of one 10 x 10 um unit, interleaved, in a ring of dummy
* units on vss

.subckt mim_ratio top_a bottom_a top_b bottom_b vss
xca top_a bottom_a cap_cmim w=10u l=10u
xcb1 top_b bottom_b cap_cmim w=10u l=10u
xcb2 top_b bottom_b cap_cmim w=10u l=10u
xcb3 top_b bottom_b cap_cmim w=10u l=10u
xcb4 top_b bottom_b cap_cmim w=10u l=10u
.ends
