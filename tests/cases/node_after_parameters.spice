* test case: a net written after the parameters
.subckt pair da db ga gb s vss
* sizes as in pair_cc_n
xa da ga s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 vss
.ends
