v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 270 30 270 70 {lab=ptat_drain}
N 470 30 470 70 {lab=ctat_drain}
N -30 -70 -30 -30 {lab=nbias_copy}
C {devices/vsource.sym} -600 0 0 0 {name=vdd value="pwl(0 0 \{ramp\} \{level*vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -600 -30 0 0 {name=p1 lab=vdd}
C {devices/gnd.sym} -600 30 0 0 {name=l1 lab=0}
C {bias.sym} -400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -480 -30 0 0 {name=p2 lab=vdd}
C {devices/gnd.sym} -480 30 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} -320 -30 0 1 {name=p3 lab=nbias}
C {devices/lab_pin.sym} -320 30 0 1 {name=p4 lab=ibias_out}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=Mload
W=10
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -30 0 1 {name=p5 lab=nbias}
C {devices/lab_pin.sym} -220 0 0 0 {name=p6 lab=nbias}
C {devices/gnd.sym} -180 30 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} -180 0 0 1 {name=p7 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} -50 0 0 0 {name=Mcopy
W=10
L=2
nf=1
mult=1
model=nfet_01v8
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
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=Mptat
W=\{punit_w\}
L=\{punit_l\}
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -30 0 1 {name=p13 lab=vdd}
C {devices/lab_pin.sym} 270 0 0 1 {name=p14 lab=vdd}
C {devices/lab_pin.sym} 230 0 0 0 {name=p15 lab=xdut.vpp}
C {inner_net.sym} 230 0 0 0 {name=n1}
C {devices/lab_pin.sym} 270 30 0 1 {name=p19 lab=ptat_drain}
C {devices/ammeter.sym} 270 100 0 0 {name=vptat savecurrent=false}
C {devices/gnd.sym} 270 130 0 0 {name=l5 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=Mctat
W=\{punit_w\}
L=\{punit_l\}
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -30 0 1 {name=p16 lab=vdd}
C {devices/lab_pin.sym} 470 0 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} 430 0 0 0 {name=p18 lab=xdut.vpc}
C {inner_net.sym} 430 0 0 0 {name=n2}
C {devices/lab_pin.sym} 470 30 0 1 {name=p20 lab=ctat_drain}
C {devices/ammeter.sym} 470 100 0 0 {name=vctat savecurrent=false}
C {devices/gnd.sym} 470 130 0 0 {name=l6 lab=0}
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
.param punit_w = 4
.param punit_l = 2

* floors of the readings, half of each reading at tt and 1.8 V
.param nbias_floor = 5.40u
.param spare_floor = 5.41u
.param ptat_floor = 1.39u
.param ctat_floor = 1.12u

* The control section sees parameters only through .csparam.
.csparam step = \{step\} nbias_floor = \{nbias_floor\} spare_floor = \{spare_floor\} ptat_floor = \{ptat_floor\} ctat_floor = \{ctat_floor\}
"}
C {devices/code_shown.sym} 700 200 0 0 {name=control only_toplevel=true value="
.control
* 1 us ramp
tran $&step 21u 0 $&step uic
meas tran nbias_fast find i(vnbias) at=21u
meas tran spare_fast find i(vspare) at=21u
meas tran ptat_fast find i(vptat) at=21u
meas tran ctat_fast find i(vctat) at=21u
let nbias_fast_ua = nbias_fast*1e6
let spare_fast_ua = spare_fast*1e6
let ptat_fast_ua = ptat_fast*1e6
let ctat_fast_ua = ctat_fast*1e6
print nbias_fast_ua spare_fast_ua ptat_fast_ua ctat_fast_ua
let fast_ok = nbias_fast ge nbias_floor and spare_fast ge spare_floor and ptat_fast ge ptat_floor and ctat_fast ge ctat_floor
set fast_ok = $&fast_ok

* 1 ms ramp
alterparam ramp = 1m
reset
tran $&step 1.02m 0 $&step uic
meas tran nbias_slow find i(vnbias) at=1.02m
meas tran spare_slow find i(vspare) at=1.02m
meas tran ptat_slow find i(vptat) at=1.02m
meas tran ctat_slow find i(vctat) at=1.02m
let nbias_slow_ua = nbias_slow*1e6
let spare_slow_ua = spare_slow*1e6
let ptat_slow_ua = ptat_slow*1e6
let ctat_slow_ua = ctat_slow*1e6
print nbias_slow_ua spare_slow_ua ptat_slow_ua ctat_slow_ua
let slow_ok = nbias_slow ge nbias_floor and spare_slow ge spare_floor and ptat_slow ge ptat_floor and ctat_slow ge ctat_floor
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
let nbias_fast_low_ua = nbias_fast_low*1e6
let spare_fast_low_ua = spare_fast_low*1e6
let ptat_fast_low_ua = ptat_fast_low*1e6
let ctat_fast_low_ua = ctat_fast_low*1e6
print nbias_fast_low_ua spare_fast_low_ua ptat_fast_low_ua ctat_fast_low_ua
let fast_low_ok = nbias_fast_low ge nbias_floor and spare_fast_low ge spare_floor and ptat_fast_low ge ptat_floor and ctat_fast_low ge ctat_floor
set fast_low_ok = $&fast_low_ok

* 1 ms ramp to 0.9 VDD
alterparam ramp = 1m
reset
tran $&step 1.02m 0 $&step uic
meas tran nbias_slow_low find i(vnbias) at=1.02m
meas tran spare_slow_low find i(vspare) at=1.02m
meas tran ptat_slow_low find i(vptat) at=1.02m
meas tran ctat_slow_low find i(vctat) at=1.02m
let nbias_slow_low_ua = nbias_slow_low*1e6
let spare_slow_low_ua = spare_slow_low*1e6
let ptat_slow_low_ua = ptat_slow_low*1e6
let ctat_slow_low_ua = ctat_slow_low*1e6
print nbias_slow_low_ua spare_slow_low_ua ptat_slow_low_ua ctat_slow_low_ua
let slow_low_ok = nbias_slow_low ge nbias_floor and spare_slow_low ge spare_floor and ptat_slow_low ge ptat_floor and ctat_slow_low ge ctat_floor
let started = $fast_ok and $slow_ok and $fast_low_ok and slow_low_ok
print started
.endc
"}
