* test case: the SKY130 core with Cc drawn as four equal MIM units in parallel
.subckt opamp_core inp inn out vdd vss nbias
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 mult=2
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 mult=2
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=6 mult=6
xm4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=6 mult=6
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=1 mult=1
xm5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=6 mult=6
xm7 out nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=29 mult=29
xm6 out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 m=30 mult=30
xrz d2 z vss sky130_fd_pr__res_high_po w=1.41 l=8.5
xcc1 z out sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92
xcc2 z out sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92
xcc3 z out sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92
xcc4 z out sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92
.ends
