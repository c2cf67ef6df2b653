* NMOS common-centroid pair test cell at the least finger width and length that pair_cc draws on SG13G2

.subckt pair_cc_small da db ga gb s vss
xa da ga s vss sg13_lv_nmos w=2.3u l=0.13u ng=2
xb db gb s vss sg13_lv_nmos w=2.3u l=0.13u ng=2
.ends
