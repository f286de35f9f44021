# Sampler layout: one cut a level ahead of each hold capacitor and in each switch path

## What was seen

Extraction is capacitance only, so the first drawn core signed off at 7.88 GHz of track bandwidth at slow_1p08V_85C while its connections carried no resistance in any netlist. Each hold capacitor hung from its hold node through one Via2, Via3, Via4 and TopVia1 (29 ohm at target, 64 ohm at the kit's maximum figures). Each switch reached its buffer line through one Via1 and one Via2 a stripe and its hold bus through one Via1 a stripe (12 ohm at target, 27 ohm at maximum). The 0.36 um Metal3 buffer lines, fed from the core's left edge, added about 3 ohm more to the far switch than to the near one. A scratch run with these in series gave 6.93 GHz against the 7 GHz row.

## Cause

The core was drawn for its capacitances and its matching, and the cuts were placed one a level, as for a logic net.

## Fix

- The hold stripes run up into a Metal1 bar, and one block of every metal from Metal1 to TopMetal1 (5.4 by 2.5 um, full cut arrays at every level) joins the bar, the hold node and the capacitor's top plate. The two capacitors' bottom plates are one Metal5 plate, tied to the ring through a Metal1 to Metal5 block.
- Each buffer stripe carries a Metal2 strap with Via1 and Via2 columns along its whole length (24 cuts each) under a Metal3 plate over the group's stripes. The plates of switch and feedthrough dummy are mirror images about the shared hold stripe.
- The buffer plates drop to two trunks below the rows, Metal3 and Metal4 stacked and 3 and 3.5 um wide. BUFP's trunk stops at the near switch, so the BUFN plates pass it, and the far BUFP plate is reached over a Metal4 jumper, which carries no signal current.
- The layout script lists each path with its contacts, cuts and squares (a stripe that collects its current along its length counts a third of it), and kit.write_figures writes them with the currents to build/wiring/sampler.json. The wiring bench inserts them into the merged netlist at the kit's target figures.

| Path, ohm at the kit's maximum figures (target) | Landed core | Mended core |
|---|---|---|
| HOLDP and HOLDN capacitor | 64.0 (29.2) | 1.33 (0.65) |
| Each switch, hold side | 8.0 (4.1) | 1.79 (1.20) |
| HOLDP switch, buffer side | 22.5 (11.1) | 1.62 (1.01) |
| HOLDN switch, buffer side | 26.0 (14.1) | 1.91 (1.26) |

Both columns count the same items: contacts, the stripes' Metal1 where it carries current along its length, cuts, plates, trunks and lines. The difference between the two buffer sides fell from 3.5 to 0.30 ohm at maximum.

The first mend placed the two trunks 0.4 um apart and the plates 0.26 um apart, and Magic then gave 9.5 fF from BUFP to BUFN. The trunks moved to 1.2 um and the plates to 0.5 um, which left 5.2 fF.

## Planted fault

tests/faults/single_vias.patch draws the landed core's wiring back: its single cuts and its 0.36 um lines from the left edge. With the drawn output buffer in place, the single cuts alone left the wiring bench at 7.01 GHz at slow_1p08V_85C, above the row, so the fault carries the lines as well. It then gives 6.85 GHz there (`signoff sim signoff/tha.toml wiring` on the patched copy), against 7.95 GHz for the mended core and 8.10 GHz on the track row.
