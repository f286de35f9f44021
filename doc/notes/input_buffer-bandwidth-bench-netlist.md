# Input buffer bandwidth bench: the core's load from Magic's own netlist

## What was seen

The input buffer's own row gave 12.87 GHz at slow_1p08V_85C, while block_input_buffer in the same make test gave 13.32 GHz for the same bandwidth from the source to BUF.

## Cause

benches/blocks/input_buffer_bandwidth.sp loaded BUF with build/extracted/sampler.spice, Magic's netlist, in which the charge dummies' inner fingers have as=0. The kit's MOS subcircuit then computes all four junctions of such a finger from its width and drops its own ad, so each hold node carried junctions that are not drawn (sampler-charge-dummy-junctions.md). Every row simulates the merged netlist instead.

## Fix

The bench loads BUF with build/merged/sampler.spice, as it already did with the merged output buffer. The row now gives 15.52, 13.85, 13.32 and 16.74 GHz at typical, slow_1p08V_m40C, slow_1p08V_85C and fast_1p32V_85C (signoff run signoff/input_buffer.toml), the same as block_input_buffer to 0.01 GHz.
