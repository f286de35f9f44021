# Hold isolation against frequency: flat, scattered by the held level

We ran the hold bench at eight input frequencies from 0.25 to 4 GHz at typ_1p20V_27C, slow_1p08V_m40C and fast_1p32V_85C (`make isolation_sweep`, sweeps/isolation.toml). The deck and its post step are the ones of the hold_isolation row. The frequency is the deck's isolation_hz, and the isolation job reads it from SIGNOFF_ISOLATION_HZ. All figures come from the schematic with the sampler core extracted, and are recorded in doc/records/isolation_frequency.csv. No mismatch samples were run.

The isolation job analyses the last 8 ns of each transient, so every frequency is a multiple of 125 MHz. With `--detrend` it also fits each output's tone together with a straight line, and prints the held output's mean level. The plot in the datasheet shows the fitted isolation.

## Results

Isolation is the track output over the hold output at the input frequency, with the drift fitted out. The level is the differential output held in the hold run.

| Input (GHz) | typ_1p20V_27C (dB) | level (mV) | slow_1p08V_m40C (dB) | level (mV) | fast_1p32V_85C (dB) | level (mV) |
|---|---|---|---|---|---|---|
| 0.25 | 116.6 | 75.0 | 120.1 | 84.1 | 113.8 | 69.4 |
| 0.5 | 117.9 | 93.2 | 129.9 | 94.9 | 114.3 | 90.3 |
| 1 | 111.3 | -42.4 | 108.9 | -69.4 | 112.1 | -27.0 |
| 1.5 | 110.2 | -75.9 | 110.0 | -46.5 | 111.1 | -83.5 |
| 2 | 116.7 | 76.3 | 131.6 | 102.7 | 113.4 | 51.4 |
| 2.5 | 114.8 | 44.1 | 110.8 | -27.2 | 113.8 | 70.0 |
| 3 | 109.0 | -96.0 | 107.2 | -86.2 | 111.0 | -71.2 |
| 4 | 118.6 | 98.5 | 115.0 | 26.7 | 113.9 | 84.8 |

At 2 GHz the plain window gives the row's own figures: 113.6 dB at typ_1p20V_27C, 130.9 dB at slow_1p08V_m40C and 103.4 dB at fast_1p32V_85C. The table is from the run made after PHIB's fall was moved behind PHI's rise (clock_driver-phib-early-fall.md).

## What was seen

- Every run converged, and every point is at least 107.2 dB against the 40 dB limit.
- Isolation does not fall with frequency. A capacitive coupling into a capacitive hold node is a frequency-independent divider, so this is expected.
- Every point with a negative held level lies between 107.2 and 112.1 dB. Every point with a positive level lies between 113.4 and 131.6 dB at all three corners, so the scatter follows the held level.
- The row's hold edge holds a positive level at every corner (51 to 103 mV), so its figure is from the favourable side.
- The held output drifts by 0.2 to 0.5 uV/ns at typ_1p20V_27C and 1.4 to 5.1 uV/ns at fast_1p32V_85C (read from the hold waveforms of the sweep's first run, before the PHIB change). A ramp of D across the window leaks D / (pi k) into bin k, where k is the number of periods. With a plain window this leak sets the fast_1p32V_85C figure. It gives 85.9 dB at 0.25 GHz, and 103.4 dB at 2 GHz against 113.4 dB fitted.

## Cause

The held level is the input at the sampling instant of the one hold edge at 0.5 ns, so it changes with the input frequency. We have not separated the mechanism. The off switch's and the dummy's junction capacitances depend on the held voltage, so the dummies likely cancel exactly at one differential level only, and that would fit the sign dependence.

## Fix

None. The row, its bench and its window are left as they are, because the row must keep its figures. A curve against frequency alone would need the same held level at every frequency, for example a tone that starts after the hold edge, and a separate bench for it.
