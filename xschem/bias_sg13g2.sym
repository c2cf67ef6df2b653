v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@vdd @@vss @@nbias @@ibias_out @@vbnc @@vbpc bias"
template="name=xdut"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdd dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=nbias dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=ibias_out dir=out}
B 5 77.5 7.5 82.5 12.5 {name=vbnc dir=out}
B 5 77.5 27.5 82.5 32.5 {name=vbpc dir=out}
T {vdd} -55 -37.5 0 0 0.2 0.2 {}
T {vss} -55 22.5 0 0 0.2 0.2 {}
T {nbias} 55 -37.5 0 1 0.2 0.2 {}
T {ibias_out} 55 -17.5 0 1 0.2 0.2 {}
T {vbnc} 55 2.5 0 1 0.2 0.2 {}
T {vbpc} 55 22.5 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} -60 -70 0 0 0.2 0.2 {}
