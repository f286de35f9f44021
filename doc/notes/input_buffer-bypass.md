# Input buffer: bypass capacitor and HD3

## What was seen

With 37 ohm of degeneration at typ_1p20V_27C, we tried three cmim squares across the resistor:

| cmim side | source-to-hold bandwidth | peaking | buffer HD3 |
|---|---|---|---|
| 16 um (0.39 pF) | 11.1 GHz | 0 dB | -51.2 dBc |
| 24 um (0.87 pF) | 13.0 GHz | 0.7 dB | -50.1 dBc |
| 30 um (1.37 pF) | 13.6 GHz | 1.7 dB | -49.1 dBc |

The larger capacitors bought bandwidth, but each missed the -52 dBc budget by more.

## Cause

The bypass lowers the degeneration's loop gain at the 0.97 GHz tone as well as at the band edge, and HD3 rises with it. The tails' drain junctions and overlap also add several hundred fF to each source node, so the degeneration is already partly bypassed without the cmim. Replacing the tails with ideal current sources cut the bandwidth from 11.0 to 9.8 GHz.

## Fix

The cmim stays at 16 um square, and the resistor went to 42 ohm for HD3 (see the HD3 note). The source-to-hold response is then flat, with no peaking, to 12.1 GHz at typ_1p20V_27C and 9.7 GHz at slow_1p08V_85C with a 15 fF stand-in for the follower, and to 8.6 GHz at slow_1p08V_85C once the bench carries the real output buffer. Each further 0.1 pF buys about 0.5 GHz and costs about 0.25 dB of HD3. This is the trade to revisit if the whole chain misses its bandwidth.

The bypass later went to 21 um square for bandwidth margin before the sampler core was drawn (input_buffer-bandwidth-margin.md).
