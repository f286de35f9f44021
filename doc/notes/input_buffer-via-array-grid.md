# Input buffer: via arrays off the 5 nm grid

## What was seen

The first drawing of the pair's gate feed failed DRC (`signoff run signoff/input_buffer.toml --only drc,lvs,pex`, before commit cd1f875). LVS and extraction passed.

| Rule | Errors | Where |
|---|---|---|
| V2.b, Via2 space 0.22 um | 130 | along both risers |
| V3.b and V4.b, Via3 and Via4 space 0.22 um | 60 each | along both risers |
| V2.a, V2.b1 and M3.c1 | 70, 84 and 70 | at the riser's foot |

## Cause

kit.via_array centres each cut array in its rectangle and rounds every cut to the 5 nm grid. The riser's array had 79 rows in 32.275 um, which leaves 0.105 um, so the array sat 2.5 nm off the grid. Rounding then made some row pitches 0.405 um, and those spaces 0.215 um. The block's other arrays pass DRC as drawn.

The errors at the foot came from the run to the termination, whose own Via2 array overlapped the riser's under the pin.

## Fix

The cause sat in kit.cut_array, which rounded each cut to the grid on its own. Python rounds a half step to the even neighbour, so along an array centred 2.5 nm off the grid the cuts rounded alternately up and down. The first cut now goes on the grid and the others follow at the rule's pitch, which is itself a whole number of grid steps. A test in tests/test_kit.py draws the riser's case and two others and checks every pitch.

- The run's array starts 0.3 um off the riser, and plain Metal2 and Metal3 join the two, so the two arrays no longer overlap under the pin.
- A first workaround in layout/input_buffer.py trimmed the far edge of the two arrays by 5 nm and went once the kit was mended.

After the mend DRC is clean and LVS matches in all three drawn blocks (`signoff run signoff/BLOCK.toml --only drc,lvs` at commit 44a9f2e).
