* test case: devices of the made-up kit nokit
.subckt pair da db ga gb s vss
xa da ga s vss nokit__nfet w=2 l=0.5 m=4
xb db gb s vss nokit__nfet w=2 l=0.5 m=4
.ends
