* SKY130 two-stage Miller op-amp: the sized core fed by its bias block

.include opamp_core.spice
.include bias.spice

.subckt opamp inp inn out vdd vss ibias_out
xcore inp inn out vdd vss nbias opamp_core
xbias vdd vss nbias ibias_out bias
.ends
