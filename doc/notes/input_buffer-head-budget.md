# Input buffer: the resistors' head budgets

## What was seen

The wiring budget of each rppd load, termination half and the degeneration covers both heads together: at most 2 % of the resistor at the kit's maximum figures. The layout script judged each head alone against 2 %, so every head passed while two of the sums did not:

| Resistor | Heads at maximum (ohm) | Both heads | 2 % of the resistor |
|---|---|---|---|
| degeneration, 42 ohm | 0.659 (SOURCEP) + 0.532 (SOURCEN) | 1.191 | 0.84 |
| each load, 28.2 ohm | 0.446 (BUF) + 0.288 (VSS) | 0.734 | 0.564 |
| each termination half, 50 ohm | 0.041 + 0.042 | 0.083 | 1.0 |

## Cause

Every head pad was 3.6 um wide, so the via arrays over it held 168 cuts a level on the degeneration and 336 on a load. At 20 ohm a cut that is about 0.12 and 0.06 ohm a level, and four or five levels made up most of each path. Each BUF pad also rose to its drain band on TopMetal1 only as wide as the pad, 0.15 ohm over 25.7 um.

## Fix

- The degeneration's pads are 8 um wide (DEGENERATION_PAD), so each via level holds 408 cuts. SOURCEP is still stacked to TopMetal1 and SOURCEN to the Metal4 sheet, so the bypass feeds and the shorted_degeneration patch apply as before.
- Each load's BUF pad keeps its width, so its dummy strip stays where it was, and carries Via1 only. Metal2 to TopMetal1 then run 10.4 um outward over the dummy (LOAD_PLANE), with 1,056 cuts a level and 253 TopVia1 cuts, and the plane's TopMetal1 is the riser.
- The shared VSS pad carries Metal2 to Metal5 over the strips' inner ends, kept 1.2 um from the BUF planes, and TopMetal1 kept 1.69 um from the risers.
- A head feeds its pad along one edge, so the sideways run in the pad's Metal1 (and in a BUF plane's Metal2 beyond its pad) is now counted as a third of its reach. The old figures left it out.
- Each head's budget is its drawn share of 2 % of its resistor, so a head is over budget exactly when the sum is. The script prints each resistor's sum and stops the build when a resistor, the tails' supply strap or the current ratio is over.

| Resistor | Heads at maximum (ohm) | Both heads | 2 % of the resistor |
|---|---|---|---|
| degeneration, 42 ohm | 0.334 (SOURCEP) + 0.358 (SOURCEN) | 0.692 | 0.84 |
| each load, 28.2 ohm | 0.204 (BUF) + 0.250 (VSS) | 0.453 | 0.564 |
| each termination half, 50 ohm | 0.041 + 0.042 | 0.083 | 1.0 |

The worst current ratio stays 0.901 (the pair's Metal1 stripes) and the tails' supply drop 1.575 mV, both from layout/input_buffer.py with the currents of block_input_buffer at fast_1p32V_85C on the schematic.

## Effect on the response

Magic's extraction of the block alone, before and after, gives each BUF net 7.8 fF more to VSS (16.6 to 24.4 fF), from its plane and wider riser. The degeneration's pads add 2.0 fF to VSS on SOURCEP, 1.4 fF on SOURCEN and 0.3 fF between them (89.7 to 90.0 fF), which the 0.49 pF bypass does not notice.

| Figure | Corner | Before | After |
|---|---|---|---|
| input_buffer_bandwidth (GHz) | slow_1p08V_85C | 13.01 | 12.87 |
| input_buffer_bandwidth (GHz) | typ_1p20V_27C | 15.12 | 14.98 |
| bandwidth.buf_peaking_db | typ_1p20V_27C | 0.69 | 0.67 |
| track.bandwidth_ghz | typ_1p20V_27C | 11.33 | 11.25 |
| track.peaking_db | typ_1p20V_27C | 0.48 | 0.47 |
| track.bandwidth_ghz | slow_1p08V_85C | 8.39 | 8.34 |
| wiring.bandwidth_ghz | slow_1p08V_85C | 8.21 | 8.18 |

The first two rows and the peaking come from `signoff run signoff/input_buffer.toml` (the merged netlist), the rest from `signoff sim signoff/tha.toml` with the sampler and both buffers extracted and the bias and clock driver on their schematics. A scratch build with only the degeneration's pads widened gave 11.33 GHz and 0.48 dB at typ_1p20V_27C and 8.39 GHz at slow_1p08V_85C, so the small loss comes from the BUF planes and none of it from the degeneration.
