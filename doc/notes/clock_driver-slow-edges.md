# Clock driver: a fanout of 3 does not fit a 125 ps half period at slow and cold

One cut tapered the chain at a fanout near 3, with an input stage of 6 um, PHIONE at 6 um, PHITWO at 14 um and a last stage of 56 um.

## What was seen

At slow_1p08V_m40C the inner nodes switched with 60 to 80 ps edges, and PHITWO never fell below 0.26 V. The PHI pulse at half of VDD was 79 ps wide, and the bench's phi_rise measure found no crossing of 90 % of VDD. At typ_1p20V_27C the same chain was still acceptable.

## Cause

The inverter table gives a 10 to 90 % slew of about 100 ps for a fanout of 3 at slow_1p08V_m40C, against 80 ps at typical. At that corner a node can't settle within a 125 ps half period.

## Fix

We used a fanout near 2 throughout (about 55 ps edges at slow and cold) and kept the stages before the last one balanced. The CLK to PHI delay is 158 ps at slow_1p08V_m40C, which exceeds half a period. The bench therefore pairs each PHI edge with the CLK edge that caused it, and does not use the CLK edge nearest in time.
