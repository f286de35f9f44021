# Input buffer: the pair's gate feed is missing from the wiring figures

## What was seen

`make rc_extraction` at commit afad302, before the input buffer was resized, ran the track deck at slow_1p08V_85C on Magic's resistance extraction of the three drawn blocks. Each RC run took 14 to 15 s with the extraction, and the whole target about 64 s with its own `make layout`.

| Netlists | Track bandwidth |
|---|---|
| merged, capacitance only (track row) | 6.779 GHz |
| merged, with the layout scripts' paths at target (wiring bench) | 6.616 GHz |
| Magic's own, capacitance only | 7.326 GHz |
| Magic's own, with resistance | 6.427 GHz |
| Magic's own, resistance in the input buffer only | 6.251 GHz |
| Magic's own, resistance in the sampler only | 7.570 GHz |
| Magic's own, resistance in the output buffer only | 7.319 GHz |

The extractor's resistance costs 0.90 GHz, where the scripts' paths cost 0.16 GHz. Nearly all of it is in the input buffer.

The sampler's gain of 0.24 GHz is not resistance. Magic's RC netlist drops the node lump that its capacitance-only netlist puts on each charge dummy's first finger (as=28.5 um2 and ps=158.6 um on the hold node), and the kit then computes that finger's own small junction.

## Cause

In scratch runs of the same deck, each net's extracted resistors in the input buffer were shorted in turn (the other blocks capacitance only):

| Resistance shorted | Track bandwidth |
|---|---|
| none | 6.25 GHz |
| INP and INN | 7.22 GHz |
| BUFP and BUFN | 6.35 GHz |
| VDD and VSS | 6.29 GHz |
| CENTRE | 6.26 GHz |
| SOURCEP and SOURCEN | 6.22 GHz |

The path is the pair's gate feed. Magic puts all 64 gates of each half on one node, 20.7 ohm from the INP label at the termination. By hand at the kit's target figures the feed is 31 um of 1 um Metal2 (2.7 ohm), a 33 um riser of 0.4 um Metal2 (7.3 ohm), a single Via1 cut (9 ohm), 2 um of Metal1 (0.6 ohm), and the 32.5 um Metal1 bar of 0.34 um over the gates (10.5 ohm end to end, 3.5 ohm for gates spread evenly along it). That is about 23 ohm to the average gate and 30 ohm to the far one. layout/input_buffer.py lists no path for it, so the wiring bench inserts nothing there.

The other paths agree within the spread of the kit's figures. Magic's own values between the nodes named, each group of terminals joined together, against build/wiring/sampler.json at target:

| Path | Magic | Layout script |
|---|---|---|
| HOLDP switch's hold side to its capacitor | 1.44 ohm | 1.85 ohm (hold path 1.20, capacitor 0.65) |
| BUFP to its switch | 1.40 ohm | 1.01 ohm |
| BUFN to its switch | 1.73 ohm | 1.26 ohm |
| PHI to one switch's gates | 7.39 ohm | 8.25 ohm |
| PHIB to one charge dummy's gates | 28.7 ohm | 31.2 ohm |

Magic's wire resistors are plain resistors at its own sheet values, with neither the temperature coefficient nor the corner's scaling that the kit's Rparasitic applies. Its figure at slow_1p08V_85C is therefore on the low side. Magic also gives no resistance to a gate's own poly, which the output buffer's follower gate path holds (1.5 ohm extracted against 14.6 ohm computed).

## Effect on the signed-off netlists

A Rparasitic ahead of each pair half's gates in the wiring bench's own netlist, at slow_1p08V_85C (scratch runs):

| Gate feed | Track bandwidth with wiring |
|---|---|
| none (wiring bench) | 6.62 GHz |
| 7.3 ohm | 6.22 GHz |
| 12.8 ohm | 5.92 GHz |
| 20.7 ohm | 5.51 GHz |

## Fix

The feed is redrawn at commit cd1f875, the same way in both halves, which stay mirror images:

- The Metal1 gate bar is widened downward, and three rows of Via1 (64 cuts each, one under every gate) join it to a Metal2 plate 1.9 um tall that runs the length of the bar. The rows start one row pitch below the gate contacts, so the plate keeps 0.735 um from the drain stripes' ends and the drain band.
- A riser of Metal2 and Metal3, 5 um wide with full Via2 arrays, climbs from the pin to the plate. It stands 4 um outside the load's BUF plane and meets the plate about 4 um outward of the bar's middle.
- The INP (INN) label sits on Metal2 at the riser's foot. A Metal2 and Metal3 run, 3 um tall, goes on from there to the termination pad, so the run belongs to the termination's path and not to the gates'.

layout/input_buffer.py lists the feed as the path `pair INP gate feed` (and `pair INN gate feed`) on the pair's gate. It holds the riser, its Via2 cuts, the plate spread along the bar, the 192 Via1 cuts, the bar's Metal1 up to the contacts, the 64 poly contacts and each finger's own poly from the bar to a third of its width (0.3 um plus 4/3 um, 64 in parallel). The budget is 2.5 ohm at the maximum figures, a tenth of the 25 ohm that drives the input pole, and `make layout` fails above it. The fingers' poly alone is 1.53 ohm at maximum, so 2 ohm would leave less than the 64 contacts and the Via1 rows need.

