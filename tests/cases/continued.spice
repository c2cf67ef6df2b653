* test case: pair_cc_n in upper case, with continuation lines and an inline comment
.SUBCKT PAIR_CC_N DA DB GA GB S VSS
XA DA GA S VSS SKY130_FD_PR__NFET_01V8
+ W=2 L=0.5 M=4
XB DB GB S VSS SKY130_FD_PR__NFET_01V8 ; sizes on the next lines
+ W=2 L=0.5
+ M=4
.ENDS
