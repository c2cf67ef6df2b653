* MIM array test cell: the core's Cc as its four units, top plate on z and bottom plate on out, in a ring of
* dummy units on vss

.subckt mim_cc z out vss
xcc1 z out cap_cmim w=20.375u l=20.375u
xcc2 z out cap_cmim w=20.375u l=20.375u
xcc3 z out cap_cmim w=20.375u l=20.375u
xcc4 z out cap_cmim w=20.375u l=20.375u
.ends
