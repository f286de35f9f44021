* NMOS sampler with feedthrough and charge dummies

.subckt sampler VSS PHI PHIB BUFP BUFN HOLDP HOLDN

* SWITCHES
* 40 um gives the most track bandwidth (7.06 GHz at slow_1p08V_85C, 6.92 at 30 um, 6.96 at 50 um)
xswitchp HOLDP PHI BUFP VSS sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xswitchn HOLDN PHI BUFN VSS sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* FEEDTHROUGH DUMMIES
* identical to the switches, always off, far end on the opposite buffer output
xdummyp HOLDP VSS BUFN VSS sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xdummyn HOLDN VSS BUFP VSS sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* CHARGE DUMMIES
* half width, both ends on the hold node, so PHIB rising takes back the switch's channel charge
xchargep HOLDP PHIB HOLDP VSS sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xchargen HOLDN PHIB HOLDN VSS sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* HOLD CAPACITORS
* 8.1 um square is 100 fF; top plate on the hold node
xholdp HOLDP VSS cap_cmim w=8.1u l=8.1u
xholdn HOLDN VSS cap_cmim w=8.1u l=8.1u

* ESTIMATED DRAIN-SOURCE COUPLING
* PSP has almost no drain-source capacitance, so 0.12 fF/um of finger width stands in for contacts,
* fingers and wires until the core is extracted
xcdsswitchp BUFP HOLDP cparasitic c=4.8f
xcdsswitchn BUFN HOLDN cparasitic c=4.8f
xcdsdummyp BUFN HOLDP cparasitic c=4.8f
xcdsdummyn BUFP HOLDN cparasitic c=4.8f

* ESTIMATED WIRE LOADS
* hold node, 30 um of Metal2 to the capacitor and the output buffer
xwireholdp HOLDP VSS cparasitic c=4f
xwireholdn HOLDN VSS cparasitic c=4f
* PHI and PHIB, 60 um across both halves
xwirephi PHI VSS cparasitic c=8f
xwirephib PHIB VSS cparasitic c=8f
.ends sampler
