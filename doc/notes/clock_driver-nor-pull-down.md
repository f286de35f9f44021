# Clock driver: a wider NOR pull-up slowed CLKB's fall

The power-down mode turns the driver's input inverter into a NOR of CLK and DISABLE, the complement of ENABLE. The NOR's pull-up is two PMOS in series, so we widened them until CLKB rose at least as fast as it did from the 24 um inverter, and at first kept the inverter's 10 um NMOS for the pull-down.

## What was seen

With 54 um on CLK and 108 um on DISABLE, block_clock_driver at slow_1p08V_m40C gave a CLKB rise of 37.0 ps against 44.1 ps before, but PHIB no longer reached VSS. It swung between about 0.43 V and 1.2 V, rose 10.8 ps before PHI fell, and fell 44.9 ps after PHI rose. PHI stayed above 0.9 V for only 79.0 ps of each period against 105.1 ps before. Narrower stacks of 44 um and 120 um, or 48 um and 96 um, still left PHIB rising about 5 ps ahead of PHI's fall and phi_high_ps near 86 ps.

## Cause

The CLK device's drain is on CLKB, so the wider stack loads CLKB's falling edge, which the unchanged NMOS pulls down. That edge starts PHI's rise and, through the pass gate, PHIB's fall. The PHIB branch ends in a 6 um pull-down (see clock_driver-phib-early-fall.md), so a slower CLKB fall leaves PHIB too little time to reach VSS at the slow corners, and the PHI high time shrinks by the extra delay.

## Fix

The pull-down grew with the pull-up, to 14 um, and the CLK device was held at 40 um with 120 um on DISABLE, where only DISABLE's inverter sees it. CLKB now rises in 35.3, 42.1, 47.2 and 28.6 ps and falls in 24.9, 31.2, 34.2 and 25.0 ps at typ_1p20V_27C, slow_1p08V_m40C, slow_1p08V_85C and fast_1p32V_85C, against 38.5, 44.1, 51.0 and 31.0 ps and 30.3, 35.8, 40.8 and 32.6 ps before (block_clock_driver). A 12 um pull-down with the same stack still left PHIB 45 mV above VSS at slow_1p08V_m40C and 79 mV at slow_1p08V_85C.

The cost is CLK's load, 88 fF at typ_1p20V_27C against 58 fF before, which adds about 1.5 ps behind the bench's 50 ohm. PHIB's full swing also shows as a deeper dip below VSS at the slow corners (38 mV against 22 mV at slow_1p08V_m40C).
