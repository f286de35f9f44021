# Clock driver: the first clock edge after ENABLE rises

In power-down DISABLE is high, so the NOR holds CLKB low, PHI high and PHIB low while CLK runs. When ENABLE rises, DISABLE falls and the next falling edge of CLK raises CLKB again.

## What was seen

block_clock_driver raises ENABLE (50 ps edge) 10 ps into a track phase of CLK, so the first CLK fall follows about 80 ps later. With a 2 um NMOS in DISABLE's inverter, DISABLE was still near 0.3 V when CLK fell at slow_1p08V_m40C. That edge was lost and PHI first fell 415 ps after the CLK edge that followed ENABLE. An 8 um NMOS caught the first edge, but CLKB rose late and slowly, and the first PHIB pulse peaked at 0.75 V against 1.16 V in steady operation.

## Cause

DISABLE drives the 120 um series PMOS of the NOR. Its gate and the Miller charge from STACK, which rests at VSS in power-down and must charge to VDD when DISABLE falls, took more than 100 ps through the small NMOS at the slow, cold corner.

## Fix

The inverter's NMOS is 16 um. At slow_1p08V_m40C the first PHI fall now comes 157 ps after the first CLK fall (153 ps in steady operation), PHI's first low phase lasts 114 ps and the first PHIB pulse peaks at 1.09 V. From the second period the waveforms match the steady ones at every corner.

## Asynchronous ENABLE

ENABLE is not timed against CLK. If DISABLE falls while CLK is low, CLKB rises at once and the first hold phase is cut short. In block_clock_driver at fast_1p32V_85C, with ENABLE rising 15 ps into a hold phase, PHI was low for 33 ps and the first PHIB pulse peaked at 0.68 V. At the other corners the same ENABLE edge ended after CLK rose, and the driver waited for the next CLK fall. The short pulse falls within the wake-up time, 13.8 to 21.4 ns in the wake bench, long before the held samples settle. Retiming ENABLE on CLK inside the driver would remove it, at the cost of a latch.
