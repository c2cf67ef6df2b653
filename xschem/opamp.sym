v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@inp @@inn @@out @@vdd @@vss @@ibias_out opamp"
template="name=xdut"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 60 40 80 40 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=ibias_out dir=out}
T {inp} -55 -37.5 0 0 0.2 0.2 {}
T {inn} -55 22.5 0 0 0.2 0.2 {}
T {out} 55 -7.5 0 1 0.2 0.2 {}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 40 0 0 0.2 0.2 {hcenter=true}
T {ibias_out} 55 32.5 0 1 0.2 0.2 {}
T {@symname} 0 -15 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -80 0 0 0.2 0.2 {}
