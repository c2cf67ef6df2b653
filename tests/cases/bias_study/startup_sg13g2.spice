** stand-in for the SG13G2 startup testbench: its instance, floors and printed readings, with fixed values
vdd vdd 0 {vdd}
xdut vdd 0 nbias ibias_out vbnc vbpc bias
xload nbias nbias 0 0 sg13_lv_nmos w=16u l=4u ng=2
vspare vdd ibias_out 0

.param nbias_floor = 3.80u
.param spare_floor = 5.10u
.param ptat_floor = 442n
.param ctat_floor = 372n
.param vbnc_floor = 2.62u
.param vbpc_floor = 2.66u

.control
op
let nbias_fast_ua = 7.59
let spare_fast_ua = 10.2
let ptat_fast_ua = 0.884
let ctat_fast_ua = 0.743
let vbnc_fast_ua = 5.23
let vbpc_fast_ua = 5.33
print nbias_fast_ua spare_fast_ua ptat_fast_ua ctat_fast_ua vbnc_fast_ua vbpc_fast_ua
let nbias_slow_ua = 7.59
let spare_slow_ua = 10.2
let ptat_slow_ua = 0.883
let ctat_slow_ua = 0.746
let vbnc_slow_ua = 5.23
let vbpc_slow_ua = 5.33
print nbias_slow_ua spare_slow_ua ptat_slow_ua ctat_slow_ua vbnc_slow_ua vbpc_slow_ua
let nbias_fast_low_ua = 7.34
let spare_fast_low_ua = 10.0
let ptat_fast_low_ua = 0.865
let ctat_fast_low_ua = 0.742
let vbnc_fast_low_ua = 5.09
let vbpc_fast_low_ua = 5.04
print nbias_fast_low_ua spare_fast_low_ua ptat_fast_low_ua ctat_fast_low_ua vbnc_fast_low_ua vbpc_fast_low_ua
let nbias_slow_low_ua = 7.34
let spare_slow_low_ua = 10.0
let ptat_slow_low_ua = 0.864
let ctat_slow_low_ua = 0.744
let vbnc_slow_low_ua = 5.09
let vbpc_slow_low_ua = 5.04
print nbias_slow_low_ua spare_slow_low_ua ptat_slow_low_ua ctat_slow_low_ua vbnc_slow_low_ua vbpc_slow_low_ua
let started = 1
print started
.endc
.end
