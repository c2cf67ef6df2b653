* test case: a width that is not a number
.subckt pair da db ga gb s vss
xa da ga s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
xb db gb s vss sky130_fd_pr__nfet_01v8 w=2x l=0.5 m=4
.ends
