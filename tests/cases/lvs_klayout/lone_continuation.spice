* test case: a continuation line before any card
+ w=2u l=0.5u
.subckt lone d g s b
xa d g s b sg13_lv_nmos
.ends
