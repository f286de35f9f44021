# Input buffer: the tails' supply plate

## What was seen

The first drawing put one TopMetal1 plate over both tail rows and the channel between them, 56.6 um by 31 um. KLayout's deck failed it on Slt.c: TopMetal1 wider than 30 um needs slits.

## Cause

The tails take 20.75 mA at fast_1p32V_85C, and design review finding 31 holds their supply drop under 2 mV, so the plate was drawn as wide as the rows. Slits would cost TopVia1 room (Slt.h3 keeps them 1 um from every cut) over the rows, where the plate takes its current.

## Fix

Each row keeps its own plate (Metal4, Metal5 and TopMetal1 over the row and its well tie, 9.4 um tall), and a 20 um TopMetal1 bar over the middle of the channel joins the two. VDD is labelled at the middle of the bar. The layout script counts the drop from there, one row's share of each tail's current down the bar, out along its plate to both ends, and through the row's TopVia1, Via4, Via3, Via2, Via1 and contacts:

| Item | At the kit's maximum figures |
|---|---|
| each tail's supply path | 0.152 ohm |
| drop at 10.38 mA a tail | 1.58 mV |
| budget | 2 mV (0.193 ohm) |

The figures come from layout/input_buffer.py, with the tail current of block_input_buffer at fast_1p32V_85C on the schematic.
