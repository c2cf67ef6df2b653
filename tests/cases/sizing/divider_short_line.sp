* test case: the divider with a resistor line of one node and no value
v1 in 0 1.8
r1 in mid 1k
r2 mid
.control
op
print v(mid)
echo sizing-run-complete
.endc
.end
