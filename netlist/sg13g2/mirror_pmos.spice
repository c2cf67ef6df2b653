* PMOS 1 : 2 : 4 mirror test cell: a diode-connected unit and outputs of two and four units of 8/4 um, as the bias
* block's PMOS mirrors, sources and bulk on vdd

.subckt mirror_pmos in out2 out4 vdd
xa in in vdd vdd sg13_lv_pmos w=8u l=4u ng=1
xb out2 in vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xc out4 in vdd vdd sg13_lv_pmos w=32u l=4u ng=4
.ends
