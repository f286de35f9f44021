# Fault single_vias: the wiring row no longer sees the landed core's single cuts

## What was seen

The planted fault draws the core with the wiring it first landed with: one cut a level between each hold node and its capacitor (29 ohm at target), one Via1 and one Via2 on each buffer stripe and 0.36 um Metal3 buffer lines fed from the left edge. With only the core drawn, the wiring bench gave 6.52 GHz with it at slow_1p08V_85C, against the 7 GHz row. With the output buffer drawn the same patch gave 7.01 GHz, and with the input buffer drawn too, 7.10 GHz (signoff sim of the wiring bench in a scratch copy with the patch applied). Once the core's clock feeds were inserted as well it gave 7.06 GHz, where the intact design gives 8.17 GHz.

## Cause

The drawn buffers came out faster than their schematics with estimated loads. Magic's netlists carry the MOS cards' post-layout overlap (pre_layout=0), the follower's input is 42 fF of extracted gate load against 63 fF on the schematic, and the output buffer's loads were shortened to meet its own row. The single cuts still cost the track bandwidth 1.1 GHz (13 %), but the channel now has the margin to absorb them.

## Fix

The fault stays the landed core's drawing and is caught by the core's own path budgets in signoff/sampler.toml (each hold capacitor's connection at most 2 ohm, 64 ohm with the fault). We did not make the patch worse than the slip it stands for, and no budget or row was changed for it. The wiring row still gates the channel's bandwidth with the drawn wiring at every corner.
