* test case: a parameter expression whose brace is never closed
.subckt brace d g s b
xa d g s b sg13_lv_nmos w={2*wf l=0.5u
.ends
