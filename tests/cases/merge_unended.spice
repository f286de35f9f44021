* cell, extracted by Magic
* a netlist that stops before its .ends
.subckt cell VSS G A B
X0 A G B VSS sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=10u l=0.13u pre_layout=0
