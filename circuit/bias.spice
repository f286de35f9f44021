* Current-mirror bias from the 100 uA IBIAS reference

.subckt bias VDD VSS ENABLE IBIAS VBPI

* REFERENCE
* IBIAS is drawn out of the pin, so the reference diode is a PMOS from VDD
xreference IBIAS IBIAS VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xcopy NBIAS IBIAS VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* NMOS MIRROR
* L = 0.5 um at 25 uA/um
* The VBPI leg follows the supply through the copies' drain voltages (174 uA at slow_1p08V_m40C,
* 222 uA at fast_1p32V_85C). The input tails rely on the low end for headroom, so rework them before
* making this mirror exact.
xsink NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xsinkinput VBPI NBIAS VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* BIAS DIODE
* the input tails mirror VBPI at 200 uA in 2 um by 0.2 um fingers
xdiodeinput VBPI VBPI VDD VDD sg13_lv_pmos w=16u l=0.2u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u

* DECOUPLING
* to VDD, so supply steps reach gate and source alike
xdecouplei VDD VBPI cap_cmim w=20u l=20u
xdecouplen NBIAS VSS cap_cmim w=10u l=10u
.ends bias
