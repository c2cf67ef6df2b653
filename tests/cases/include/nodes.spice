* test case: instances of a subcircuit of an included file with one node too few and one too many
.include parts/unit.spice

.subckt few d g s b
xu d g s unit
.ends

.subckt many d g s b
xu d g s b b unit
.ends
