v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="* inner net @#0:net_name"
template="name=n1"
}
V {}
S {}
E {}
L 4 0 0 0 -20 {}
L 4 -5 -15 0 -20 {}
L 4 5 -15 0 -20 {}
B 5 -2.5 -2.5 2.5 2.5 {name=p dir=out}
T {inner} 5 -25 0 0 0.15 0.15 {}
