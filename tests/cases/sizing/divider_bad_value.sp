* test case: the divider with a resistor value that is no number
v1 in 0 1.8
r1 in mid 1k
r2 mid 0 abc
.control
op
print v(mid)
echo sizing-run-complete
.endc
.end
