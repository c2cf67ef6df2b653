* test case: the divider including a file that does not exist
.include no_such_models.spice
v1 in 0 1.8
r1 in mid 1k
r2 mid 0 1k
.control
op
print v(mid)
echo sizing-run-complete
.endc
.end
