# Signal path: track bandwidth with the gate-contact allowance, split by block and by pole

Magic's netlists for this kit set pre_layout=0 on every MOS, which drops the lv cards' allowance for a gate's coupling to its own contacts and first metal. Magic puts back about a tenth of it. It also gives one finger the whole diffusion of a node that several fingers share, on top of every finger's own share. The merged netlists now set pre_layout=1 on every MOS and give each device the junctions that its layout script draws (layout/merge.py). This note splits the track bandwidth on those corrected netlists before any redesign, and records how each lever was weighed.

## Corrected netlists, before the redesign

Track and wiring benches at every corner, and the noise bench for the hold nodes, at commit 6304311 (`signoff sim signoff/tha.toml track`, `wiring` and `noise`). The sampler core and both buffers are extracted and merged, the clock driver and the bias are schematics.

| Corner | Track (GHz) | Track with wiring (GHz) | HOLDP / HOLDN (fF) |
|---|---|---|---|
| typ_1p20V_27C | 9.157 | 8.981 | 286.28 / 286.26 |
| slow_1p08V_m40C | 7.673 | 7.569 | 297.27 / 297.25 |
| slow_1p08V_85C | 7.088 | 6.923 | 297.74 / 297.72 |
| fast_1p32V_85C | 10.107 | 9.837 | 276.46 / 276.45 |

The landed figures without either correction were 11.25, 9.20, 8.34 and 12.73 GHz. With the allowance alone, slow_1p08V_85C gave 6.78 GHz, and the drawn junctions on the hold nodes gave back 0.31 GHz of that. The wiring row (6.92 GHz) and the input buffer's own row (9.84 GHz against 11) fail at slow_1p08V_85C.

## Split by pole

We saved the pins, BUF at the core, HOLD and OUT in a copy of the track deck at each corner and took each stage's ratio in place, so each stage sees its real load and the ratios multiply to the whole response.

| Stage (-3 dB of the ratio) | slow_1p08V_85C | typ_1p20V_27C |
|---|---|---|
| source to pins (50 ohm against the terminated pair) | 14.13 GHz | 14.27 GHz |
| pins to BUF (pair, degeneration zero, load pole) | 19.35 GHz | 22.43 GHz |
| BUF to HOLD (switch into the hold node) | 15.23 GHz | 23.30 GHz |
| HOLD to OUT (follower into 100 fF) | 15.86 GHz | 21.57 GHz |
| whole track response | 7.09 GHz | 9.16 GHz |

The input pole is the lowest one. It is 25 ohm (source against termination) into about 450 fF a side, and about 90 % of that is the pair.

## Split by block

The same decks with pre_layout=0 put back on one block at a time:

| Allowance removed from | slow_1p08V_85C | typ_1p20V_27C | Input pole at slow_1p08V_85C |
|---|---|---|---|
| none | 7.09 GHz | 9.16 GHz | 14.13 GHz |
| input buffer | 7.93 GHz | 10.65 GHz | 22.03 GHz |
| sampler | 7.38 GHz | 9.52 GHz | 14.05 GHz |
| output buffer | 7.44 GHz | 9.56 GHz | 14.09 GHz |

The input buffer's share (0.84 GHz at slow_1p08V_85C) is almost all input pole. The allowance adds about 0.2 fF/um on each side of the pair's gate, and the drain side is multiplied by the Miller factor, so each input gains about 160 fF for the 320 um pair.

The wiring bench's 0.165 GHz at slow_1p08V_85C splits as 0.118 GHz for the core's switch and capacitor paths, 0.020 GHz for the core's clock feeds, 0.023 GHz for the output buffer (half of it the followers' one-end gate poly) and 0.002 GHz for the input buffer (each block's inserted resistances set to 0.1 mohm in turn in a copy of the wiring bench's netlist).

## Levers

