* The op-amp core's bias mirror as a test cell: the nbias diode, the tail M5 and the sink M7, 1 : 6 : 29 units of
* 10/2 um, as in netlist/sky130/opamp_core.spice

.subckt mirror_bias nbias tail out vss
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=1
xm5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=6
xm7 out nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=29
.ends
