* Two-stage Miller op-amp core: NMOS pair, PMOS mirror load, PMOS second stage, NMOS tail and sink mirrored from nbias
* W is a finger's width and m the finger count; the tail and the sink are whole units of the nbias diode (10/2 um).

.subckt opamp_core inp inn out vdd vss nbias
* input pair and mirror load
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 mult=2
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 mult=2
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=6 mult=6
xm4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=6 mult=6

* bias mirror: diode 1, tail 6, sink 29 units
xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=1 mult=1
xm5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=6 mult=6
xm7 out nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=29 mult=29

* second stage and compensation
xm6 out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 m=30 mult=30
xrz d2 z vss sky130_fd_pr__res_high_po w=1.41 l=8.5
* Cc as four MIM units, c0 on z: 1816.8 fF at tt by 2 fF/um2 on (W + 0.15)(L + 0.15), 0.066 % under one 30 x 30 um
xcc1 z out sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92
xcc2 z out sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92
xcc3 z out sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92
xcc4 z out sky130_fd_pr__cap_mim_m3_1 w=14.92 l=14.92
.ends
