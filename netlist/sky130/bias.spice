* Bias block of the SKY130 op-amp: a PTAT loop and a Vgs/R loop summed into nbias, and the spare output
* Every mirror is made of repeated unit devices (pfet 4/2 um, nfet 10/2 um), so every ratio is a count of units.

.subckt bias vdd vss nbias ibias_out
* PTAT loop: MN2 is eight units of MN1 with its bulk on vss, so I R1 = Vt ln 8 in weak inversion
xmn1 vnp vnp vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
xmn2_1 vpp vnp rs vss sky130_fd_pr__nfet_01v8 w=10 l=2
xmn2_2 vpp vnp rs vss sky130_fd_pr__nfet_01v8 w=10 l=2
xmn2_3 vpp vnp rs vss sky130_fd_pr__nfet_01v8 w=10 l=2
xmn2_4 vpp vnp rs vss sky130_fd_pr__nfet_01v8 w=10 l=2
xmn2_5 vpp vnp rs vss sky130_fd_pr__nfet_01v8 w=10 l=2
xmn2_6 vpp vnp rs vss sky130_fd_pr__nfet_01v8 w=10 l=2
xmn2_7 vpp vnp rs vss sky130_fd_pr__nfet_01v8 w=10 l=2
xmn2_8 vpp vnp rs vss sky130_fd_pr__nfet_01v8 w=10 l=2
xr1 rs vss vss sky130_fd_pr__res_high_po w=0.35 l=26.5
xmp1 vpp vpp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xmp2 vnp vpp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2

* Vgs/R loop: MC1's Vgs across R2, held there by the follower MC2
xmc1 y x vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
xr2 x vss vss sky130_fd_pr__res_high_po w=0.35 l=265
xmc2 d y x vss sky130_fd_pr__nfet_01v8 w=10 l=2
xmpd d vpc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xmpy y vpc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2

* level shift: MPd's gate sits one nfet Vgs under its drain, which leaves MC2 room at ss_cold and 0.9 VDD,
* where a plain PMOS diode over MC2 and MC1 does not fit
xmls vdd d vpc vss sky130_fd_pr__nfet_01v8 w=10 l=2
xmsk vpc x vss vss sky130_fd_pr__nfet_01v8 w=10 l=2

* Without this capacitance on d the loop rang, and slowly relaxed at 0.9 VDD: the path through d and the level
* shift, which feeds y back in phase, must be slower than MC1's.
xcd_1 vss d vss vss sky130_fd_pr__nfet_01v8 w=10 l=10
xcd_2 vss d vss vss sky130_fd_pr__nfet_01v8 w=10 l=10

* outputs: two PTAT units and two Vgs/R units into nbias, and the spare output, one nbias unit
xop_1 nbias vpp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xop_2 nbias vpp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xoc_1 nbias vpc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xoc_2 nbias vpc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xspare ibias_out nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2

* PTAT start-up: the pull-up chain charges sp while vnp is low, and the injector then pulls vpp down. Once the
* loop runs, vnp both turns the detector on and weakens the pull-up, whose gate it drives.
xsup_1 sup_1 vnp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsup_2 sup_2 vnp sup_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsup_3 sup_3 vnp sup_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsup_4 sup_4 vnp sup_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsup_5 sup_5 vnp sup_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsup_6 sup_6 vnp sup_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsup_7 sup_7 vnp sup_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsup_8 sup_8 vnp sup_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsup_9 sup_9 vnp sup_8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsup_10 sp vnp sup_9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsdp sp vnp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xsip vpp sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1

* Vgs/R start-up, the same on x and vpc
xsuc_1 suc_1 x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsuc_2 suc_2 x suc_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsuc_3 suc_3 x suc_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsuc_4 suc_4 x suc_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsuc_5 suc_5 x suc_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsuc_6 suc_6 x suc_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsuc_7 suc_7 x suc_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsuc_8 suc_8 x suc_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsuc_9 suc_9 x suc_8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsuc_10 sc x suc_9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xsdc sc x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xsic vpc sc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
