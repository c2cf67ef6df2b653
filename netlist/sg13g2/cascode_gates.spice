* Cascode gate generators of the SG13G2 core, each fed by a 5 uA current of the bias block at tt
* vbnc: current from vdd into an NMOS diode over rppd; vbpc: current drawn out of a PMOS diode from vdd.

.subckt cascode_gates vdd vss vbnc vbpc
xmn vbnc vbnc rn vss sg13_lv_nmos w=0.8u l=0.5u ng=1
xrn rn vss vss rppd w=1u l=170u
xmp vbpc vbpc vdd vdd sg13_lv_pmos w=0.4u l=0.6u ng=1
.ends
