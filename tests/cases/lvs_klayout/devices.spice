* test case: kit transistors, one of our own subcircuits, a poly resistor and a MIM cap of four units, in mixed case
.subckt devices d1 d2 g vdd vss
xn1 d1 g vss vss sg13_lv_nmos w=80u l=2u ng=10
XP1 d2 g vdd vdd SG13_LV_PMOS W = 20u L = 0.3u ng=2
xh1 d1 g vss vss sg13_hv_nmos w=1u l=0.45u
xh2 d2 g vdd vdd sg13_hv_pmos w=1u l=0.4u
xgates vdd vss g d1 cascode_gates
xrz d1 z vss rppd w=1u l=5.5u
xcc1 z d2 cap_cmim w=20.375u l=20.375u
xcc2 z d2 cap_cmim w=20.375u l=20.375u
xcc3 z d2 cap_cmim w=20.375u l=20.375u
xcc4 z d2 cap_cmim w=20.375u l=20.375u
.ends
