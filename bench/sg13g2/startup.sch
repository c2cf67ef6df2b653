v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 270 30 270 70 {lab=ptat_drain}
N 470 30 470 70 {lab=ctat_drain}
N -30 -70 -30 -30 {lab=nbias_copy}
N 670 -70 670 -30 {lab=vbnc_drain}
N 670 30 670 70 {lab=vbnc_source}
N 870 30 870 70 {lab=vbpc_drain}
C {devices/vsource.sym} -600 0 0 0 {name=vdd value="pwl(0 0 \{ramp\} \{level*vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -600 -30 0 0 {name=p1 lab=vdd}
C {devices/gnd.sym} -600 30 0 0 {name=l1 lab=0}
C {bias_sg13g2.sym} -400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -480 -30 0 0 {name=p2 lab=vdd}
C {devices/gnd.sym} -480 30 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} -320 -30 0 1 {name=p3 lab=nbias}
C {devices/lab_pin.sym} -320 -10 0 1 {name=p4 lab=ibias_out}
C {devices/lab_pin.sym} -320 10 0 1 {name=p22 lab=vbnc}
C {devices/lab_pin.sym} -320 30 0 1 {name=p23 lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=Mload
l=4u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -30 0 1 {name=p5 lab=nbias}
C {devices/lab_pin.sym} -220 0 0 0 {name=p6 lab=nbias}
C {devices/gnd.sym} -180 30 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} -180 0 0 1 {name=p7 lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 0 0 0 {name=Mcopy
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -70 0 0 0 {name=p8 lab=nbias}
C {devices/gnd.sym} -30 30 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} -30 0 0 1 {name=p9 lab=0}
C {devices/ammeter.sym} -30 -100 0 0 {name=vnbias savecurrent=false}
C {devices/lab_pin.sym} -30 -130 0 0 {name=p10 lab=vdd}
C {devices/lab_pin.sym} -30 -30 0 1 {name=p21 lab=nbias_copy}
C {devices/ammeter.sym} 100 0 0 0 {name=vspare savecurrent=false}
C {devices/lab_pin.sym} 100 -30 0 0 {name=p11 lab=vdd}
C {devices/lab_pin.sym} 100 30 0 0 {name=p12 lab=ibias_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=Mptat
l=\{punit_l\}
w=\{punit_w\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -30 0 1 {name=p13 lab=vdd}
C {devices/lab_pin.sym} 270 0 0 1 {name=p14 lab=vdd}
C {devices/lab_pin.sym} 230 0 0 0 {name=p15 lab=xdut.vpp}
C {inner_net.sym} 230 0 0 0 {name=n1}
C {devices/lab_pin.sym} 270 30 0 1 {name=p19 lab=ptat_drain}
C {devices/ammeter.sym} 270 100 0 0 {name=vptat savecurrent=false}
C {devices/gnd.sym} 270 130 0 0 {name=l5 lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=Mctat
l=\{punit_l\}
w=\{punit_w\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -30 0 1 {name=p16 lab=vdd}
C {devices/lab_pin.sym} 470 0 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} 430 0 0 0 {name=p18 lab=xdut.vpc}
C {inner_net.sym} 430 0 0 0 {name=n2}
C {devices/lab_pin.sym} 470 30 0 1 {name=p20 lab=ctat_drain}
C {devices/ammeter.sym} 470 100 0 0 {name=vctat savecurrent=false}
C {devices/gnd.sym} 470 130 0 0 {name=l6 lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 0 0 0 {name=Mvbnc
l=0.5u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 630 0 0 0 {name=p24 lab=vbnc}
C {devices/lab_pin.sym} 670 0 0 1 {name=p25 lab=0}
C {devices/lab_pin.sym} 670 -30 0 1 {name=p26 lab=vbnc_drain}
C {devices/ammeter.sym} 670 -100 0 0 {name=vvbnc savecurrent=false}
C {devices/lab_pin.sym} 670 -130 0 0 {name=p27 lab=vdd}
C {devices/lab_pin.sym} 670 30 0 1 {name=p28 lab=vbnc_source}
C {sg13g2_pr/rppd.sym} 670 100 0 0 {name=Rvbnc
w=1u
l=170u
model=rppd
body=0
spiceprefix=X
b=0
m=1
}
C {devices/gnd.sym} 670 130 0 0 {name=l7 lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 0 0 0 {name=Mvbpc
l=0.6u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 870 -30 0 1 {name=p29 lab=vdd}
C {devices/lab_pin.sym} 870 0 0 1 {name=p30 lab=vdd}
C {devices/lab_pin.sym} 830 0 0 0 {name=p31 lab=vbpc}
C {devices/lab_pin.sym} 870 30 0 1 {name=p32 lab=vbpc_drain}
C {devices/ammeter.sym} 870 100 0 0 {name=vvbpc savecurrent=false}
C {devices/gnd.sym} 870 130 0 0 {name=l8 lab=0}
C {devices/code_shown.sym} -600 200 0 0 {name=parameters only_toplevel=true value="
* supply ramp of the first run, its time and its end as a share of vdd
.param ramp = 1u
.param level = 1

* A dead loop's reading depends on the time step, so every run takes this one largest step.
.param step = 20n

* Gear integration: with the trapezoidal rule and every node starting at 0 V, an ammeter's current carried an
* error of up to a quarter that decayed over milliseconds while every node voltage stood still. Gear is set by
* this card because reset drops an option given in the control section.
.option method=gear

* loop probe PMOS
.param punit_w = 4u
.param punit_l = 4u

* floors of the readings, half of each reading at tt and 1.2 V
.param nbias_floor = 3.80u
.param spare_floor = 5.10u
.param ptat_floor = 0.442u
.param ctat_floor = 0.372u
.param vbnc_floor = 2.62u
.param vbpc_floor = 2.66u

* The control section sees parameters only through .csparam.
.csparam step = \{step\} nbias_floor = \{nbias_floor\} spare_floor = \{spare_floor\} ptat_floor = \{ptat_floor\} ctat_floor = \{ctat_floor\} vbnc_floor = \{vbnc_floor\} vbpc_floor = \{vbpc_floor\}
"}
C {devices/code_shown.sym} 1000 200 0 0 {name=control only_toplevel=true value="
.control
* 1 us ramp
tran $&step 21u 0 $&step uic
meas tran nbias_fast find i(vnbias) at=21u
meas tran spare_fast find i(vspare) at=21u
meas tran ptat_fast find i(vptat) at=21u
meas tran ctat_fast find i(vctat) at=21u
meas tran vbnc_fast find i(vvbnc) at=21u
meas tran vbpc_fast find i(vvbpc) at=21u
let nbias_fast_ua = nbias_fast*1e6
let spare_fast_ua = spare_fast*1e6
let ptat_fast_ua = ptat_fast*1e6
let ctat_fast_ua = ctat_fast*1e6
let vbnc_fast_ua = vbnc_fast*1e6
let vbpc_fast_ua = vbpc_fast*1e6
print nbias_fast_ua spare_fast_ua ptat_fast_ua ctat_fast_ua vbnc_fast_ua vbpc_fast_ua
let fast_ok = nbias_fast ge nbias_floor and spare_fast ge spare_floor and ptat_fast ge ptat_floor and ctat_fast ge ctat_floor and vbnc_fast ge vbnc_floor and vbpc_fast ge vbpc_floor
set fast_ok = $&fast_ok

* 1 ms ramp
alterparam ramp = 1m
reset
tran $&step 1.02m 0 $&step uic
meas tran nbias_slow find i(vnbias) at=1.02m
meas tran spare_slow find i(vspare) at=1.02m
meas tran ptat_slow find i(vptat) at=1.02m
meas tran ctat_slow find i(vctat) at=1.02m
meas tran vbnc_slow find i(vvbnc) at=1.02m
meas tran vbpc_slow find i(vvbpc) at=1.02m
let nbias_slow_ua = nbias_slow*1e6
let spare_slow_ua = spare_slow*1e6
let ptat_slow_ua = ptat_slow*1e6
let ctat_slow_ua = ctat_slow*1e6
let vbnc_slow_ua = vbnc_slow*1e6
let vbpc_slow_ua = vbpc_slow*1e6
print nbias_slow_ua spare_slow_ua ptat_slow_ua ctat_slow_ua vbnc_slow_ua vbpc_slow_ua
let slow_ok = nbias_slow ge nbias_floor and spare_slow ge spare_floor and ptat_slow ge ptat_floor and ctat_slow ge ctat_floor and vbnc_slow ge vbnc_floor and vbpc_slow ge vbpc_floor
set slow_ok = $&slow_ok

* 1 us ramp to 0.9 VDD
alterparam ramp = 1u
alterparam level = 0.9
reset
tran $&step 21u 0 $&step uic
meas tran nbias_fast_low find i(vnbias) at=21u
meas tran spare_fast_low find i(vspare) at=21u
meas tran ptat_fast_low find i(vptat) at=21u
meas tran ctat_fast_low find i(vctat) at=21u
meas tran vbnc_fast_low find i(vvbnc) at=21u
meas tran vbpc_fast_low find i(vvbpc) at=21u
let nbias_fast_low_ua = nbias_fast_low*1e6
let spare_fast_low_ua = spare_fast_low*1e6
let ptat_fast_low_ua = ptat_fast_low*1e6
let ctat_fast_low_ua = ctat_fast_low*1e6
let vbnc_fast_low_ua = vbnc_fast_low*1e6
let vbpc_fast_low_ua = vbpc_fast_low*1e6
print nbias_fast_low_ua spare_fast_low_ua ptat_fast_low_ua ctat_fast_low_ua vbnc_fast_low_ua vbpc_fast_low_ua
let fast_low_ok = nbias_fast_low ge nbias_floor and spare_fast_low ge spare_floor and ptat_fast_low ge ptat_floor and ctat_fast_low ge ctat_floor and vbnc_fast_low ge vbnc_floor and vbpc_fast_low ge vbpc_floor
set fast_low_ok = $&fast_low_ok

* 1 ms ramp to 0.9 VDD
alterparam ramp = 1m
reset
tran $&step 1.02m 0 $&step uic
meas tran nbias_slow_low find i(vnbias) at=1.02m
meas tran spare_slow_low find i(vspare) at=1.02m
meas tran ptat_slow_low find i(vptat) at=1.02m
meas tran ctat_slow_low find i(vctat) at=1.02m
meas tran vbnc_slow_low find i(vvbnc) at=1.02m
meas tran vbpc_slow_low find i(vvbpc) at=1.02m
let nbias_slow_low_ua = nbias_slow_low*1e6
let spare_slow_low_ua = spare_slow_low*1e6
let ptat_slow_low_ua = ptat_slow_low*1e6
let ctat_slow_low_ua = ctat_slow_low*1e6
let vbnc_slow_low_ua = vbnc_slow_low*1e6
let vbpc_slow_low_ua = vbpc_slow_low*1e6
print nbias_slow_low_ua spare_slow_low_ua ptat_slow_low_ua ctat_slow_low_ua vbnc_slow_low_ua vbpc_slow_low_ua
let slow_low_ok = nbias_slow_low ge nbias_floor and spare_slow_low ge spare_floor and ptat_slow_low ge ptat_floor and ctat_slow_low ge ctat_floor and vbnc_slow_low ge vbnc_floor and vbpc_slow_low ge vbpc_floor
let started = $fast_ok and $slow_ok and $fast_low_ok and slow_low_ok
print started
.endc
"}
