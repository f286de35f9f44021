# Power-down current: the averaging window

## What was seen

The powerdown bench first averaged the supply current from 3 ns to 5 ns. At slow_1p08V_m40C it printed -0.66 uA, so the channel seemed to deliver current into VDD, and a negative figure would only meet the row's maximum by its sign.

## Cause

In power-down the input pair's source nodes (SOURCEP, SOURCEN) are held by nothing but the pair's subthreshold conduction and junction leakage. They follow the full-scale input through the pair's gate capacitance and hang on VDD through the tails' drain junctions, about 1 pF each. The input's displacement current through those junctions averages to zero over whole input periods only, and 2 ns is 1.94 periods of the 0.97 GHz tone. A 30 ns run (scratch copy of the bench) also shows the source nodes wandering by about 3 mV with the 32 ns beat of the input against the clock, which moves the 2 ns average by about 1 uA either way. Leakage alone is a few nA at the cold corners.

## Fix

The bench averages from 3 ns over two input periods (2.065 ns), which also spans a whole number of clock edges, so the input's and the clock's displacement currents leave no residue at the window's ends. The figure then reads 1.0 to 4.9 uA over the corners (powerdown bench), against 20 uA. The part above leakage is the source nodes' slow wander, so the figure is an upper bound on the leakage at the cold corners, not a measurement of it. The pair's source nodes are left weakly held, because a clamp on them would load the degeneration nodes in operation.
