# Input buffer: the pair's wells on the source nodes

## What was seen

Each half of the input pair (xpairp, xpairn) sits in its own n-well with its body on its source node, SOURCEP or SOURCEN. Neither the PSP cards nor Magic's extraction carry that well's junction to the substrate, so the source nodes missed a load (design review finding 20). The output buffer already estimates the same junction for its followers.

## Estimate

We took a plausible drawn well for 64 fingers of 5 um at L = 0.13 um, from the kit's layout rules (SG13G2_os_layout_rules.pdf):

- The contacted poly pitch is 0.13 + 0.11 + 0.16 + 0.11 = 0.51 um: gate, Cnt.f, Cnt.a, Cnt.f. The inner diffusion is 0.38 um and the outer one 0.34 um (Cnt.f, Cnt.a, Cnt.c), the z2 and z1 of the kit's models. One row of active is 2 x 0.34 + 64 x 0.13 + 63 x 0.38 = 32.94 um by 5 um.
- NW.c: 0.31 um of well around the P+ active.
- The body needs an N+ tie in the well. It runs along the long side away from the gate contacts: 0.25 um past the active (the 0.18 um endcap of Gat.c and 0.07 um of Gat.d), 0.30 um wide (one contact, Cnt.a and Cnt.c), and enclosed by 0.24 um (NW.e).

The well is then 33.56 um by 6.10 um: 205 um2 with 79 um of edge. The kit's isolation-box outer junction (ddnwpsub in diodes.lib), simulated at the sources' DC voltage, gives:

- 42 fF at 0.84 V at typ_1p20V_27C: 8.8 fF of area, 29.4 fF of edge and 4.2 fF of the model's fixed corner term;
- 39 to 44 fF over the corners and their 0.78 to 0.88 V.

Each source node now carries 42 fF to VSS. A pair folded into two rows of 32 fingers would cut the edge to about 60 um and the capacitance by about a fifth.

The same model gives 22.4 fF, not 17 fF, for the output buffer's own estimate (90 um2 and 39 um of edge at 0.86 V). Its area and edge alone give 18.3 fF. That estimate was left as it is, but is probably about 5 fF low a side.

## What it moves

The load sits on each source to VSS. Differentially it acts like about 21 fF across the degeneration, which adds to the 0.66 pF bypass. It therefore raises the bandwidth a little and adds peaking, as more bypass would.

| figure | corner | before | after |
|---|---|---|---|
| track bandwidth_ghz (extracted core) | slow_1p08V_85C | 7.8715 | 7.9220 |
| track peaking_db | slow_1p08V_85C | 0.024 | 0.042 |
| source_to_buf_bandwidth_ghz | typ_1p20V_27C | 13.800 | 13.872 |
| | slow_1p08V_m40C | 12.492 | 12.558 |
| | slow_1p08V_85C | 12.237 | 12.301 |
| | fast_1p32V_85C | 14.537 | 14.622 |
| peaking_db (block_input_buffer) | typ_1p20V_27C | 0.376 | 0.429 |
| hold_hd3_dbc, phase | typ_1p20V_27C | -50.920, -156.36 deg | -50.873, -156.43 deg |
| | slow_1p08V_m40C | -46.967, -151.97 | -46.949, -152.19 |
| | slow_1p08V_85C | -47.815, -156.43 | -47.799, -156.64 |
| | fast_1p32V_85C | -49.525, -163.48 | -49.485, -163.48 |

"Before" is after the finger change (input_buffer-finger-width.md). The track row was 7.8649 GHz before any of this work and is now 7.922 GHz against at least 7 GHz. On the schematic, the track bandwidth at slow_1p08V_85C is 8.34 GHz (8.29 GHz before any of this work). The bypass comment's "8.0 GHz" was already stale and now gives both figures.
