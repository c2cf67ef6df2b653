* test case: the leaf of the include chain
.subckt leaf a vss
xm2 a a vss vss sg13_lv_nmos w=1u l=1u
.ends
