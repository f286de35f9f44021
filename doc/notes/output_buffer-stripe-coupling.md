# Output buffer layout: stacked stripes load the output with the drain

Each follower's source stripes carry the output, and its drain stripes sit between them. The drain goes to VSS through a footer of under 10 ohm, so any capacitance between the two stripe sets loads the output as if it went to ground.

## What was seen

The first drawing put Metal1, Metal2 and Metal3, 0.29 um wide with full Via1 and Via2 columns, on every diffusion stripe of both devices, to carry the stripe currents of design review finding 28. Magic extracted 60.7 fF from each output to its follower's drain. On the unmerged extraction, without the wells, the block's own bandwidth fell far below the schematic's (signoff sim signoff/output_buffer.toml bandwidth, followers of 100 um, loads of 4.9 um):

| Netlist | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| schematic, no well and no wire load | 28.16 GHz | 21.07 GHz | 19.73 GHz | 37.99 GHz |
| extracted, full stacks | 16.17 GHz | 12.51 GHz | 11.60 GHz | 20.39 GHz |

## Cause

Source and drain stripes alternate at the 0.51 um contacted pitch, so the follower has 100 um of side-by-side run. With 0.29 um on every level the stripes are 0.22 um apart, where Magic's sidewall rules give about 0.18 fF/um on Metal1 and 0.22 fF/um on Metal2 and Metal3. Three levels of that make the 60 fF.

## Fix

A stripe collects its current evenly along its length, so it only needs the stack near the end where the current leaves. The follower's drain stripes leave at the bottom, into the footer, and its source stripes at the top, into the output plate. Each drain stripe is stacked (0.21 um on each level) on its lower half only, and each source stripe on its upper half, and the other half keeps the kit's 0.16 um of Metal1. Output and drain metal then never run side by side above Metal1, and on Metal1 they are 0.33 um apart. The Metal1 alone carries at most half a stripe's current, 0.30 mA against 0.36 mA at fast_1p32V_85C.

The output's coupling to the drain fell to 13.0 fF, and the unmerged extraction gave 16.04 GHz at slow_1p08V_85C without the wells. What is left is mostly the Metal1 that every contacted finger needs, about 0.1 fF/um over the 100 um of run.
