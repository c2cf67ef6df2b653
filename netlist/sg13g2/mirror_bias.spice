* The op-amp core's bias mirror as a test cell: the nbias diode, the tail M5 and the sink M7, 2 : 10 : 72 units of
* 8/4 um, as in netlist/sg13g2/opamp_core.spice

.subckt mirror_bias nbias tail s7 vss
xmb nbias nbias vss vss sg13_lv_nmos w=16u l=4u ng=2
xm5 tail nbias vss vss sg13_lv_nmos w=80u l=4u ng=10
xm7 s7 nbias vss vss sg13_lv_nmos w=576u l=4u ng=72
.ends
