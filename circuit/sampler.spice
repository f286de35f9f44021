* NMOS sampler with feedthrough and charge dummies

.subckt sampler VSS PHI PHIB BUFP BUFN HOLDP HOLDN

* Junction areas follow the drawn core (layout/sampler.py). Each half is one row of 10 um fingers
* (charge dummy, switch, feedthrough dummy, charge dummy), and neighbours share the hold
* diffusions between them, so a shared stripe counts half to each device.

* SWITCHES
* 40 um gave the most track bandwidth in a sweep at slow_1p08V_85C with the first 16 um bypass
* (6.92, 7.06 and 6.96 GHz at 30, 40 and 50 um)
xswitchp HOLDP PHI BUFP VSS sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=7.6p pd=41.52u ps=41.52u
xswitchn HOLDN PHI BUFN VSS sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=7.6p pd=41.52u ps=41.52u

* FEEDTHROUGH DUMMIES
* identical to the switches, always off, far end on the opposite buffer output
xdummyp HOLDP VSS BUFN VSS sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=7.6p pd=41.52u ps=41.52u
xdummyn HOLDN VSS BUFP VSS sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=7.6p pd=41.52u ps=41.52u

* CHARGE DUMMIES
* half width, both ends on the hold node, so PHIB rising takes back the switch's channel charge.
* One finger sits at each end of the row.
xchargep HOLDP PHIB HOLDP VSS sg13_lv_nmos w=20u l=0.13u ng=2 ad=5.3p as=5.3p pd=31.06u ps=31.06u
xchargen HOLDN PHIB HOLDN VSS sg13_lv_nmos w=20u l=0.13u ng=2 ad=5.3p as=5.3p pd=31.06u ps=31.06u

* HOLD CAPACITORS
* 8.1 um square is 100 fF; top plate on the hold node
xholdp HOLDP VSS cap_cmim w=8.1u l=8.1u
xholdn HOLDN VSS cap_cmim w=8.1u l=8.1u

.ends sampler
