# test case: the law gives tt as 0.95 of itself
[law]
tt = 0.95
ss_hot = 0.930
ss_cold = 0.889
ff_cold = 1.100
ff_hot = 1.217

[bench]
vcm = 0.95
iref_ua = 10.0
