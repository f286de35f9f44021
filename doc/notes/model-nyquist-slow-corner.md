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

The tables above were made before the merged netlists carried the kit's gate-contact allowance (pre_layout=1, commit 061f642).

## After the gate-contact allowance

Transistor figures below come from the netlists that the model bench simulates: the merged extracted netlists of the input buffer, sampler and output buffer, with the bias and clock driver schematics.

At commit 061f642 the model bench stopped at the input buffer fits at typ_1p20V_27C, slow_1p08V_m40C and slow_1p08V_85C, because the load and the buffer's output impedance had grown a second pole (model-second-order-fits.md). Only fast_1p32V_85C ran: 49.63 dBc against 49.29 dBc at 0.97 GHz, and 48.39 dBc against 48.32 dBc at 1.97 GHz.

Model bench with the second-order fits, commit 78d38c4:

| Corner | Model at 0.97 GHz (dBc) | Transistors (dBc) | Error (dB) | Model at 1.97 GHz (dBc) | Transistors (dBc) | Error (dB) |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 50.36 | 50.30 | 0.06 | 48.65 | 49.20 | 0.55 |
| slow_1p08V_m40C | 45.82 | 46.49 | 0.66 | 44.39 | 46.69 | 2.31 |
| slow_1p08V_85C | 46.86 | 47.21 | 0.35 | 45.91 | 47.83 | 1.92 |
| fast_1p32V_85C | 49.65 | 49.29 | 0.36 | 48.28 | 48.32 | 0.03 |

So model_nyquist_agreement failed at slow_1p08V_m40C.

## Where the gap sits

