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

## The redesigned input buffer

On the redesigned input buffer (256 um pair, 103-finger tails, 26.9 ohm loads, 48.6 ohm degeneration, 18 um bypass), the model bench with the differential source-node loop above gave these figures at commit 376b6de:

| Corner | Model at 0.97 GHz (dBc) | Transistors (dBc) | Error (dB) | Model at 1.97 GHz (dBc) | Transistors (dBc) | Error (dB) |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 52.49 | 52.02 | 0.48 | 50.04 | 50.29 | 0.25 |
| slow_1p08V_m40C | 46.99 | 47.32 | 0.33 | 45.50 | 47.72 | 2.22 |
| slow_1p08V_85C | 47.82 | 48.21 | 0.39 | 46.76 | 48.96 | 2.21 |
| fast_1p32V_85C | 51.62 | 51.21 | 0.40 | 49.54 | 49.67 | 0.13 |

So model_nyquist_agreement failed at both slow corners. We reran slow_1p08V_m40C at that commit and got the same figures. The other corners were not rerun.

## The pair and its tails a side

The model now carries each half of the input pair with its own source node (model/track_hold.sv, SOURCE NODES). A side's source node y takes:

- the pair's current, against its source-gate voltage x and its source-drain voltage z, since its body is tied to its source,
- its tail's current against y, less the tails' transconductance times the offset v of VBPI, the tails' shared gate,
- the degeneration resistor's current to the other node,
- its capacitance to the supplies, the bypass to the other node, the pair's gate-source capacitance, its coupling to its own half's drain (the opposite buffer output, mostly drawn wiring), and the tail's gate-drain capacitance to VBPI, which follows y - v.

VBPI is a node of its own, with its capacitance to the supplies and the bias diode's conductance. The three nodes are solved together and take one explicit trapezoidal step a picosecond. The model stops when the source nodes' capacitances are too small for that step. With the sources joined, both sides share one node. The buffer output is the load section driven by the load resistor times the difference of the two pair currents, as before.

All of it is fitted at the corner from benches/model/input_buffer.sp (measure/blocks.py):

- The input buffer has its own supply source, so in the common-mode sweep the supply current is the two pairs' current. The load resistor is the outputs' sum over it, and it holds within 0.1 % over the sweep.
- The pair's current is a polynomial of total degree six in x and z, fitted within 1 uA to the differential sweep at nine common-mode levels (0.09 to 0.21 V) and to the common-mode sweep. On the differential sweep at 0.15 V alone the two voltages move together. With one differential sweep held out of the fit, the others predicted it within 3.3 uA when there were five sweeps 30 mV apart, and within 0.13 uA with nine sweeps 15 mV apart.
- Each tail's current against its source node comes from the common-mode sweep, within 1 uA, and the degeneration resistor from the current that each tail leaves past its pair in the differential sweep.
- A zero-volt source in the VBPI line is stepped by 10 mV either way for the tails' transconductance, and driven in AC at 13 common-mode levels for their gate-drain capacitance, which is fitted as a cubic in y within 2 fF.
- VBPI against the source nodes' common mode is a high-pass (a share above its corner and a time constant, within 2 %), which gives VBPI's own capacitance and the bias conductance.
- The four source-node capacitances come from the common-mode and the differential AC responses together, each response within 2 % up to 8 GHz.

A fit that misses its data stops the bench. Parameters at each corner (model bench at commit 61452ff):

| Parameter | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| Load resistor (ohm) | 26.84 | 29.16 | 29.30 | 24.55 |
| Degeneration resistor (ohm) | 48.5 | 52.7 | 52.8 | 44.4 |
| Pair gm (mS) | 52.5 | 47.7 | 42.0 | 56.9 |
| Pair source-drain conductance (mS) | 3.87 | 3.09 | 2.86 | 4.93 |
| Tail conductance against its source node (mS) | 5.49 | 14.15 | 14.45 | 3.29 |
| Tail transconductance from VBPI (mS) | 66.1 | 53.2 | 44.9 | 73.2 |
| Tail gate-drain capacitance (fF) | 386 | 490 | 503 | 354 |
| Its slope against the source node (fF/V) | 446 | 1886 | 1725 | 161 |
| Source node to the supplies (fF) | 430 | 418 | 431 | 422 |
| Bypass between the nodes (fF) | 617 | 668 | 666 | 566 |
| Gate to source (fF) | 190 | 185 | 181 | 194 |
| Source node to its own drain (fF) | 144 | 146 | 148 | 143 |
| VBPI to the supplies (fF) | 3215 | 3224 | 3115 | 3185 |
| Bias conductance at VBPI (mS) | 1.57 | 1.61 | 1.37 | 1.58 |

The bypass figure is close to the cmim's 0.49 pF and the 97 fF of drawn wiring between the sources that circuit/input_buffer.spice gives (0.59 pF).

### Why VBPI and the tails' gate-drain capacitance

We took scratch decks of the input buffer alone at slow_1p08V_m40C (transistors, sampler in track, 1.97 GHz) and compared them with a Python prototype of the equations driven by the transistors' own pin voltages, before the drain coupling and the source-drain term were added. Phases of second harmonics are taken against the square of the pins' fundamental.

| Run | Source nodes' common mode at 2f | VBPI at 2f | Source difference, HD3 |
|---|---|---|---|
| Transistors | 2.638 mV at 164.5 deg | 0.251 mV at -168.8 deg | -52.51 dBc at 169.6 deg |
| Tails against their nodes, VBPI still | 2.653 mV at 158.0 deg | | -53.22 dBc at -174.7 deg |
| And VBPI moved by a fixed gate-drain capacitance | 2.263 mV at 161.9 deg | 0.531 mV at 161.9 deg | -53.73 dBc at -176.0 deg |
| And that capacitance against y - v | 2.608 mV at 162.1 deg | 0.240 mV at -173.9 deg | -53.49 dBc at -178.2 deg |

