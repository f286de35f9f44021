# Input and output buffer benches: the top level's wires on their loads

## What was seen

The buffers' own benches loaded their outputs straight with the next block, while circuit/track_hold.spice puts an estimated Metal3 wire (metal3_wire) between every pair of blocks: BUF 20 um by 2 um, HOLD 10 um by 0.3 um and OUT 50 um by 1 um. Each row was therefore judged on a lighter load than the channel gives its block.

## Fix

The four decks (input_buffer_bandwidth.sp, output_buffer_bandwidth.sp, input_buffer.sp and output_buffer.sp in benches/blocks/) instantiate metal3_wire from circuit/track_hold.spice with the top level's lengths and widths. The input buffer drives its merged core and followers through the BUF, HOLD and OUT wires, and BUF is read at the core's end. The output buffer is fed through the HOLD wires and drives the 100 fF next stage through the OUT wires, which is where the outputs are read. The gate current probes of block_output_buffer stay at the buffer's own inputs.

The input buffer's bandwidth deck runs under signoff/input_buffer.toml, where only the input buffer is supplied by signoff. The merged core and followers are included ahead of track_hold.spice, because ngspice keeps the first definition of a subcircuit and ignores the schematic copies that follow with a warning.

## Figures

At slow_1p08V_85C, from `signoff sim` on the merged extractions, with the decks of commit 1a1fa41 (without) and 852ba99 (with), on the same netlists:

| Bench | Figure | Without the wires | With the wires |
|---|---|---|---|
| input_buffer.toml bandwidth | source_to_buf_bandwidth_ghz | 9.845 GHz | 9.672 GHz |
| input_buffer.toml bandwidth | buf_peaking_db | 0.138 dB | 0.117 dB |
| output_buffer.toml bandwidth | bandwidth_ghz | 16.758 GHz | 15.752 GHz |
| block_input_buffer | buf_to_hold_bandwidth_ghz | 7.979 GHz | 7.850 GHz |
| block_output_buffer | bandwidth_ghz | 16.758 GHz | 15.752 GHz |
| block_output_buffer | settle_ps | 50.3 ps | 53.0 ps |

The OUT wire's 3.7 fF and 4.4 ohm cost the output buffer 1.0 GHz, which leaves 0.75 GHz above its 15 GHz row. The input buffer's row was already missed on these netlists (11 GHz) and the wires take 0.17 GHz more.
