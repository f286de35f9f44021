# Sampler extraction: charge dummy junctions that are not drawn

## What was seen

- The noise bench read HOLDP 1.6 fF above HOLDN, while the extracted core's two hold nets had equal wire capacitors. On the landed core at typ_1p20V_27C it gave 286.94 and 285.33 fF.
- Each hold node carried about twice the drawn junction of its charge dummy. After the first wiring mend the track bandwidth at slow_1p08V_85C fell from 7.88 to 7.40 GHz on Magic's netlist, while the wire capacitors alone moved it by about 0.3 GHz.

## Cause

Each charge dummy has its drain and source on the hold node. For such a finger Magic's device record carries the area of one side only, and the other terminal takes the node's default, which ext2spice fills once a node and leaves at zero for every later finger:

- The first charge finger on a node gets as equal to the hold node's whole Metal1 area and ps equal to its Metal1 perimeter (11.305p and 142.94 um on the landed core, 28.494p and 158.6 um once the hold bar was drawn). No diffusion of that size exists.
- The second finger gets as=0 ps=0. The kit's sg13_lv_nmos subcircuit then computes all four junction values from w and ng (3.4p and 20.68 um each for a 10 um finger) and drops the finger's own ad.

The rows are mirror images, so HOLDP's first charge finger is the outer one (ad=3.4p) and HOLDN's is the inner one (ad=1.9p). HOLDP therefore keeps 1.5 um2 and 10.3 um of junction more than HOLDN. With the zero areas written as 1e-18 in a scratch copy of the landed netlist, the noise bench gave 282.01 and 282.00 fF.

## Fix

- layout/merge.py sums each device's fingers, so the zero area no longer reaches the kit's automatic values. On the merged netlist of the mended core the noise bench gives 288.71 and 288.69 fF at typ_1p20V_27C.
- The Metal1 area that Magic writes as a source area survives the merge: each merged charge dummy has as=28.494p ps=158.6 um where the drawing has 5.3p and 31.06 um (the same as its ad, since its two fingers mirror each other). In a scratch copy of the merged netlist with those values the track bandwidth at slow_1p08V_85C rose from 7.79 to 8.18 GHz. It is still in every signed-off figure.
