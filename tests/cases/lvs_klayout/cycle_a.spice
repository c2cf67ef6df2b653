* test case: one half of an include cycle
.include cycle_b.spice
