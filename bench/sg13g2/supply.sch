v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -400 0 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=p1 lab=vdd}
C {devices/gnd.sym} -400 30 0 0 {name=l1 lab=0}
C {devices/vsource.sym} -250 0 0 0 {name=vcm value=\{vcm\} savecurrent=false}
C {devices/lab_pin.sym} -250 -30 0 0 {name=p2 lab=inp}
C {devices/gnd.sym} -250 30 0 0 {name=l2 lab=0}
C {opamp.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 -30 0 0 {name=p3 lab=inp}
C {devices/lab_pin.sym} -80 30 0 0 {name=p4 lab=out}
C {devices/lab_pin.sym} 80 0 0 1 {name=p5 lab=out}
C {devices/lab_pin.sym} 0 -80 0 0 {name=p6 lab=vdd}
C {devices/gnd.sym} 0 80 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} 80 40 0 1 {name=p7 lab=ibias_out}
C {devices/capa.sym} 200 0 0 0 {name=CL value=10p}
C {devices/lab_pin.sym} 200 -30 0 0 {name=p8 lab=out}
C {devices/gnd.sym} 200 30 0 0 {name=l4 lab=0}
C {devices/ammeter.sym} 320 0 0 0 {name=vspare savecurrent=false}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 320 30 0 0 {name=p10 lab=ibias_out}
C {devices/code_shown.sym} -400 150 0 0 {name=parameters only_toplevel=true value="
* common-mode level of the follower benches
.param vcm = 0.56
"}
C {devices/code_shown.sym} 0 150 0 0 {name=control only_toplevel=true value="
.control
op
let idd_ua = -i(vdd)*1e6
let power_mw = idd_ua*v(vdd)*1e-3
print idd_ua power_mw
.endc
"}
