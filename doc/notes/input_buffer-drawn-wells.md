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

## Flow

Two steps of the flow had to change for a well on an inner net. merge.py now accepts a well on any net of the netlist, matched without regard to case, because signoff's extraction spells SOURCEP and SOURCEN as sourcep and sourcen. And `signoff extract` on a configuration whose cell has an `extracted` key hands back that file rather than Magic's netlist, so signoff/input_buffer.toml names the merged netlist through the variable `merged`, which `make layout` clears when it extracts.
