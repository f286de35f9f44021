# Input buffer: the pair's wells once the block is drawn

## What was seen

With the block drawn, LVS refused the schematic: signoff treats its cparasitic estimates (xwellp and xwelln on the source nodes, xwirebufp and xwirebufn on BUF) as ideal elements, which a layout cannot hold. The BUF wire leaves the block anyway, but the wells are the block's own (design review findings 20 and 29), and Magic extracts no well junction.

## Fix

The schematic keeps no well estimate. layout/input_buffer.py measures each pair half's drawn n-well (the row's P+ Activ enclosed by 0.31 um, with the body tie along the far side enclosed by 0.24 um) and writes its junction into the block's wiring figures with kit.well, and layout/merge.py adds it to the merged netlist as a capacitor to VSS:

| Well | Area | Edge | Bias | Junction |
|---|---|---|---|---|
| pair half on SOURCEP | 235.1 um2 | 82.8 um | 0.84 V | 45.0 fF |
| pair half on SOURCEN | 235.1 um2 | 82.8 um | 0.84 V | 45.0 fF |

The bias is the source nodes' operating point at typ_1p20V_27C in the bandwidth bench. The schematic's estimate was 42 fF for a well of 205 um2 and 79 um. The drawn one is larger because its body tie is a full 0.5 um strip and sits 0.75 um from the Activ, past the dummy gates' contacts.

## Open points in the flow

- merge.py accepts a well only on a port of the block. SOURCEP and SOURCEN are inner nets, which signoff's extraction spells sourcep and sourcen. The figures above were merged with a copy that also accepts an inner net, matched without regard to case.
- `signoff extract` on a configuration whose cell has an `extracted` key writes that file in place of Magic's netlist, and fails while it is missing. signoff/input_buffer.toml therefore names the merged netlist through the variable `merged`, and `signoff extract -D merged= signoff/input_buffer.toml input_buffer` gives Magic's netlist for the merge.
