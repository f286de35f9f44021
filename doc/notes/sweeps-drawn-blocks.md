# Sweeps: the crossed corners and the isolation sweep ran on Magic's raw core

## What was seen

`make isolation_sweep` and `make crossed` at commit 6f29cbf printed "Schematic of bias, input_buffer, clock_driver, output_buffer" for their benches, while the records' headers said the input buffer, the sampler and the output buffer were extracted. sweeps/crossed.toml and sweeps/isolation.toml still listed only the sampler with its layout, so they simulated Magic's own netlist of the core (one device a finger, pre_layout=0, the charge dummies' node lump) and the two buffers' schematics. The header came from sweeps/corners.py's `drawn()`, which read signoff/tha.toml whatever the sweep.

The records of commits 3f52558 (isolation) and ca8e5cc (crossed corners) were therefore made on that mix as well, whatever the datasheet said of them. In the rerun at 6f29cbf the clock driver's bench also failed its operating point at slow_1p32V_m40C on that netlist (timestep too small).

## Fix

- Both sweeps list the three drawn blocks with their layouts and merged netlists, as signoff/tha.toml does.
- Each record generator names its own configuration to `drawn()`.
- tests/test_records.py holds the sweeps' cells equal to tha.toml's and checks that a header follows the configuration it is given.
