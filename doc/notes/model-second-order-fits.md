# Model: the load and the buffer's output impedance need two poles

The model bench fits each block response and fails when the fit differs from the simulated response by more than 2 % up to 6 GHz.

## What was seen

With the kit's gate-contact allowance back in the merged netlists (pre_layout=1 on every MOS), the model bench stopped at its input buffer fit at three corners, before any model or transistor run. The one-pole, one-zero fits of benches/model/input_buffer.sp missed the responses by:

| Corner | Load (output over pair drive) | One side's output impedance |
|---|---|---|
| typ_1p20V_27C | 1.53 % | 2.01 % |
| slow_1p08V_m40C | 2.15 % | 2.19 % |
| slow_1p08V_85C | 2.63 % | 1.96 % |
| fast_1p32V_85C | 1.19 % | 1.59 % |

The worst point was at the top of the band in every case.

## Cause

The allowance adds gate overlap capacitance to every device of the buffer and the sampler, and both responses now show a second pole inside the band. A two-pole, two-zero fit of the load at slow_1p08V_m40C has real poles at 9.7 and 30.5 ps and zeros at -3.4 ps (right half-plane) and 16.3 ps. The output impedance has a complex pole pair at 21.9 +- 6.6j ps.

## Fix

Both responses are now fitted as g (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2) (measure/fit.py, biquad), with the same 2 % bound to 6 GHz. The fit weighs each point by the response's own magnitude. The model steps each as a second-order section by the bilinear transform and stops on a pole faster than half its 1 ps step, where that transform would ring.

| Corner | Load | Output impedance |
|---|---|---|
| typ_1p20V_27C | 0.084 % | 0.075 % |
| slow_1p08V_m40C | 0.091 % | 0.092 % |
| slow_1p08V_85C | 0.088 % | 0.091 % |
| fast_1p32V_85C | 0.056 % | 0.057 % |

The input pins (1.1 to 1.5 %), the degeneration loop and the output buffer still pass as they were. Model bench figures with the new fits are in model-nyquist-slow-corner.md.

## Under shorted_degeneration

With the fault applied, the load of the undegenerated pair has one pole in the band. The second-order fit then put its second root in the right half-plane (1 + 19.5 ps s - 3.5e-23 s^2 at typ_1p20V_27C) and the bench stopped, where the fault must instead show in the model's SFDR. A band up to 6 GHz can't place a pole beyond ten times that frequency either, so the fit now gives way to one pole and one zero (n2 = d2 = 0) whenever a root lies in the right half-plane or beyond 60 GHz, and the model steps that as a first-order section. The fault's load then fits one pole within 0.46 %, and the model bench at typ_1p20V_27C (scratch copy with the patch and `make layout`, commit c8551db) reads a model SFDR of 36.82 dBc against 37.71 dBc for the transistors, below the 40 dBc of model_sfdr_typical.
