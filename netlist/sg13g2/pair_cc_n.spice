* NMOS common-centroid pair test cell at the op-amp core's input pair size: W = 80 um, L = 2 um, 10 fingers a device

.subckt pair_cc_n da db ga gb s vss
xa da ga s vss sg13_lv_nmos w=80u l=2u ng=10
xb db gb s vss sg13_lv_nmos w=80u l=2u ng=10
.ends
