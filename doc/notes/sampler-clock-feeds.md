# Sampler layout: PHI and PHIB reach the gates through one cut a finger

## What was seen

Once the core's layout script listed its clock feeds as paths, they came out far above the signal paths (layout/sampler.py, at the kit's maximum figures):

| Path | Maximum | Target |
|---|---|---|
| PHI, core edge to each switch's four gate contacts | 12.6 ohm | 8.3 ohm |
| PHIB, core edge to each charge dummy's two gate contacts | 56.7 ohm | 31.2 ohm |

Each switch finger takes PHI through one poly contact and one Via1, and each charge dummy finger takes PHIB through one poly contact and a single Via1 to Via4 stack. With these resistances inserted at the gate terminals, the wiring bench's track bandwidth at slow_1p08V_85C fell from 8.181 to 8.165 GHz, through the gates' overlap coupling (signoff sim of the wiring bench at commit 729687b).

## Cause

The core's wiring was mended for the track paths of design review finding 27. The clock feeds kept the landed core's one cut a finger, and no row or path list covered them.

## Fix

The feeds are printed and inserted by the wiring bench, so the track row with wiring carries them. Their time constants are about 0.5 ps (PHI into roughly 60 fF of switch gate) and 1.2 ps (PHIB into roughly 40 fF of charge dummy gate) at target, against edges of 14 to 24 ps. They are left as drawn until the clock driver is drawn, whose own row reads PHI at the core's end into the core's extracted gate load (finding 30). Cut arrays on the PHIB stacks are the first thing to try there.
