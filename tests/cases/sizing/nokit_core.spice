* test case: the core's roles on devices of the made-up kit nokit
.subckt opamp_core inp inn out vdd vss nbias
xm1 d1 inn tail vss nokit__nfet w=10 l=1
xm2 d2 inp tail vss nokit__nfet w=10 l=1
xm3 d1 d1 vdd vdd nokit__pfet w=10 l=1
xm4 d2 d1 vdd vdd nokit__pfet w=10 l=1
xm5 tail nbias vss vss nokit__nfet w=5 l=1
xmb nbias nbias vss vss nokit__nfet w=5 l=1
xm6 out d2 vdd vdd nokit__pfet w=10 l=0.5
xm7 out nbias vss vss nokit__nfet w=5 l=1
xrz d2 z vss nokit__res w=1.41 l=8.5
xcc z out nokit__cap w=39 l=39
.ends
