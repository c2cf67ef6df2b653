* Bias block of the SG13G2 op-amp: a PTAT loop and a Vgs/R loop summed into nbias, the spare output and the
* generators of the core's two cascode gates, all fed from the same two loops.
* Every mirror is made of repeated unit devices (pmos 4/4 um, nmos 8/4 um as in the core's mirror), so every ratio
* is a count of units. At tt a PTAT unit carries 0.87 uA and a Vgs/R unit 0.73 uA; ten PTAT and five Vgs/R units
* give the core its 12.5 uA, and four and two give each cascode gate generator and the spare output's diode 5 uA.

.subckt bias vdd vss nbias ibias_out vbnc vbpc
* PTAT loop: xmn2 is 24 units of xmn1 with its bulk on vss, so I R1 = Vt ln 24 in deep weak inversion; the
* simulated Vgs difference is about 1.3 times that, since the pair runs nearer moderate inversion
xmn1 vnp vnp vss vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_1 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_2 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_3 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_4 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_5 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_6 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_7 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_8 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_9 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_10 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_11 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_12 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_13 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_14 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_15 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_16 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_17 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_18 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_19 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_20 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_21 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_22 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_23 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xmn2_24 vpp vnp rs vss sg13_lv_nmos w=14u l=4u ng=2
xr1 rs vss vss rppd w=1u l=245u
xmp1_1 vpp vpp vdd vdd sg13_lv_pmos w=4u l=4u
xmp1_2 vpp vpp vdd vdd sg13_lv_pmos w=4u l=4u
xmp2_1 vnp vpp vdd vdd sg13_lv_pmos w=4u l=4u
xmp2_2 vnp vpp vdd vdd sg13_lv_pmos w=4u l=4u

* Vgs/R loop: xmc1's Vgs across R2, held there by the follower xmc2. At 1.2 V a plain PMOS diode over the follower
* leaves it room at every corner and at 0.9 VDD, so this loop needs no level shift.
xmc1 y x vss vss sg13_lv_nmos w=3u l=4u
xr2 x vss vss rppd w=1u l=784u
xmc2 vpc y x vss sg13_lv_nmos w=6.5u l=4u
xmpd_1 vpc vpc vdd vdd sg13_lv_pmos w=4u l=4u
xmpd_2 vpc vpc vdd vdd sg13_lv_pmos w=4u l=4u
xmpy_1 y vpc vdd vdd sg13_lv_pmos w=4u l=4u
xmpy_2 y vpc vdd vdd sg13_lv_pmos w=4u l=4u

* output: ten PTAT units and five Vgs/R units into nbias
xop_1 nbias vpp vdd vdd sg13_lv_pmos w=4u l=4u
xop_2 nbias vpp vdd vdd sg13_lv_pmos w=4u l=4u
xop_3 nbias vpp vdd vdd sg13_lv_pmos w=4u l=4u
xop_4 nbias vpp vdd vdd sg13_lv_pmos w=4u l=4u
xop_5 nbias vpp vdd vdd sg13_lv_pmos w=4u l=4u
xop_6 nbias vpp vdd vdd sg13_lv_pmos w=4u l=4u
xop_7 nbias vpp vdd vdd sg13_lv_pmos w=4u l=4u
xop_8 nbias vpp vdd vdd sg13_lv_pmos w=4u l=4u
xop_9 nbias vpp vdd vdd sg13_lv_pmos w=4u l=4u
xop_10 nbias vpp vdd vdd sg13_lv_pmos w=4u l=4u
xoc_1 nbias vpc vdd vdd sg13_lv_pmos w=4u l=4u
xoc_2 nbias vpc vdd vdd sg13_lv_pmos w=4u l=4u
xoc_3 nbias vpc vdd vdd sg13_lv_pmos w=4u l=4u
xoc_4 nbias vpc vdd vdd sg13_lv_pmos w=4u l=4u
xoc_5 nbias vpc vdd vdd sg13_lv_pmos w=4u l=4u

* spare output: four PTAT and two Vgs/R units into the diode xmsd, mirrored twice into ibias_out through a cascode
* on vbnc, so that the 10 uA hardly moves with the pin's voltage
xsp_1 nsp vpp vdd vdd sg13_lv_pmos w=4u l=4u
xsp_2 nsp vpp vdd vdd sg13_lv_pmos w=4u l=4u
xsp_3 nsp vpp vdd vdd sg13_lv_pmos w=4u l=4u
xsp_4 nsp vpp vdd vdd sg13_lv_pmos w=4u l=4u
xsc_1 nsp vpc vdd vdd sg13_lv_pmos w=4u l=4u
xsc_2 nsp vpc vdd vdd sg13_lv_pmos w=4u l=4u
xmsd nsp nsp vss vss sg13_lv_nmos w=8u l=4u
xspare_1 sps nsp vss vss sg13_lv_nmos w=8u l=4u
xspare_2 sps nsp vss vss sg13_lv_nmos w=8u l=4u
xspc ibias_out vbnc sps vss sg13_lv_nmos w=8u l=0.5u

* cascode gate generators, the devices of cascode_gates.spice beside the core: four PTAT and two Vgs/R units into
* an NMOS diode over rppd for vbnc, and one nmos unit on the spare's diode drawing 5 uA from a PMOS diode for vbpc
xgp_1 vbnc vpp vdd vdd sg13_lv_pmos w=4u l=4u
xgp_2 vbnc vpp vdd vdd sg13_lv_pmos w=4u l=4u
xgp_3 vbnc vpp vdd vdd sg13_lv_pmos w=4u l=4u
xgp_4 vbnc vpp vdd vdd sg13_lv_pmos w=4u l=4u
xgc_1 vbnc vpc vdd vdd sg13_lv_pmos w=4u l=4u
xgc_2 vbnc vpc vdd vdd sg13_lv_pmos w=4u l=4u
xgn vbnc vbnc rn vss sg13_lv_nmos w=0.8u l=0.5u ng=1
xgr rn vss vss rppd w=1u l=170u
xgpd vbpc vbpc vdd vdd sg13_lv_pmos w=0.4u l=0.6u ng=1
xmsk vbpc nsp vss vss sg13_lv_nmos w=8u l=4u

* PTAT start-up: the pull-up chain charges sp while vnp is low, and the injector then pulls vpp down. Once the
* loop runs, vnp turns the detector on and weakens the pull-up, whose gates it drives. Eight devices in series
* keep its current under 2 % of the branch's at every corner and supply.
xsup_1 sup_1 vnp vdd vdd sg13_lv_pmos w=0.15u l=100u
xsup_2 sup_2 vnp sup_1 vdd sg13_lv_pmos w=0.15u l=100u
xsup_3 sup_3 vnp sup_2 vdd sg13_lv_pmos w=0.15u l=100u
xsup_4 sup_4 vnp sup_3 vdd sg13_lv_pmos w=0.15u l=100u
xsup_5 sup_5 vnp sup_4 vdd sg13_lv_pmos w=0.15u l=100u
xsup_6 sup_6 vnp sup_5 vdd sg13_lv_pmos w=0.15u l=100u
xsup_7 sup_7 vnp sup_6 vdd sg13_lv_pmos w=0.15u l=100u
xsup_8 sp vnp sup_7 vdd sg13_lv_pmos w=0.15u l=100u
xsdp sp vnp vss vss sg13_lv_nmos w=4u l=4u
xsip vpp sp vss vss sg13_lv_nmos w=1u l=4u

* Vgs/R start-up, the same on x and vpc
xsuc_1 suc_1 x vdd vdd sg13_lv_pmos w=0.15u l=100u
xsuc_2 suc_2 x suc_1 vdd sg13_lv_pmos w=0.15u l=100u
xsuc_3 suc_3 x suc_2 vdd sg13_lv_pmos w=0.15u l=100u
xsuc_4 suc_4 x suc_3 vdd sg13_lv_pmos w=0.15u l=100u
xsuc_5 suc_5 x suc_4 vdd sg13_lv_pmos w=0.15u l=100u
xsuc_6 suc_6 x suc_5 vdd sg13_lv_pmos w=0.15u l=100u
xsuc_7 suc_7 x suc_6 vdd sg13_lv_pmos w=0.15u l=100u
xsuc_8 sc x suc_7 vdd sg13_lv_pmos w=0.15u l=100u
xsdc sc x vss vss sg13_lv_nmos w=4u l=4u
xsic vpc sc vss vss sg13_lv_nmos w=1u l=4u
.ends
