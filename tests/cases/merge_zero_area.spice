* cell, extracted by Magic
* a charge dummy's inner fingers, whose shared diffusions went to their neighbours
.subckt cell VSS PHIB HOLD
X0 HOLD PHIB HOLD VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=10u l=0.13u pre_layout=0
X1 HOLD PHIB HOLD VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=10u l=0.13u pre_layout=0
.ends cell
