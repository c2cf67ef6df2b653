* NMOS 1 : 8 mirror test cell: a diode-connected unit and eight output units of 4/1 um, sources and bulk on vss

.subckt mirror_ratio8 in out vss
xa in in vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
xb out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
.ends
