* Current-mirror bias from the 100 uA IBIAS reference

.subckt bias VDD VSS ENABLE IBIAS VBPI

* POWER-DOWN
* The chip's sink keeps drawing IBIAS from the pin in power-down, so the switch opens the reference
* and its copy together. Opening the reference alone leaves the copy fully on with its gate at VSS,
* 1.4 mA at typ_1p20V_27C in block_bias (design review finding 19).
* 1 um and 2.4 um drive the switch's 0.15 pF in a few hundred ps, against 20 to 26 ns of wake-up
xenablen ENABLEB ENABLE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xenablep ENABLEB ENABLE VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
* The switch carries the reference and the copy, about 200 uA, and its drop comes off the copy's
* source-drain only, so the mirror ratio holds. 80 um in 5 um fingers drops 7.2 mV at 200 uA at
* slow_1p08V_85C, the worst corner for it, 6.3 mV at slow_1p08V_m40C and 3.9 mV at fast_1p32V_85C;
* 64 um would leave 9.0 mV. Open, its leakage is about two thirds of the block's 0.33 uA in
* power-down at fast_1p32V_85C. Body on VDD, in one well with the reference and the copy, whose
* source-body junctions are then reverse biased when it is open.
xenable REFERENCE ENABLEB VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
* With the switch open, the copy passes only the switch's leakage, so 1 um holds NBIAS within
* 0.1 mV of VSS and discharges the NBIAS cmim in about a nanosecond. Off, its drain junction adds
* under 1 fF to NBIAS.
xclamp NBIAS ENABLEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* With NBIAS clamped the leg passes only leakage, so 2 um only has to charge the tails' gates and
* the cmim on VBPI to VDD, in about 13 ns at typ_1p20V_27C. Off, it leaks nA into the 200 uA leg.
xpullup VBPI ENABLE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* REFERENCE
* IBIAS is drawn out of the pin, so the reference diode is a PMOS from the switched supply
xreference IBIAS IBIAS REFERENCE VDD sg13_lv_pmos w=8u l=0.2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xcopy NBIAS IBIAS REFERENCE VDD sg13_lv_pmos w=8u l=0.2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* NMOS MIRROR
* L = 0.5 um at 25 uA/um
* The VBPI leg follows the supply through the copies' drain voltages (174 uA at slow_1p08V_m40C,
* 222 uA at fast_1p32V_85C). The input tails rely on the low end for headroom, so rework them before
* making this mirror exact.
xsink NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xsinkinput VBPI NBIAS VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* BIAS DIODE
* the input tails mirror VBPI at 200 uA in 8 um by 0.2 um fingers, the tails' own (finding 24); the
* drain takes the inner diffusion
xdiodeinput VBPI VBPI VDD VDD sg13_lv_pmos w=16u l=0.2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* DECOUPLING
* to VDD, so supply steps reach gate and source alike
xdecouplei VDD VBPI cap_cmim w=20u l=20u
xdecouplen NBIAS VSS cap_cmim w=10u l=10u
.ends bias
