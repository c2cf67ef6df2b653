* test case: an include of a file that is not there
.include no_such_file.spice
.subckt missing a vss
xm1 a a vss vss sg13_lv_nmos w=1u l=1u
.ends
