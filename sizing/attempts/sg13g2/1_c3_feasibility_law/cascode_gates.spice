* Cascode gate generators of sizing attempt 1
.subckt cascode_gates vdd vss vbnc vbpc
xmn vbnc vbnc rn vss sg13_lv_nmos w=2u l=0.5u ng=1
xrn rn vss vss rppd w=1u l=68u
xmp vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=0.6u ng=1
.ends
