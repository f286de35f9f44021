* cell, extracted by Magic
* a charge dummy whose first finger carries the hold node's whole diffusion on top of its own
.subckt cell VSS PHIB HOLD
X0 HOLD PHIB HOLD VSS sg13_lv_nmos ad=3.4p pd=20.68u as=28.494p ps=0.1586m w=10u l=0.13u pre_layout=0
X1 HOLD PHIB HOLD VSS sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.13u pre_layout=0
.ends cell
