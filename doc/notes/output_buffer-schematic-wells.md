# Output buffer: the well estimate cannot stay in the schematic

## What was seen

With the well estimate updated to the drawn figure (xwellp and xwelln, cparasitic of 20 fF on each output), LVS of the drawn block failed:

    fail output_buffer: the schematic holds ideal elements, which can't be drawn: xwellp, xwelln

## Cause

signoff reads a cparasitic as an ideal capacitor. A schematic of kind models may hold it as a wire load, but a drawn block's schematic is matched against its layout, and nothing in a layout can match an ideal element.

## Fix

The schematic has no well capacitor. layout/output_buffer.py computes each well's junction to the substrate from the drawn NWell (66.6 um2 and 32.7 um of edge, 19.0 fF at the 0.886 V output common mode of typ_1p20V_27C, with the kit's isolation-box well diode), and layout/merge.py adds it to the merged netlist that every row simulates. LVS matches, and the schematic's comment gives the figure. A run with --schematic now leaves the wells out, so the block's own row is only judged on the merged extraction.
