# Output buffer: mirror leg replaced by a resistor

The first cut biased each 100 um follower with an 80-finger VBPO mirror leg (160 um at L = 0.2 um, 2 mA). On the block testbench it missed the pole and settling budgets, and the leg left saturation at slow_1p08V_m40C:

| Figure | typ_1p20V_27C | slow_1p08V_m40C | Budget |
|---|---|---|---|
| bandwidth_ghz, hold node to output | 9.1 | 8.4 | 20 at typical |
| settle_ps, 1 % after a 0.1 V hold step | 81 | 88 | 75 |
| leg source-drain voltage at the positive peak (V) | 0.26 | 0.10 | saturated |
| out_hd3_dbc | -60.5 | -46.3 | -56 at typical |

## Cause

The leg's drain puts about 110 fF on the output, more than the 100 fF next stage, so the pole sits near 9 GHz whatever the follower's width. At 1.08 V and -40 C the follower needs a VSG of about 0.7 V, so the output peaks near 1.0 V and the leg drops into triode at every positive peak. Its current then falls with the signal, which is where the -46 dBc comes from. In a scratch run with the hold nodes driven straight from ideal sources, widening the follower to 200 um only moved that figure to -51 dBc, while it added about 40 fF to the hold node.

## Fix

Each leg became an rppd resistor of about 170 ohm to VDD (w = 8 um, l = 4.9 um). The resistor adds only a few femtofarads, so the pole rises to 23 GHz at typical, and the output settles in 38 ps. A resistor has no saturation to lose at the positive peak. Its current simply follows the headroom, and HD3 at slow_1p08V_m40C improved to -60 dBc.

The resistor costs gain. The follower's gain is gm R / (1 + gm R), and gm R is gm/ID times the drop across the resistor, about 2.2 at typical. The gain is therefore 0.69 at typical and 0.64 to 0.71 over the corners, against the budget of 0.8. No follower width within the hold node's capacitance budget changes that, because gm/ID and the drop both improve only slowly with width (140 um gives 0.73 for another 20 fF on the hold node). The current also follows the corner: 1.06 mA a side at slow_1p08V_m40C and 3.16 mA at fast_1p32V_85C, against 2.0 mA at typical.
