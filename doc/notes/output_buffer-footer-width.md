# Output buffer: 80 um footers miss 10 ohm at the slow, hot corner

Each follower's drain now goes to VSS through an NMOS footer with its gate on ENABLE, so that power-down opens the followers and lets each output rise to VDD through its load. A footer's resistance degenerates the follower's drain and lifts the follower's drain junction off VSS, which lowers the output pole. We hold each footer to 10 ohm or less at every corner.

## What was seen

The plan gave about 80 um at L = 0.13 um. A scratch deck with the footer alone, gate at VDD, source and body on VSS, and 2.5 mA forced into its drain gave:

| Width, fingers | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| 80 um, 8 | 7.6 ohm | 8.6 ohm | 10.5 ohm | 7.8 ohm |
| 96 um, 10 | 6.3 ohm | 7.2 ohm | 8.7 ohm | 6.5 ohm |

## Cause

The slow corner at 85 C combines the lowest overdrive (1.08 V of gate drive) with the lowest mobility. The channel's resistance rises by about 35 % from typical to that corner.

## Fix

Each footer is 96 um in twelve fingers of 8 um, with the drain on the inner diffusions so that the follower's drain node carries the smaller junction. block_output_buffer now prints the footer's resistance in operation (footer_ohm, each side's mean drain voltage over its mean current in the tone run):

| | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| footer_ohm | 6.35 | 7.19 | 8.72 | 6.58 |
| bandwidth_ghz before the footers | 22.91 | 17.12 | 16.07 | 30.81 |
| bandwidth_ghz with the footers | 22.51 | 16.85 | 15.76 | 30.06 |

The pole drops by 1.6 to 2.4 %. In the power-down run of the same bench (ENABLE low, hold nodes at 0 V) the block draws 0.67 uA at fast_1p32V_85C and at most 14 nA at the other corners, and both outputs sit within 0.1 mV of VDD.
