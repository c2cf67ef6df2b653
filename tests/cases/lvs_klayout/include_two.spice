* test case: an include that names two files
.include parts/leaf.spice parts/core.spice
