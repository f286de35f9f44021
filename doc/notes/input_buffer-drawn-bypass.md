# Input buffer: the bypass once the block is drawn

## What was seen

With the drawn block in every row and the bypass still 21 um (0.66 pF), the response peaked more than on the schematic, and SFDR fell by about 0.5 dB:

| Figure | Corner | Schematic | Drawn, 21 um bypass |
|---|---|---|---|
| bandwidth.source_to_buf_bandwidth_ghz | slow_1p08V_85C | 12.37 | 13.71 |
| bandwidth.buf_peaking_db | typ_1p20V_27C | 0.48 | 1.23 |
| track.bandwidth_ghz | slow_1p08V_85C | 7.88 | 8.49 |
| track.peaking_db | typ_1p20V_27C | | 0.87 |
| sfdr.sfdr_dbc | slow_1p08V_m40C | 46.7 | 46.22 |
| sfdr.sfdr_dbc | typ_1p20V_27C | 50.5 | 50.18 |

The schematic column is the schematic without its well and BUF wire estimates (bandwidth bench) or the README's figures (track and sfdr). The drawn column is signoff sim with the merged netlist.

## Cause

The extracted netlist has 90 fF between SOURCEP and SOURCEN (the Metal4 sheet, the feeds and the trunks) and about 250 fF from each source node to VDD, mostly the tails' drain stripes beside their supply stripes. A differential signal sees the latter as about 125 fF across the degeneration, so the wiring adds about 0.2 pF to the bypass. The 125 fF from each pair half's drain band to its source band works the other way: without it the bandwidth at typical would be 18.3 GHz rather than 15.8 GHz. The wells' 45 fF moved the peaking by only 0.06 dB.

## Fix

The bypass cmim goes from 21 um to 18 um (about 0.49 pF), in the schematic and the layout, so the total across the degeneration is near the 0.66 pF that was chosen for 0.6 dB of SFDR:

| Figure | Corner | Drawn, 18 um bypass |
|---|---|---|
| bandwidth.source_to_buf_bandwidth_ghz | every corner | 13.25 to 16.51 (slow_1p08V_85C lowest) |
| bandwidth.buf_peaking_db | every corner | 0.35 to 0.75 (typ_1p20V_27C highest) |
| track.bandwidth_ghz | slow_1p08V_85C | 8.14 |
| track.peaking_db | typ_1p20V_27C | 0.43 |
| sfdr.sfdr_dbc | slow_1p08V_m40C | 46.67 |
| sfdr.sfdr_dbc | typ_1p20V_27C | 50.62 |

These runs had the output buffer on its schematic. With it drawn as well, track gives 8.72 GHz at slow_1p08V_85C and 0.55 dB of peaking at typical, and sfdr 46.73 dBc at slow_1p08V_m40C. The BUF wires to the sampler are not in any of these runs, because they move from the input buffer's schematic to circuit/track_hold.spice.
