# Input buffer: resized for the gate-contact allowance

The input buffer is a PMOS pair with capacitively bypassed degeneration, resistive loads to VSS and a 50 ohm termination a side. Once the merged netlists carried the kit's gate-contact allowance (pre_layout=1) and each device's drawn junctions, the pair was narrowed, the current, loads and degeneration were reset around it, and the block was redrawn.

## What was seen

With the allowance, the buffer's own row failed at both slow corners and the wiring row failed at slow_1p08V_85C. These runs are `signoff sim` on the netlists just before this change, with the input buffer, the sampler core and the output buffer extracted and merged, and the bias and clock driver as schematics:

| Figure | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| bandwidth.source_to_buf_bandwidth_ghz (at least 11) | 11.63 | 10.41 | 10.10 | 12.38 |
| track.bandwidth_ghz (at least 7) | 9.16 | 7.67 | 7.09 | 10.11 |
| wiring.bandwidth_ghz (at least 7) | 8.98 | 7.57 | 6.92 | 9.84 |
| block_input_buffer hold_common_v | 0.243 | 0.196 | 0.213 | 0.267 |

sfdr at typ_1p20V_27C gave 50.31 dBc and 32.54 mW.

## Cause

The allowance adds about 0.2 fF/um a side between a PMOS gate and its own contacts. With it, each half of the 320 um pair has 135 fF of gate capacitance at typical (cgg at the operating point). Against the 50 ohm source in parallel with the 50 ohm termination, that puts the input pole at 14.3 GHz at typical and 14.1 GHz at slow_1p08V_85C. We read the pole as the -3 dB point of the pins' voltage against the source, in a copy of the track deck run by hand with ngspice on the same merged netlists. The pole is in series with the BUF node and the sampler, so the buffer's own row and the track rows fall with it. Lower loads alone would speed up BUF, but at the same current 26.9 ohm loads would take the hold common mode at slow_1p08V_m40C from 0.196 V to about 0.187 V, under 0.19 V.

## Fix

The pair is narrowed to cut its input and Miller capacitance. The current, the loads and the degeneration are then reset together around it:

| Device | Before | After | Reason |
|---|---|---|---|
| Pair, each half | 320 um, 64 fingers of 5 um, L 0.13 um | 256 um, 64 fingers of 4 um | cgg 110 fF at typical, input pole 17.3 GHz at typical and 17.2 GHz at slow_1p08V_85C |
| Half tails | 760 um, 95 fingers of 8 um, L 0.2 um | 824 um, 103 fingers of 8 um | 9.1 mA a half at typical, so the lower loads keep the hold common mode at 0.19 V or more |
| Loads | rppd 20 um by 1.9 um, 28.2 ohm | 21 um by 1.9 um, 26.9 ohm | a faster BUF node |
| Degeneration | rppd 10 um by 1.33 um, 41.6 ohm | 10 um by 1.6 um, 48.6 ohm | the bypass zero moves lower and lifts the band edge without a larger cmim |
| Bypass, termination, centre tap | | unchanged | |

The resistances are the kit's rppd at typical: 260 ohm a square and 35 ohm um for each head. At typical the pair runs at 36 uA/um and gm/ID 5.8, and the tails at 0.31 V source-drain and gm/ID 7.2.

The bypass stays at 18 um. In the hand-run copy of the track deck, a 20 um cmim (0.11 pF more) gave 8.19 GHz rather than 8.01 GHz at slow_1p08V_85C, and 1.18 dB rather than 0.88 dB of peaking at typical.

The drawing keeps its structure: mirrored pair halves with a dummy at each row end, both tails interdigitated in two rows in one VDD well, loads and termination as strips with dummy strips, and both cmims on the axis. Three things changed:

- A 4 um row is narrower than two TopMetal1 bands of 1.68 um at their 1.64 um spacing. The source band now stands over the body tie, and the source stripes' Metal2 runs up into it. The drain band stays over the row, so it does not cover the gate bar.
- The tail rows grew from 56.6 um to 61.2 um, so both source trunks move 2.4 um outward to keep TopMetal1 spacing to the tail plates.
- The loads are 1 um taller, so they start 1 um lower to keep their gap to the pair.

Each pair well is now 200.6 um2 with 80.8 um of edge, 42.3 fF at 0.89 V (235.1 um2, 82.8 um, 45.0 fF at 0.84 V before). The operating-point constants of layout/input_buffer.py come from block_input_buffer on the drawn block at fast_1p32V_85C (22.19 mA) and from the bandwidth bench at typical (sources at 0.886 V).

## Wiring

`make layout` prints these at the kit's maximum figures and the currents of fast_1p32V_85C, at commit cd1f875 with the pair's gate feed redrawn (doc/notes/input_buffer-gate-feed-resistance.md):

