# Input buffer: the degeneration's SOURCEN path

## What was seen

The degeneration's right head first reached SOURCEN through a Metal4 strap as tall as the head (about 10 um) and 35 um long to the SOURCEN trunk. At the kit's maximum figures the path came to 0.851 ohm against its 0.84 ohm budget (2 % of 42 ohm), 0.31 ohm of it in the strap.

## Fix

SOURCEN now runs on a Metal4 sheet 28 um tall (SHEET in layout/input_buffer.py) from the head's via array to the trunk. The sheet also lies under the bypass's bottom plate and reaches it through a Via4 array, so the bypass and the degeneration share one SOURCEN feed. The path is 0.532 ohm at maximum and 0.294 ohm at target. The SOURCEP side, on TopMetal1, is 0.659 ohm. The sheet stays under the 30 um that would need slits.

Each head was then judged alone, and the two together (1.191 ohm) were over the resistor's 2 %. The wider pads of input_buffer-head-budget.md bring the pair to 0.692 ohm.
