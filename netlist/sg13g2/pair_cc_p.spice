* PMOS common-centroid pair test cell at the op-amp core's load size: W = 20 um, L = 0.3 um, 2 fingers a device

.subckt pair_cc_p da db ga gb s vdd
xa da ga s vdd sg13_lv_pmos w=20u l=0.3u ng=2
xb db gb s vdd sg13_lv_pmos w=20u l=0.3u ng=2
.ends
