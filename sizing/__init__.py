"""Sizing of the op-amp core: the reference hand analysis, its corrections, and the same figures from ngspice."""
