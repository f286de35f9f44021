* cell, extracted by Magic
* four fingers of one switch, alternate ones flipped, and three that must stay apart
.subckt cell VSS G A B
X0 A G B VSS sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=10u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3p pd=30u as=4p ps=40u w=10u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=10u l=0.13u pre_layout=0
X3 B G A VSS sg13_lv_nmos ad=3p pd=30u as=4p ps=40u w=10u
+ l=0.13u pre_layout=0
X4 A G OTHER VSS sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=10u l=0.13u pre_layout=0
X5 A G B VSS sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=10u l=0.2u pre_layout=0
X6 A G B VSS sg13_lv_pmos ad=1p pd=10u as=2p ps=20u w=10u l=0.13u pre_layout=0
X7 A VSS cap_cmim l=8.1u w=8.1u
Cw0 A B 4.6354e-16
Cw1 A VSS 1.2f
.ends cell
