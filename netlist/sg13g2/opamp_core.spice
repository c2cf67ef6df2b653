* Two-stage Miller op-amp core on SG13G2: NMOS pair, PMOS mirror load, cascoded PMOS second stage and NMOS sink
* W is a device's total width and ng its finger count; the tail and the sink are whole 8/4 um units of the nbias
* diode. The load's |Vgs| sits about 18 mV under M6's at every corner, where the two drains balance and CMRR peaks.

.subckt opamp_core inp inn out vdd vss nbias vbnc vbpc
* input pair and mirror load
xm1 d1 inn tail vss sg13_lv_nmos w=80u l=2u ng=10
xm2 d2 inp tail vss sg13_lv_nmos w=80u l=2u ng=10
xm3 d1 d1 vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2
xm4 d2 d1 vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2

* bias mirror: diode 2, tail 10, sink 72 units
xmb nbias nbias vss vss sg13_lv_nmos w=16u l=4u ng=2
xm5 tail nbias vss vss sg13_lv_nmos w=80u l=4u ng=10
xm7 s7 nbias vss vss sg13_lv_nmos w=576u l=4u ng=72

* second stage and its cascodes
xm6 s6 d2 vdd vdd sg13_lv_pmos w=240u l=0.3u ng=30
xm6c out vbpc s6 vdd sg13_lv_pmos w=240u l=0.3u ng=30
xm7c out vbnc s7 vss sg13_lv_nmos w=80u l=0.5u ng=10

* compensation
xrz d2 z vss rppd w=1u l=5.5u
* Cc as four MIM units, plus on z: 2503.9 fF at tt by 1.5 fF/um2 and 0.04 fF/um of edge, 0.016 % over one 40.8 x 40.8 um
xcc1 z out cap_cmim w=20.375u l=20.375u
xcc2 z out cap_cmim w=20.375u l=20.375u
xcc3 z out cap_cmim w=20.375u l=20.375u
xcc4 z out cap_cmim w=20.375u l=20.375u
.ends
