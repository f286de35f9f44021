# Crossed corners: every row holds, one block budget is missed

We ran every block bench and the track, hold, sfdr and droop benches at nine corners that the locked set leaves out (`make crossed`, sweeps/crossed.toml). The corners cross supply against temperature (ss at 1.32 V and -40 C, ff at 1.08 V and 85 C, ff at 1.08 V and -40 C), passives against MOS (ss MOS with bcs passives at 1.08 V and 85 C or -40 C, ff MOS with wcs passives at 1.32 V or 1.08 V and 85 C) and the skewed sf and fs processes at typical. All figures come from the schematic with the sampler core extracted, and are recorded in doc/records/crossed_corners.csv. No mismatch samples and no faults were run there. The record was made again after PHIB's fall was moved behind PHI's rise (clock_driver-phib-early-fall.md), and the figures below are from that run.

## What was seen

- Every run converged and every measure found its value.
- Every row limit holds. The lowest figures are 8.86 GHz of track bandwidth (fastmos_slowrc_1p08V_85C), 44.8 dBc of SFDR (fastmos_slowrc_1p32V_85C), 103.1 dB of hold isolation (fast_1p08V_85C) and at most 0.0046 mV/ns of droop. PHIB rises 3.2 to 8.7 ps after PHI falls, within its 0 to 10 ps budget.
- The low hold node at negative full scale is 0.092 V at slowmos_fastrc_1p08V_m40C, against the 0.1 V that the charge dummies are budgeted to keep.
- PHI falls in 25.6 ps at slowmos_fastrc_1p08V_85C. Its 25 ps budget is set at slow_1p08V_m40C only, and the locked slow_1p08V_85C already gives 25.7 ps.
- Power reaches 42.0 mW at fastmos_slowrc_1p32V_85C. The power row is bounded at typical only.

## Cause

The hold common mode is the input tails' current times the 28.2 ohm rppd loads. At slowmos_fastrc_1p08V_m40C the bias leg runs 13 % low and the bcs rppd is 18 % below its wcs value, so the buffer common mode falls to 0.167 V (0.198 V at slow_1p08V_m40C). The common-mode pedestal of -13.9 mV then leaves 0.092 V. The SFDR minimum at fastmos_slowrc_1p32V_85C comes from the input buffer, whose HD3 is -45.0 dBc with its common mode at 0.320 V.

## Fix

None. The 0.1 V budget keeps the off switch and dummies below threshold where leakage is highest (fast corners at 85 C), and there the crossed corners keep at least 0.155 V. At slowmos_fastrc_1p08V_m40C the droop is 0.00007 mV/ns, the lowest of any corner. Longer charge dummies (0.17 um) would lift the node to about 0.105 V but turn the pedestal positive at the fast corners and double the differential pedestal, so the case is listed here and in doc/design_review.rst rather than mended.

## Run on the resized signal path

`make crossed` was run again at commit ac91462, with the three drawn blocks extracted and merged as the rows simulate them (the kit's gate-contact allowance, the drawn junctions, the resized input buffer). Earlier records of this sweep had simulated Magic's own netlist of the core and the buffers' schematics (sweeps-drawn-blocks.md). Every run converged.

- Every row limit holds. The lowest figures are 9.19 GHz of track bandwidth (slowmos_fastrc_1p08V_85C), 46.8 dBc of SFDR (fastmos_slowrc_1p32V_85C), 80.5 dB of hold isolation (fast_1p08V_85C) and at most 0.0031 mV/ns of droop.
- The low hold node is at least 0.102 V (slowmos_fastrc_1p08V_m40C), so the charge dummies' 0.1 V budget now holds there too.
- The hold common mode falls to 0.161 V at slowmos_fastrc_1p08V_m40C, against 0.191 V at the locked slow_1p08V_m40C, with 0.130 V across the tails.
- The track response peaks by 1.33 dB at slow_1p32V_m40C, where slow MOS at the high supply sets the poles furthest above the bypass zero. The four locked corners peak by at most 0.88 dB.
- PHI falls in up to 25.5 ps (slowmos_fastrc_1p08V_85C), as at the locked slow_1p08V_85C, and PHIB rises 1.8 to 8.2 ps after it.
- Power reaches 44.8 mW at fastmos_slowrc_1p32V_85C. The power row is bounded at typical only.
