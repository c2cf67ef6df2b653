* SG13G2 two-stage Miller op-amp: the sized core fed by its bias block, which also drives the core's cascode gates

.include opamp_core.spice
.include bias.spice

.subckt opamp inp inn out vdd vss ibias_out
xcore inp inn out vdd vss nbias vbnc vbpc opamp_core
xbias vdd vss nbias ibias_out vbnc vbpc bias
.ends
