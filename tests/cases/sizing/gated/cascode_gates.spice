* test case: the gate generator of the small gated core
.subckt cascode_gates vdd vss vbnc vbpc
xmn vbnc vbnc rn vss sg13_lv_nmos w=0.8u l=0.5u
xrn rn vss vss rppd w=1u l=100u
xmp vbpc vbpc vdd vdd sg13_lv_pmos w=0.4u l=0.6u
.ends
