* NMOS common-centroid pair test cell at the least finger width and length that pair_cc draws on SKY130

.subckt pair_cc_small da db ga gb s vss
xa da ga s vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.2 m=2
xb db gb s vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.2 m=2
.ends
