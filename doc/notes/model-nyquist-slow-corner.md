# Model: the buffer's output impedance carries the sampler's nonlinear current

The model bench must find the model's SFDR within 2 dB of the transistors' at 1.97 GHz (63/128 of 4 GS/s) at every corner. Every spur there is HD3, and at the slow corners the model read it high.

## What was seen

Model bench, all four corners, before the change:

| Corner | Model at 1.97 GHz (dBc) | Transistors (dBc) | Error (dB) |
|---|---|---|---|
| typ_1p20V_27C | 48.83 | 48.91 | 0.09 |
| slow_1p08V_m40C | 43.88 | 46.04 | 2.16 |
| slow_1p08V_85C | 45.46 | 47.02 | 1.57 |
| fast_1p32V_85C | 48.63 | 48.09 | 0.54 |

At slow_1p08V_m40C we also ran the input buffer deck (benches/blocks/input_buffer.sp) with PHI held high and the tone at 1968.75 MHz, and the model with PHI held high, and took the phasors over 8 tone periods:

| Node | Transistors HD3 | Model HD3 |
|---|---|---|
| Buffer output | -46.68 dBc at -171.4 deg | -46.79 dBc at -157.9 deg |
| Hold node | -45.00 dBc at -146.2 deg | -44.06 dBc at -147.5 deg |

So about 1 dB of the gap was already there in track. The rest came with sampling, since the transistors' held samples (-46.04 dBc) were about 1 dB better than their own hold node in track, while the model's (-43.88 dBc) were about the same as its hold node.

## What was tried

- The switch's conductance taken at the channel's mid-point, (buf + hold) / 2, instead of at the hold node. The error at slow_1p08V_m40C went from 2.40 to 2.16 dB, and this was kept.
- A finite PHI fall (a ramp over 1.25 times the 10-90 % fall time) with a square-law gate drive on the switch's conductance. The model fell to 42.42 dBc at slow_1p08V_m40C, further from the transistors, and this was dropped.
- The buffer's output impedance in series with the sampler, below. This was kept.

## Cause

The load fit in benches/model/input_buffer.sp sees the buffer loaded by the sampler in track, as a linear load at its operating point. The model then drove its nonlinear sampler from that fitted output as if it were stiff. On the transistors, every bit of sampler current beyond the linear one flows through the buffer's output impedance, which is mostly the 28.2 ohm load resistor:

- In track, the current made by the switch's conductance and the hold node's C(v) sees the output impedance in series with the switch. That roughly doubles the time constant at the third harmonic, so less of it reaches the hold node and its phase moves.
- In hold, the buffer is unloaded.
- At each track start, the held charge kicks back on the buffer output and settles through both resistances.

## Fix

The input buffer deck now also drives half an ampere into BUFP and out of BUFN with the source quiet and the sampler in hold. The fit (measure/blocks.py) takes one side's impedance as R (1 + s tz) / (1 + s tp), within 2 % up to 6 GHz like the other block responses. The model runs a linear copy of the sampler (SWITCH_G0, TRACK_C0, always in track) from the fitted output, and subtracts the impedance times the difference between the real sampler's current and that copy's. With a linear sampler that difference is only the kickback.

| Corner | R (ohm) | tp (ps) | tz (ps) |
|---|---|---|---|
| typ_1p20V_27C | 26.8 | 11.1 | 1.3 |
| slow_1p08V_m40C | 29.2 | 11.9 | 1.4 |
| slow_1p08V_85C | 29.3 | 11.8 | 1.5 |
| fast_1p32V_85C | 24.3 | 10.7 | 1.5 |

Model bench, all four corners, after the change:

| Corner | Model at 0.97 GHz (dBc) | Error at 0.97 GHz (dB) | Model at 1.97 GHz (dBc) | Error at 1.97 GHz (dB) |
|---|---|---|---|---|
| typ_1p20V_27C | 50.66 | 0.19 | 48.92 | 0.01 |
| slow_1p08V_m40C | 46.09 | 0.57 | 44.52 | 1.52 |
| slow_1p08V_85C | 47.05 | 0.20 | 46.00 | 1.02 |
| fast_1p32V_85C | 49.91 | 0.49 | 48.62 | 0.53 |

## What is left

The model is still 1.5 dB pessimistic at 1.97 GHz at slow_1p08V_m40C. The sampling step is the likely place for it, since the pedestal deck (benches/model/pedestal.sp) holds DC levels only and can't see a pedestal that depends on the input's slope at the hold edge. A term in v' or v^2 v' would be quadrature HD3 growing with frequency. It would need a pedestal deck with ramps at the hold edge, and we have not tried it.
