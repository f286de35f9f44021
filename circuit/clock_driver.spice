* Tapered clock driver, CLK to PHI and PHIB, held in track while ENABLE is low

.subckt clock_driver VDD VSS ENABLE CLK PHI PHIB

* Fingers of 5 um or less, even counts where possible so each drain takes the inner diffusions.
* Wp = 2.4 Wn gives equal pull-up and pull-down current at L = 0.13 um, which keeps the 50 %
* duty cycle through the chain.

* ENABLE COMPLEMENT
* 16 um so that DISABLE falls within about 70 ps at slow_1p08V_m40C into the 120 um gate below.
* With 2 um it took more than a period, and the first CLKB pulse after ENABLE rose came out short.
xndisable DISABLE ENABLE VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* the pull-up only times power-down entry, so it is left near the pull-down's strength
xpdisable DISABLE ENABLE VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=2 ad=1.824p as=3.264p pd=10.36u ps=20.56u

* INPUT NOR
* CLKB = NOR(CLK, DISABLE). The CLK device sits next to CLKB so that STACK is already at VDD when
* CLK falls, and in power-down STACK rests at CLKB's level, so CLK's toggling draws nothing from VDD.
* The stack's 40 um and 120 um give CLKB a faster rise than the 24 um inverter it replaces at every
* corner (block_clock_driver), and the 14 um pull-down keeps CLKB's fall ahead of the old one against
* the heavier drain. CLK's load is about 88 fF at typ_1p20V_27C against 58 fF before (both from
* block_clock_driver).
xnclock CLKB CLK VSS VSS sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u
xpclock CLKB CLK STACK VDD sg13_lv_pmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
* only CLKB's drain and DISABLE's load see the series device, so it is made 3 x the CLK device
xppowerdown STACK DISABLE VDD VDD sg13_lv_pmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u
* holds CLKB low in power-down, and is small because it only loads CLKB in operation
xnpowerdown CLKB DISABLE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* PHI BRANCH
* fanout about 2 a stage, because a fanout of 3 leaves 60 to 80 ps edges at slow and cold
xnphione PHIONE CLKB VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xpphione PHIONE CLKB VDD VDD sg13_lv_pmos w=28u l=0.13u ng=6 ad=5.32p as=6.72p pd=30.28u ps=40.21u
xnphitwo PHITWO PHIONE VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xpphitwo PHITWO PHIONE VDD VDD sg13_lv_pmos w=56u l=0.13u ng=12 ad=10.64p as=12.04p pd=60.56u ps=70.49u
* 60 um pull-down for a 23 ps PHI fall at slow_1p08V_m40C into about 150 fF plus its own drains.
* The pull-up is only 1.6 x Wn to spare the predriver, and its slower rise still leaves PHI above
* 0.9 V for about 105 ps of each track phase.
xnphi PHI PHITWO VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xpphi PHI PHITWO VDD VDD sg13_lv_pmos w=96u l=0.13u ng=20 ad=18.24p as=19.68p pd=103.6u ps=113.8u

* PHIB BRANCH
* The always-on pass gate stands in for the third inverter of the PHI branch, so both branches
* have the same depth. Its width places PHIB's rising edge 2.3 to 6.4 ps after PHI's fall
* (block_clock_driver), with the last stage's small pull-down below.
xnpass PHIBPASS VDD CLKB VSS sg13_lv_nmos w=2.7u l=0.13u ng=2 ad=0.513p as=0.918p pd=3.46u ps=6.76u
xppass PHIBPASS VSS CLKB VDD sg13_lv_pmos w=5.4u l=0.13u ng=2 ad=1.026p as=1.836p pd=6.16u ps=12.16u
* small, so the pass gate sees little load; fanout about 3
xnphibone PHIBONE PHIBPASS VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
xpphibone PHIBONE PHIBPASS VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
* about 80 fF of charge-dummy gates and wire at a fanout near 1 on the rising edge. The pull-down
* is only 6 um so that PHIB falls 20 to 26 ps after PHI rises: the charge dummies must give their
* charge back once the switches conduct again, not onto the held nodes before the sample (16 um
* let PHIB fall 17 ps before PHI rose at slow_1p08V_m40C).
xnphib PHIB PHIBONE VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xpphib PHIB PHIBONE VDD VDD sg13_lv_pmos w=36u l=0.13u ng=8 ad=6.84p as=8.19p pd=39.04u ps=48.64u

.ends clock_driver
