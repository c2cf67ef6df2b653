# test case: the law has no ff_hot
[law]
tt = 1.0
ss_hot = 0.930
ss_cold = 0.889
ff_cold = 1.100

[bench]
vcm = 0.95
iref_ua = 10.0
