* SG13G2 core of sizing attempt 8 (chosen); W is the total width, ng the finger count
.subckt opamp_core inp inn out vdd vss nbias vbnc vbpc
xm1 d1 inn tail vss sg13_lv_nmos w=80u l=2u ng=10
xm2 d2 inp tail vss sg13_lv_nmos w=80u l=2u ng=10
xm3 d1 d1 vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2
xm4 d2 d1 vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2
xmb nbias nbias vss vss sg13_lv_nmos w=16u l=4u ng=2
xm5 tail nbias vss vss sg13_lv_nmos w=80u l=4u ng=10
xm7 s7 nbias vss vss sg13_lv_nmos w=576u l=4u ng=72
xm6 s6 d2 vdd vdd sg13_lv_pmos w=240u l=0.3u ng=30
xm6c out vbpc s6 vdd sg13_lv_pmos w=240u l=0.3u ng=30
xm7c out vbnc s7 vss sg13_lv_nmos w=80u l=0.5u ng=10
xrz d2 z vss rppd w=1u l=5.5u
xcc z out cap_cmim w=40.8u l=40.8u
.ends
