* test case: a core in its own folder that includes a file beside it
.include "leaf.spice"
.subckt core a b vss
xm1 a b vss vss sg13_lv_nmos w=2u l=0.5u
xleaf b vss leaf
.ends