We took the chain apart at slow_1p08V_m40C with scratch decks on the netlists of that run, and compared HD3 as a phasor (magnitude, and phase against three times the tone's) between the transistors and the model. The model was run from the same fitted parameters with PHI held as needed.

Input buffer alone, sampler held in hold:

| Tone (GHz) | Transistors | Model |
|---|---|---|
| DC transfer | -48.95 dBc | -48.95 dBc |
| 0.47 | -49.02 dBc at -170.6 deg | -48.41 dBc at -169.7 deg |
| 0.97 | -47.52 dBc at -168.0 deg | -47.16 dBc at -163.6 deg |
| 1.47 | -46.43 dBc at -171.2 deg | -45.94 dBc at -161.8 deg |
| 1.97 | -45.97 dBc at -175.6 deg | -44.99 dBc at -161.8 deg |

At 1.97 GHz the same comparison gives -48.36 dBc at -163.7 deg against -48.48 dBc at -160.2 deg at typ_1p20V_27C, and -46.72 dBc at -174.4 deg against -45.82 dBc at -163.6 deg at slow_1p08V_85C.

Sampler alone at 1.97 GHz, driven from ideal sources at 78 mV a side with the clock driver, output buffer and wires of the top level:

| | Transistors | Model |
|---|---|---|
| Held samples, clocked | -55.98 dBc at -127.2 deg | -51.22 dBc at -122.5 deg |
| Hold node, PHI held at the supply | -51.22 dBc at -123.1 deg | -51.24 dBc at -123.2 deg |

The model's sampler agrees with the transistors in continuous track but not when clocked, and the input buffer's HD3 grows faster with frequency in the model at both slow corners. Both errors add at 1.97 GHz.

## Slope-dependent pedestal (tried, not kept)

- A scratch ramp deck drove the sampler from ideal sources with triangle waves of 0.25 to 1 mV/ps a side and took the held level against the level and slope at each hold edge whose ramp had run straight for 100 ps. A fit in x, x^2, x^3, v', x v', x^2 v', v'^2 and x v'^2 left 17 uV rms. Applied to a 1.97 GHz tone, it predicted -58.1 dBc for the held samples, and -54.2 dBc with third-order terms added, against -55.98 dBc simulated. A ramp has no curvature, while at 1.97 GHz the tone's curvature over one track time constant is about 1.1 mV at full scale, so the slope terms from ramps don't carry over to the tone.
- Slope terms in v', x v' and x^2 v' fitted from the sampler's own 1.97 GHz run and added at the model's hold edge took the sampler alone from -51.27 to -53.50 dBc (transistors -55.48 dBc at the output) but the whole model from 44.39 to 44.11 dBc at slow_1p08V_m40C, further from the transistors' 46.69 dBc.

Neither was kept.

## Cause: PHI is above the supply at the end of track

In the clocked transistor runs the hold node had not settled to its continuous-track value at the hold edge, and PHI was the reason. Just before PHI falls it rises above the supply, most likely as the rising input of the clock driver's last stage (xnphi, xpphi) couples through their gate-drain capacitance, and the held level is set then. It also dips below ground just before it rises. Mean PHI over 40 edges before its vdd/2 crossing, in the clocked sampler runs at 1.97 GHz:

| Corner | Supply (V) | -100 ps | -60 ps | -40 ps | -30 ps | -20 ps | Peak |
|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 1.20 | 1.174 | 1.197 | 1.219 | 1.256 | 1.277 | 1.280 |
| slow_1p08V_m40C | 1.08 | 1.053 | 1.096 | 1.150 | 1.192 | 1.143 | 1.195 |
| slow_1p08V_85C | 1.08 | 1.038 | 1.096 | 1.144 | 1.161 | 1.098 | 1.161 |
| fast_1p32V_85C | 1.32 | 1.297 | 1.320 | 1.318 | 1.342 | 1.382 | 1.383 |

With the sampler deck's track copy at PHI = 1.15 V, the model's sampler alone gave -55.62 dBc at -135.5 deg at the output against the transistors' -55.48 dBc at -151.3 deg.

The pedestal deck already runs the clock driver, so the model bench now runs it first and takes PHI's highest level in each whole track phase, averaged (measure/blocks.py, switch_gate, printed as switch_gate_v). The input buffer deck's load fit and the sampler deck's track copy both run at that level, which keeps the model's linear sampler the one that the load fit saw.

Model bench with the switch at PHI's level, commit c8551db:

| Corner | PHI at the end of track (V) | Model at 0.97 GHz (dBc) | Transistors (dBc) | Error (dB) | Model at 1.97 GHz (dBc) | Transistors (dBc) | Error (dB) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 1.281 | 50.57 | 50.30 | 0.27 | 48.95 | 49.20 | 0.25 |
| slow_1p08V_m40C | 1.197 | 46.60 | 46.49 | 0.11 | 45.27 | 46.69 | 1.42 |
| slow_1p08V_85C | 1.162 | 47.30 | 47.21 | 0.10 | 46.36 | 47.83 | 1.47 |
| fast_1p32V_85C | 1.384 | 49.68 | 49.29 | 0.38 | 48.32 | 48.32 | 0.00 |

We kept it. The model still reads 1.4 to 1.5 dB pessimistic at 1.97 GHz at the slow corners, so model_nyquist_agreement holds with about 0.5 dB to spare.

## What is left: the input pair's tails at the slow corners

Each half tail of the input pair has little voltage across it at the slow corners (source node to VDD, quiet input, schematic bias):

| Corner | Tail current (mA) | Tail source-drain (V) |
|---|---|---|
| typ_1p20V_27C | 8.62 | 0.357 |
| slow_1p08V_m40C | 6.42 | 0.194 |
| slow_1p08V_85C | 6.93 | 0.219 |
| fast_1p32V_85C | 10.38 | 0.538 |

There each tail's current and capacitance follow its own source node. At slow_1p08V_m40C and 1.97 GHz, with the sampler in hold, the source nodes' common mode at twice the tone is 2.62 mV at -23.6 deg. The DC sweep's common mode, taken against the same run's differential source voltage, gives 2.33 mV at -43.8 deg. The model's degeneration loop is differential and takes the common mode at its static value, so it can't follow that.

We checked it with scratch netlists in which each half tail is an ideal current source at its quiet current, with the model refitted from them:

| Run | slow_1p08V_m40C | slow_1p08V_85C |
|---|---|---|
| Input buffer alone at 1.97 GHz, transistors | -47.79 dBc at -158.4 deg | |
| Input buffer alone at 1.97 GHz, model | -48.34 dBc at -158.6 deg | |
| Whole model bench, error at 0.97 GHz | 0.57 dB | 0.57 dB |
| Whole model bench, error at 1.97 GHz | 0.23 dB | 0.35 dB |

As a bound on what a better input buffer model would give, a scratch model with a dynamic term fitted to the transistors' buffer alone at 1.97 GHz (which then also agreed within 0.2 dB and 2 deg at 0.97 GHz) and the switch at PHI's peak read 46.88 dBc at 0.97 GHz and 46.21 dBc at 1.97 GHz at slow_1p08V_m40C, 0.39 and 0.48 dB from the transistors. That term was fitted to the answer and is not in the model.

Following the tails would need the source nodes a side: each tail's current and capacitance against its own node, and the pair's current a side. That is a model of its own and was not started. The tails' headroom at the slow corners is also the input buffer's own question, and a resized signal path may change it.
