* test case: a kit transistor with its bulk left out
.subckt three d g s
xa d g s sg13_lv_nmos w=2u l=0.5u
.ends
