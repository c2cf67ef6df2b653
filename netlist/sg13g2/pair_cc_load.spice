* PMOS load pair test cell: the op-amp core's mirror load, sources and bulk on vdd, 2 fingers a device

.subckt pair_cc_load d1 d2 vdd
xa d1 d1 vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2
xb d2 d1 vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2
.ends