| Path | Maximum | Budget |
|---|---|---|
| degeneration, both heads | 0.705 ohm | 0.972 ohm (2 %) |
| each load, both heads | 0.433 ohm | 0.538 ohm (2 %) |
| each termination half, both heads, with the run from the pin | 0.670 ohm | 1 ohm (2 %) |
| each pair half's gate feed, fingers' poly included | 2.404 ohm | 2.5 ohm |
| each tail's supply path | 0.146 ohm | 0.180 ohm |
| tails' supply drop | 1.621 mV | 2 mV |
| worst current ratio | 0.963 (pair Metal1 stripe, 0.347 of 0.360 mA) | 1 |

The pair's Metal1 stripes can't be widened at the 0.51 um pitch, so the tails have about 4 % of current left before that ratio reaches 1.

`signoff run signoff/input_buffer.toml` at commit b53dec2 ended SIGNOFF PASS: DRC clean, LVS match, 10,786 um2 and 1,266.5 fF of extracted wiring. With the gate feed redrawn (commit cd1f875), `signoff run signoff/input_buffer.toml --only drc,lvs,pex` passes with 1,284.1 fF.

## Results

Every figure below is from `signoff sim` with the input buffer, the sampler core and the output buffer extracted and merged, and the bias and clock driver as schematics. The figures are from commit cd1f875, with the pair's gate feed redrawn and the buffer's own bench loading BUF through the top level's wires. The sfdr figures are from commit b53dec2 and were not run again.

| Figure | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| bandwidth.source_to_buf_bandwidth_ghz | 14.42 | 12.27 | 11.82 | 15.62 |
| bandwidth.buf_peaking_db | 1.17 | 0.65 | 0.48 | 1.15 |
| track.bandwidth_ghz | 10.83 | 8.65 | 7.93 | 12.24 |
| track.peaking_db | 0.85 | 0.33 | 0.19 | 0.88 |
| wiring.bandwidth_ghz | 10.41 | 8.43 | 7.62 | 11.57 |
| block_input_buffer hold_common_v | 0.245 | 0.191 | 0.207 | 0.272 |
| block_input_buffer input_supply_ma | 18.24 | 13.11 | 14.10 | 22.19 |
| block_input_buffer tail_vsd_min_v | 0.268 | 0.124 | 0.146 | 0.443 |
| block_input_buffer buf_hd3_dbc | -52.54 | -47.69 | -48.62 | -51.32 |
| sfdr.sfdr_dbc | 52.01 | 47.31 | not run | not run |
| sfdr.power_mw | 33.74 | 22.01 | not run | not run |

At commit b53dec2 the buffer's own bandwidth was 14.95, 12.69, 12.30 and 16.26 GHz, the track bandwidth 10.97, 8.76, 8.02 and 12.42 GHz, and the wiring bandwidth 10.73, 8.63, 7.81 and 12.03 GHz, at the same corners in the same order. The wiring figures then held no gate feed.

The hold common mode at slow_1p08V_m40C keeps 1 mV over 0.19 V, so the loads stay at 21 um. Power at typical is 33.74 mW, under the 34 mW that leaves 1 mW of the 35 mW row for the clock driver's drawn wiring.

Note that the peaking at typical rose from 0.24 to 0.85 dB on the track bench. No row bounds it.

## Planted fault

The merge now matches every drawn device to the netlist, so shorted_degeneration also sends every tail finger's drain to the SOURCEP bus in the drawing. Without that, the drawn junctions of the SOURCEN tail matched no device and the faulted copy did not build. On the faulted copy, block_input_buffer gives -40.4 dBc of HD3 at BUF at typical and a gain of 1.27. The model bench gives 38.74 dBc at typical against the 40 dBc of model_sfdr_typical (the transistors 39.59 dBc), so the fault is still caught, by 1.26 dB. The patch was regenerated again for the gate feed at commit cd1f875, and on that faulted copy the model bench gives 38.74 dBc (the transistors 39.61 dBc).

## Model agreement

The model bench on the new block misses model_nyquist_agreement at both slow corners: 2.62 dB at slow_1p08V_m40C and 2.32 dB at slow_1p08V_85C against 2 dB (0.38 dB at typical, 0.07 dB at fast_1p32V_85C). On the netlists before this change the bench failed at both slow corners instead, because its pole-zero fit missed the response by 2.19 % and 2.35 % against 2 %. The model is not changed here.

The model's input pair was then rewritten with a source node a side (model-nyquist-slow-corner.md). On this block it meets model_nyquist_agreement at every corner, with at most 0.94 dB at fast_1p32V_85C (model bench of `make records` at commit 2427d9b), and on the faulted copy it reads 39.71 dBc at typical, so shorted_degeneration is caught by 0.29 dB (fault run of `signoff run signoff/tha.toml --only faults` at commit d0655ed).
