* test case: an instance line with its name alone
.subckt bare d
xa
.ends
