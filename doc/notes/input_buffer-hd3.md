# Input buffer: HD3 at the gain floor

## What was seen

The first cut had a 320 um pair, 34 ohm of degeneration, 27 ohm loads and tails of 336 fingers. At typ_1p20V_27C it drew 15.5 mA, put the buffer outputs at 0.208 V and gave a gain of 0.71 with HD3 of -50.5 dBc at full scale, against -52 dBc. The tails delivered 7.7 mA each instead of the 8.4 mA that the finger ratio promises, because they sit at 0.34 V source-drain while the VBPI diode sits at 0.64 V.

## Cause

We swept the pair width from 240 to 480 um and the degeneration resistor at typ_1p20V_27C. HD3 fell close to one curve of gain, whatever the width: about -51 dBc at a gain of 0.73, -52 dBc at 0.70 and -53.6 dBc at 0.62. The signal current as a fraction of the tail current is the gain times the 0.1 V peak at each pin over the hold common mode, and this fraction sets HD3. A wider pair raises gm/ID, but at lower overdrive each device is also less linear, and the two largely cancel. A pair 50 % wider gained 0.7 dB of HD3 at equal gain and lost a quarter of the bandwidth. Ideal tails and ideal resistors in place of the kit's moved HD3 by less than 0.5 dB, so the pair itself is the source.

## Fix

- Tails raised to 380 fingers (8.7 mA each, 17.3 mA total) and loads to 28.2 ohm, so the hold common mode is 0.244 V, near the top of its range.
- Degeneration raised to 42 ohm, so the gain is 0.70.

This gives HD3 of -52.05 dBc at a gain of 0.702 at typ_1p20V_27C. Both figures sit on their limits. HD3 can improve further only with a gain below 0.7 or a hold common mode above 0.25 V, both outside the plan's ranges.
