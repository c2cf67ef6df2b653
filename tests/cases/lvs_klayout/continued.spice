* test case: a transistor over three lines, with the model on a continuation and comments inline and between
.subckt continued d g s b
xa d g ; drain and gate
* a comment line inside the card
+ s b sg13_lv_nmos $ source and bulk, then the model
+ w=4u l=0.5u ng=2
xb d g s b sg13_lv_nmos w={2 * wf} l=0.5u
; a line of an inline comment alone
.ends
