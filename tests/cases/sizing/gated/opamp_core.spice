* test case: a small SG13G2 core with cascode gate ports, its gate generator beside it
.subckt opamp_core inp inn out vdd vss nbias vbnc vbpc
xm1 d1 inn tail vss sg13_lv_nmos w=8u l=1u ng=2
xm2 d2 inp tail vss sg13_lv_nmos w=8u l=1u ng=2
xm3 d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xm4 d2 d1 vdd vdd sg13_lv_pmos w=4u l=0.5u
xmb nbias nbias vss vss sg13_lv_nmos w=2u l=1u
xm5 tail nbias vss vss sg13_lv_nmos w=4u l=1u
xm7 s7 nbias vss vss sg13_lv_nmos w=16u l=1u
xm6 s6 d2 vdd vdd sg13_lv_pmos w=20u l=0.3u
xm6c out vbpc s6 vdd sg13_lv_pmos w=20u l=0.3u
xm7c out vbnc s7 vss sg13_lv_nmos w=8u l=0.5u
xrz d2 z vss rppd w=1u l=5u
xcc z out cap_cmim w=30u l=30u
.ends
