* core, two switch fingers in either orientation, a feedthrough dummy, a charge dummy and a capacitor
.subckt core VSS PHI PHIB BUFP BUFN HOLDP HOLDN
X1 BUFP PHI HOLDP VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X2 HOLDP PHI BUFP VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X3 BUFN VSS HOLDP VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X4 HOLDP PHIB HOLDP VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1e-18 ps=1e-12 w=10u l=0.13u
X5 HOLDP VSS cap_cmim l=8.1u w=8.1u
X6 HOLDN VSS cap_cmim l=8.1u w=8.1u
Cw0 BUFP HOLDP 4.3e-15
.ends core
