# Clock driver: a two-stage PHIB branch could not match the PHI branch

PHI takes three inverters after the shared input stage, and PHIB needs an odd count in total. The first PHIB branch used two inverters (2 um, then 12 to 16 um), so its first stage had to run at a fanout near 7 to make up the missing stage delay.

## What was seen

At slow_1p08V_m40C, PHIB took about 95 ps to rise and peaked at 0.8 V before it fell again, and the phib_rise measure failed. At typ_1p20V_27C the skew moved between -10 and +15 ps as the PHI branch was resized.

## Cause

With one stage fewer, the PHIB branch matches the delay only through a large fanout, and that gives slow edges. Slow edges move more with the corner.

## Fix

An always-on pass gate (NMOS gate on VDD, PMOS gate on VSS) stands in for the missing inverter. The branch is now the pass gate, 5 um and 16 um, and its depth matches the PHI branch. The pass gate's width sets the skew:

| Pass gate (NMOS / PMOS) | phib_skew_ps, typ_1p20V_27C | phib_skew_ps, slow_1p08V_m40C |
|---|---|---|
| 4 um / 8 um | 8.6 | 9.0 |
| 5 um / 10 um (used then) | 5.4 | 4.1 |
| 6 um / 12 um | 2.9 | 0.2 |

With 5 um / 10 um, the skew is 3.5 to 5.4 ps at all four corners. PHIB's own rise still takes 54 ps at slow_1p08V_m40C, and PHIBONE stops about 0.2 V short of VSS there, because the pass gate's RC edge is slow. No budget covers either figure.

The pass gate later went to 2.7 um / 5.4 um, when PHIB's last pull-down was cut to 6 um so that PHIB falls after PHI rises (clock_driver-phib-early-fall.md).