In AC, VBPI follows the source nodes' common mode by 23 % above about 60 MHz, because the two tails' gate-drain capacitance (489 fF each there) is nearly a quarter of all the capacitance on VBPI. The tails' transconductance then adds to their own conductance against the source node. The capacitance rises by 0.39 % a mV of y as the tail nears triode, and the charge that it pumps at 2f holds VBPI's second harmonic to half of what a fixed capacitance gives.

### Attempts

Attempt 1, commit 46b2046: the pair's current against x with a drain term in y (the source node) in place of z, fitted to the differential sweep at 0.15 V and the common-mode sweep.

| Corner | Model at 0.97 GHz (dBc) | Transistors (dBc) | Error (dB) | Model at 1.97 GHz (dBc) | Transistors (dBc) | Error (dB) |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 52.74 | 52.02 | 0.73 | 51.02 | 50.29 | 0.72 |
| slow_1p08V_m40C | 47.57 | 47.32 | 0.24 | 46.99 | 47.72 | 0.73 |
| slow_1p08V_85C | 48.50 | 48.21 | 0.29 | 48.39 | 48.96 | 0.57 |
| fast_1p32V_85C | 51.79 | 51.21 | 0.58 | 50.30 | 49.67 | 0.63 |

Before the drain term took a term in x^2 y, its fit missed the fast_1p32V_85C data by 2.46 uA (over its bound of 2 uA then). Without that term, and with an unweighted high-pass fit for VBPI, the bench read errors of 0.29 and 0.34 dB at typ_1p20V_27C, 0.22 and 0.78 dB at slow_1p08V_m40C and 0.25 and 0.73 dB at slow_1p08V_85C (0.97 and 1.97 GHz). Adding that one term moved the pair's x^3 coefficient at typ_1p20V_27C from -0.19 to +0.06 A/V^3 and the model by 0.4 dB, though both fits met their bound. On one sweep y follows x, so the data did not fix the split between the terms, and we did not keep this form.

Attempt 2, commit 61452ff: the pair's current against x and z, fitted to the nine differential sweeps and the common-mode sweep (above). Kept.

| Corner | Model at 0.97 GHz (dBc) | Transistors (dBc) | Error (dB) | Model at 1.97 GHz (dBc) | Transistors (dBc) | Error (dB) |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 52.71 | 52.02 | 0.69 | 50.97 | 50.29 | 0.68 |
| slow_1p08V_m40C | 47.49 | 47.32 | 0.17 | 46.84 | 47.72 | 0.88 |
| slow_1p08V_85C | 48.46 | 48.21 | 0.25 | 48.33 | 48.96 | 0.64 |
| fast_1p32V_85C | 51.84 | 51.21 | 0.63 | 50.62 | 49.67 | 0.94 |

With five common-mode levels in place of nine, every error was within 0.01 dB of these. model_nyquist_agreement is met at every corner with at least 1.05 dB to spare, model_agreement with at least 1.31 dB, and model_sfdr_typical reads 52.71 dBc.

### Under shorted_degeneration

With the fault, one source node carries both halves and both tails, and the other hangs on it through the resistor and bypass. The degeneration resistor fits to zero, the model joins the nodes, and VBPI is taken against the leading node, since the mean of the two lags and its high-pass fit missed by 19 %. Scratch copy with tests/faults/shorted_degeneration.patch and `make layout`, model bench at typ_1p20V_27C:

| Model | Model SFDR at 0.97 GHz (dBc) | Transistors (dBc) |
|---|---|---|
| Attempt 1 | 39.50 | 39.61 |
| Attempt 2 | 39.71 | 39.61 |

Before this change the model read 38.74 dBc there against the same 39.61 dBc (commit 376b6de, not rerun). The fault is still caught by model_sfdr_typical, but its margin shrank from 1.26 to 0.29 dB. The model now follows the transistors within 0.11 dB there, and the transistors themselves read only 0.39 dB under the 40 dBc bound.

### What is left

At typ_1p20V_27C and fast_1p32V_85C the model now reads 0.6 to 0.9 dB optimistic, and at the slow corners 0.6 to 0.9 dB pessimistic at 1.97 GHz. At fast_1p32V_85C with the sampler in hold, the input buffer alone at 1.97 GHz gives HD3 at the buffer output of -48.41 dBc at -167.3 deg on transistors and -49.47 dBc at -179.5 deg in the model (attempt 2 with five levels), and the source nodes' common mode at 2f is 0.27 mV against 0.41 mV.

We put zero-volt sources at the pair's drains in a scratch copy of the extracted input buffer, and fed the fitted pair function (attempt 2 with nine levels) the same terminal voltages. At 3f the drain currents agree within -68 dBc of the fundamental. At 2f their sum is 23.9 uA at 163.9 deg on transistors against 29.0 uA at 143.2 deg from the function, a difference of 10.7 uA in quadrature. That is a nonlinear charge at the pair's drains, most likely the drain junctions to the pair's wells, which sit on the source nodes. The model carries it only as the linear DRAIN_C, and it sets the source nodes' second harmonic and through it part of the third. Fitting it would need the drains' capacitance against x and z from the block deck, which reaches the drains only through the buffer outputs. We have not tried it.
