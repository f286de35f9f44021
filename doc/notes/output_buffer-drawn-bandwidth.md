# Output buffer: the drawn block missed its own 15 GHz row

The block's own row holds the bandwidth from the hold nodes to the outputs, into 100 fF, to at least 15 GHz at every corner. The schematic gave 15.8 GHz at slow_1p08V_85C with its estimates of 17 fF of well and 5 fF of wire on each output.

## What was seen

With the stripe coupling mended (output_buffer-stripe-coupling.md), the merged extraction with the drawn wells gave 14.99 GHz at slow_1p08V_85C (signoff sim, loads already shortened to 4.4 um). The drawn load on each output is the well, 20.0 fF from its 71.3 um2 and 34.7 um of edge, and 13.0 fF of coupling to the drain. The 5 fF wire estimate is gone from the block, since the wire to the next stage now belongs to the top level.

Removing one load at a time from that netlist, in scratch decks at slow_1p08V_85C:

| Change | Bandwidth |
|---|---|
| as extracted, with the wells | 14.99 GHz |
| without the coupling to the drain | 16.43 GHz |
| without the wells | 17.03 GHz |
| half the follower's drain junction | 15.74 GHz |
| the MOS cards' pre-layout overlap (pre_layout=1) | 15.62 GHz |

## Cause

The schematic's margin was about 0.8 GHz, and the layout adds about 10 fF that no estimate held: the Metal1 coupling inside the follower and 3 fF more of well, the corner term that the old estimate left out. Magic's netlist also sets pre_layout=0, which takes the MOS cards' overlap allowance out, because extraction supplies its own. The gate-to-source overlap feeds forward in a follower, so that change alone costs about 0.6 GHz.

No layout lever is left that is large enough. The well is set by the device, and the remaining coupling belongs to the contacted fingers.

## Fix

We raised the follower's current and matched its fingers to the footer's:

- The loads went from 4.9 um to 4.0 um of length (167.9 ohm to 138.6 ohm in the kit's PCell), so each side draws 2.26 mA at typ_1p20V_27C instead of 2.0 mA.
- Each follower went from 100 um in ten 10 um fingers to 96 um in twelve 8 um fingers, the footer's own. The bandwidth is the same within 0.05 GHz, and the stripes of follower and footer now line up, so six drain stripes share the current instead of five.

| Loads, followers | Bandwidth at slow_1p08V_85C (merged extraction, scratch decks) |
|---|---|
| 4.4 um, 100 um | 14.99 GHz |
| 4.2 um, 100 um | 15.42 GHz |
| 4.0 um, 100 um | 15.89 GHz |
| 4.0 um, 96 um | 15.91 GHz |

The drawn block then gives, on the merged extraction with its wells (signoff run signoff/output_buffer.toml):

| | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| bandwidth_ghz | 22.26 | 17.05 | 15.93 | 28.61 |
| gain at 100 MHz | 0.662 | 0.624 | 0.606 | 0.688 |

The costs, from block_output_buffer and the sfdr bench on the schematic:

- power at typ_1p20V_27C rises from 31.9 to 32.5 mW;
- the buffer's gain falls by 4 to 5 %, and its own HD3 at slow_1p08V_m40C from -60.4 to -59.6 dBc, against the 56 dBc budget;
- the follower current at fast_1p32V_85C rises to 3.60 mA a side, which the drawn straps carry with a worst ratio of 0.83.

The channel's SFDR stays at 50.5 dBc at typ_1p20V_27C and 46.7 dBc at slow_1p08V_m40C.
