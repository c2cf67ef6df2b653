* test case: a 1-unit and a 4-unit capacitor on SG13G2, given in both orders, units interleaved in the second
.subckt small_first a b c vss
xa1 a c cap_cmim w=8u l=6u
xb1 b c cap_cmim w=8u l=6u
xb2 b c cap_cmim w=8u l=6u
xb3 b c cap_cmim w=8u l=6u
xb4 b c cap_cmim w=8u l=6u
.ends

.subckt large_first a b c vss
xb1 b c cap_cmim w=8u l=6u
xb2 b c cap_cmim w=8u l=6u
xa1 a c cap_cmim w=8u l=6u
xb3 b c cap_cmim w=8u l=6u
xb4 b c cap_cmim w=8u l=6u
.ends