| Path at the kit's figures | Target | Maximum |
|---|---|---|
| gate feed, fingers' poly included | 2.034 ohm | 2.404 ohm |
| gate feed without the fingers' poly | 0.660 ohm | 0.873 ohm |
| fingers' poly | 1.374 ohm | 1.531 ohm |
| termination INP head, with the run | 0.411 ohm | 0.627 ohm |

The wiring bench now inserts 38 paths, the two gate feeds among them.

### Extraction

Magic's resistance extraction gives 0.817 ohm from the label to the gates in each half, against 20.72 ohm (INP) and 20.78 ohm (INN) for the drawing at commit 6f4db09. The script's figure without the poly is 0.660 ohm at target, and Magic gives no resistance to a gate's own poly. To the INP termination head Magic gives 1.316 ohm, where the script lists 0.411 ohm. Most of the difference is the head's own poly contacts, which the rppd model already holds: on the drawing at 6f4db09, with the label in the middle of the pad, Magic gave 0.917 ohm where the script listed 0.033 ohm. The old figures come from a scratch `signoff extract sweeps/rc.toml input_buffer` of that drawing.

The track deck at slow_1p08V_85C on Magic's netlists, before (scratch runs on the drawing at 6f4db09) and after (doc/records/rc_extraction.csv at commit cd1f875):

| Netlists | Before | After |
|---|---|---|
| Magic's own, capacitance only | 8.257 GHz | 8.167 GHz |
| Magic's own, resistance in the input buffer only | 7.192 GHz | 7.968 GHz |
| Magic's own, resistance in all three blocks | not run | 8.208 GHz |
| merged, capacitance only (track row) | 8.015 GHz | 7.929 GHz |
| merged, with the layout scripts' paths (wiring bench) | 7.808 GHz | 7.615 GHz |

The input buffer's extracted resistance now costs 0.20 GHz, where it cost 1.07 GHz. The wiring bench, now with the gate feeds, costs 0.31 GHz against the track row. A first `make rc_extraction` on the same drawing, before it was committed, gave 7.957 GHz and 8.208 GHz for the two resistance rows, so Magic's figures move by about 0.01 GHz from run to run.

### Signal path at every corner

`signoff sim signoff/tha.toml track wiring`, with the input buffer, the sampler core and the output buffer extracted and merged:

| Figure | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| track.bandwidth_ghz at 6f4db09 | 10.971 | 8.758 | 8.015 | 12.415 |
| track.bandwidth_ghz at cd1f875 | 10.828 | 8.653 | 7.929 | 12.239 |
| wiring.bandwidth_ghz at 6f4db09, feed not listed | 10.725 | 8.625 | 7.808 | 12.025 |
| wiring.bandwidth_ghz at 6f4db09, feed listed (scratch) | 8.720 | 7.560 | 6.487 | 9.035 |
| wiring.bandwidth_ghz at cd1f875 | 10.405 | 8.433 | 7.615 | 11.568 |

The scratch row lists the old feed by hand in a copy of the script: 31 um of 1 um Metal2, the 0.4 um riser, one Via1 cut, the Metal1 bar fed from its end, the contacts and the poly, 24.4 ohm at target. With it the wiring row misses its 7 GHz at slow_1p08V_85C.

The price is capacitance. In Magic's capacitance-only netlist INP has 18.77 fF to ground (11.63 fF before), 8.70 fF to BUFN (4.40 fF) and 10.62 fF to SOURCEP (10.01 fF). INN has 0.58 fF less to ground than INP, because the left run crosses the substrate line. The buffer's own row (`signoff sim signoff/input_buffer.toml bandwidth`, which carries no wiring resistance) sees only the capacitance:

| source_to_buf_bandwidth_ghz | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| 6f4db09 | 14.721 | 12.533 | 12.069 | 15.952 |
| cd1f875 | 14.418 | 12.270 | 11.820 | 15.623 |

### Drawings weighed

Scratch runs at slow_1p08V_85C (track and wiring benches) on the drawings tried on the way. The first drawing's riser was Metal2 to Metal5, 2 um from the BUF plane, under a 2.3 um plate whose first Via1 row stood over the gate contacts:

| Drawing | INP to ground | INP to BUFN | Track | Wiring |
|---|---|---|---|---|
| first drawing | 20.54 fF | 11.36 fF | 7.884 GHz | 7.581 GHz |
| riser on Metal2 and Metal3 only | 17.79 fF | 10.60 fF | 7.904 GHz | 7.593 GHz |
| and 4 um from the BUF plane | 18.41 fF | 9.74 fF | 7.912 GHz | 7.600 GHz |
| and the Via1 rows a pitch lower, plate 1.9 um | 18.54 fF | 8.69 fF | 7.930 GHz | 7.615 GHz |
| and three Via1 rows (drawn) | 18.77 fF | 8.70 fF | 7.929 GHz | 7.615 GHz |

In Magic's extraction, Metal4 and Metal5 on the riser added 2.75 fF to ground and saved only 0.13 ohm. Of the 4.3 fF that the feed adds between INP and BUFN, about 1.1 fF goes with the plate's height (a 0.5 um plate with one Via1 row gave 7.56 fF) and 0.8 fF with the riser's distance from the BUF plane (8 um gave 7.88 fF), in extraction-only scratch runs. The rest stayed with every plate tried. Plates of 0.79 um and 1.2 um, with one or two Via1 rows, moved the wiring row by less than 0.01 GHz, so the plate keeps its height and the feed its margin under the budget.
