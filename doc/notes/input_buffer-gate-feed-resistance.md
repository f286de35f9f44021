# Input buffer: the pair's gate feed is missing from the wiring figures

## What was seen

`make rc_extraction` at commit afad302 (doc/records/rc_extraction.csv) ran the track deck at slow_1p08V_85C on Magic's resistance extraction of the three drawn blocks. Each RC run took 14 to 15 s with the extraction, and the whole target about 64 s with its own `make layout`.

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

Not drawn yet. The layout script must list the gate feed among its paths, with the gates spread along the bar, so that the wiring bench inserts it, and the feed must be drawn with far less resistance: a via array in place of the single Via1, a wider riser, and the bar fed at its middle. `make rc_extraction` is then run again on the final design.
