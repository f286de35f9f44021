# Clock driver: skewed stages cut the PHI high time

To speed up the PHI fall, we skewed every stage of the PHI branch toward that edge. PHIONE got a strong pull-down, PHITWO a strong pull-up (Wp = 3.3 Wn) and the last stage a weak pull-up (Wp = 1.7 Wn).

## What was seen

At typ_1p20V_27C PHI fell in 20 ps, but phi_high_ps dropped to 74 ps against the 80 ps needed at slow_1p08V_m40C. PHI was high for only 90 ps of each 125 ps track phase at half of VDD. CLK to PHI took 132 ps on the rising edge and 97 ps on the falling one. A milder version of the same skew gave 81 ps at typical. At slow_1p08V_m40C the bench found no 10 to 90 % rise of PHI at all.

## Cause

Each stage that speeds up the falling path slows the rising one by a similar amount, so the delays differ by the sum over the chain. PHI's high pulse shrinks by that difference.

## Fix

The first three stages are balanced at Wp = 2.4 Wn or close to it. Only the last stage keeps a lighter pull-up (Wp = 1.6 Wn), which costs about 6 ps of PHI rise. phi_high_ps is now 102 to 115 ps at every corner.
