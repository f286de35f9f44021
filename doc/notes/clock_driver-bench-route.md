# Clock driver bench: the route left with the driver's wire estimate

## What was seen

When the wires between blocks moved into circuit/track_hold.spice, the clock driver lost its own 6 fF estimate on PHI and PHIB. Its block bench drives the sampler core directly, so it then ran with no route at all, and PHI's fall at slow_1p08V_m40C read 21.5 ps with nothing between the driver and the core.

## Cause

The block benches instantiate the blocks themselves and never see the top level's wires.

## Fix

The wire is one subcircuit, metal3_wire in circuit/track_hold.spice, and the bench drives the core through it with the top level's 30 um lengths and widths. PHI and PHIB are read at the core's end, and PHI falls in 21.8 ps there (block_clock_driver at every corner). The input and output buffers' block benches still drive their loads without the 20 um BUF and 10 um HOLD wires, which add 1.7 and 0.7 fF.
