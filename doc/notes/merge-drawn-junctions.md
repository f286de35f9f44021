# Merge: the kit's gate-contact allowance and the drawn junctions

## What was seen

With `pre_layout=1` put back on every MOS of the three merged netlists, the track bandwidth at slow_1p08V_85C fell from 8.34 to 6.78 GHz (track bench, commit 061f642). Magic's netlists set `pre_layout=0`, which shortens the lv cards' overlap and charge lengths, and Magic extracts only about a tenth of the coupling that the cards then leave out.

Magic also gave the first finger of each charge dummy the hold node's whole diffusion (as=28.5 um2, ps=158.6 um) on top of every finger's own share, so each hold node carried about 49 um2 of junction against 25.8 um2 drawn.

## Fix

- layout/merge.py writes `pre_layout=1` on every merged MOS and keeps Magic's own gate couplings on top, about 10 % over.
- Each layout script lists every device's drawn junctions and each diffusion net's drawn total (kit.row_junctions). The merge gives each device its drawn ad, as, pd and ps, and fails when a device has no entry, an entry has no device, or a net's total is more than 5 % off the drawing. With the drawn junctions the track bandwidth at slow_1p08V_85C rose from 6.78 to 7.09 GHz (commit 6304311).

## Planted faults

Two faults stopped building once the merge checked the drawing, because each patched the layout's wiring but left the listed devices as they were:

- shorted_footer removes one footer and wires that follower's drain to VSS. The output buffer now lists the junctions of the devices that each half draws, and the patch names the follower's drain VSS there as well.
- shorted_degeneration joins the pair's sources. Its patch now also takes every tail drain to the SOURCEP bus, so the drawing matches the joined schematic (input_buffer-allowance-redesign.md).

Both builds pass the merge, and both faults are caught (fault runs at commit d0655ed).
