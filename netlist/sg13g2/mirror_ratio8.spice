* NMOS 1 : 8 mirror test cell: a diode-connected unit and eight output units of 2/1 um, sources and bulk on vss

.subckt mirror_ratio8 in out vss
xa in in vss vss sg13_lv_nmos w=2u l=1u ng=1
xb out in vss vss sg13_lv_nmos w=16u l=1u ng=8
.ends