Each lever was applied on its own to the corrected netlists (device parameters edited in a copy of the track deck's netlist, wire capacitance left as extracted). Track bandwidth at slow_1p08V_85C and typical, peaking of the whole response at typical, hold common mode at slow_1p08V_m40C and supply current at typical (clock static):

| Lever | slow_1p08V_85C | typ_1p20V_27C | Peaking at typical | Hold CM at slow_1p08V_m40C | Supply at typical |
|---|---|---|---|---|---|
| none | 7.09 GHz | 9.16 GHz | 0.24 dB | 0.197 V | 22.03 mA |
| pair 0.8 times as wide | 7.26 GHz | 9.66 GHz | 0.28 dB | 0.189 V | 21.79 mA |
| pair 0.7 times | 7.29 GHz | 9.88 GHz | 0.28 dB | 0.184 V | 21.63 mA |
| pair 1.2 times | 6.83 GHz | 8.62 GHz | 0.18 dB | 0.201 V | 22.19 mA |
| bypass 24 um (18 um now) | 7.60 GHz | 9.74 GHz | 1.02 dB | 0.197 V | 22.03 mA |
| loads 8 % lower | 7.55 GHz | 9.73 GHz | 0.36 dB | 0.181 V | 22.22 mA |
| tails 8 % wider | 6.98 GHz | 9.15 GHz | 0.26 dB | 0.209 V | 23.11 mA |
| switches and dummies 0.8 times | 6.97 GHz | 9.15 GHz | 0.26 dB | | 22.03 mA |
| switches and dummies 1.25 times | 7.07 GHz | 9.03 GHz | 0.20 dB | | 22.03 mA |
| followers 0.8 times | 7.13 GHz | 9.20 GHz | 0.26 dB | | 21.73 mA |
| followers 1.2 times | 7.02 GHz | 9.08 GHz | 0.22 dB | | 22.27 mA |
| output loads 10 % lower | 7.17 GHz | 9.24 GHz | 0.25 dB | | 22.34 mA |

Blank cells were not run at slow_1p08V_m40C, since those levers do not move the operating point.

- The pair's width is the only lever on the input pole. A narrower pair needs more gate drive at the same current, so the tails lose headroom at 1.08 V and the hold common mode falls under 0.19 V at slow_1p08V_m40C. It has to come with wider tails, which cost power at typical.
- Lower loads raise the BUF pole and the switch's overdrive, but at the same current the hold common mode falls with them.
- The bypass buys bandwidth at every corner but peaks at typical and fast, where the poles sit higher than the fixed zero.
- The switch is at its optimum at the new hold-node capacitance. A 10 % change either way moved the redesigned path by less than 0.05 GHz.
- The followers hardly matter. Narrower ones take capacitance off the hold node and lose as much at the output.
- Raising the degeneration with the bypass held costs no power and little peaking. The zero stays where the bypass puts it while the low-frequency gain falls, so the response is lifted near the band edge relative to its reference. The held amplitude falls by about 1 dB and SFDR rises.
- The core's switch and capacitor paths are worth 0.12 GHz at most. They sit at 1.3 to 1.9 ohm at the maximum figures against 2 ohm, and lowering them means redrawing the matched core, so they were left.

## Chosen combination

Combinations were run at every corner (same method), and the sfdr bench at typical and slow_1p08V_m40C on the two best:

| Pair | Bypass | Loads | Tails | Degeneration | Track, typ / m40 / 85 / fast (GHz) | Peaking typ / fast (dB) | Hold CM m40 | Power at typical |
|---|---|---|---|---|---|---|---|---|
| 0.8 | 21 um | 0.95 | 1.1 | 42 ohm | 10.32 / 8.35 / 7.66 / 11.63 | 0.74 / 0.74 | 0.194 V | 33.96 mW |
| 0.8 | 22 um | 0.95 | 1.1 | 42 ohm | 10.41 / 8.44 / 7.74 / 11.73 | 0.88 / 0.87 | 0.194 V | not run |
| 0.8 | 18 um | 0.95 | 1.1 | 1.2 times | 10.77 / 8.58 / 7.86 / 12.20 | 0.82 / 0.85 | 0.194 V | 33.96 mW |
| 0.8 | 18 um | 0.95 | 1.084 | 1.2 times | 10.78 / 8.62 / 7.89 / 12.19 | 0.81 / 0.84 | 0.192 V | 33.71 mW |

The last row was taken: a 256 um pair, 103 tail fingers (824 um), 26.9 ohm loads and 50.5 ohm degeneration with the 18 um bypass kept. The sfdr bench gave 52.06 dBc at typical with it, and 47.3 dBc at slow_1p08V_m40C with 105 tail fingers. The input buffer's own response to BUF in the full deck rose from 9.93 to 11.72 GHz at slow_1p08V_85C. The drawn block's figures are in input_buffer-allowance-redesign.md and the datasheet.
