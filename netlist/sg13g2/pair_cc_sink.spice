* NMOS common-centroid pair test cell with its sources on the bulk rail: the core's 8/4 um mirror unit, 2 fingers a device

.subckt pair_cc_sink da db ga gb vss
xa da ga vss vss sg13_lv_nmos w=16u l=4u ng=2
xb db gb vss vss sg13_lv_nmos w=16u l=4u ng=2
.ends
