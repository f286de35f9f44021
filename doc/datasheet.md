# dobber-track datasheet

dobber-track is one channel of a 4 GS/s differential track-and-hold front end for a time-interleaved ADC, at transistor level on IHP SG13G2. It tracks INP and INN while CLK is high and holds them on two 100 fF cap_cmim capacitors while CLK is low. Each hold node carries an always-off NMOS identical to its sampling switch, whose far end sits on the opposite buffer output, so the two drain-source couplings cancel in hold. A half-width charge dummy on PHIB takes back the switch's channel charge at the hold edge. Every device is sg13_lv MOS.

The signal path is a PMOS input buffer with a 100 ohm differential termination and a capacitively bypassed degeneration, the NMOS sampler, and PMOS source followers with rppd loads. A bias mirror sets the input buffer's tails from IBIAS, and a tapered chain with a NOR input makes PHI and PHIB from CLK. The block diagram is in the README.

ENABLE low powers the channel down while CLK, the input and the chip's IBIAS sink keep running for the other channels. The bias opens its reference diode and copy from VDD, clamps NBIAS and pulls VBPI to VDD, so the input tails carry nothing and the buffer outputs fall to VSS. The clock driver holds PHI high and PHIB low, so the switches stay on and each hold node rests on its buffer output at VSS. NMOS footers in the followers' drains open, so each output rises to VDD through its load. Each block makes its own complement of ENABLE.

The IP has no logic, so no logic bench, reset test or OpenROAD flow applies to it.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| INP, INN | input | 0.4 Vpp differential full scale at the pins, 0.15 V common mode set by the driver, 100 ohm differential termination on chip |
| CLK | input | rail-to-rail 4 GHz clock, 50 % duty, high = track |
| IBIAS | input | 100 uA drawn out of the pin |
| ENABLE | input | CMOS level, high = on. Low powers the channel down while CLK, the input and IBIAS keep running. Asynchronous to CLK |
| OUTP, OUTN | output | held differential output, each side into the next stage's 100 fF, at VDD in power-down |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Sample rate | 4 GS/s, CLK from 0 to VDD with 20 ps edges through 50 ohm |
| Input | 50 ohm source a side, 0.15 V common mode, full scale 0.4 Vpp differential at the pins |
| Load | 100 fF cap_cmim on each output |
| Sample instant | differential output 100 ps after PHI falls through half of VDD |
| ENABLE | tied to VDD in every bench but powerdown and wake |

The four corners are those of signoff/tha.limits.toml. typ_1p20V_27C is tt at 1.2 V and 27 C. slow_1p08V_m40C and slow_1p08V_85C are ss MOS with the wcs passives at 1.08 V. fast_1p32V_85C is ff MOS with the bcs passives at 1.32 V.

## Results

Every figure in this table comes from `signoff run signoff/tha.toml`, which ended SIGNOFF PASS. In that run the sampler core is its extracted layout (Magic, capacitance only) and the other four blocks are schematics with junction areas and estimated wire loads. The model rows come from the model bench of the same run, in which the SystemVerilog model runs with parameters fitted to block simulations at the same corner.

| Figure | Limit | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C | Source |
|---|---|---|---|---|---|---|
| Track bandwidth (GHz) | at least 7 | 10.35 | 8.55 | 7.88 | 11.48 | track bench |
| Gain, pins to outputs at 100 MHz (dB) | | -6.36 | -6.06 | -6.89 | -6.43 | track bench |
| Peaking in track (dB) | | 0.26 | 0.11 | 0.04 | 0.17 | track bench |
| Hold isolation at 2 GHz (dB) | at least 40 | 113.5 | 130.6 | 123.2 | 103.3 | hold bench |
| Hold isolation under mismatch, mean - 3 sigma (dB) | at least 34 | | 93.7 | | | hold bench, 30 samples |
| SFDR at 0.97 GHz (dBc) | at least 40 typical, 37 every corner | 50.47 | 46.66 | 47.26 | 49.41 | sfdr bench |
| Held amplitude (V, differential) | | 0.0962 | 0.1039 | 0.0934 | 0.0916 | sfdr bench |
| Droop (mV/ns) | at most 1, fast corner | | | | 0.0051 | droop bench |
| Power (mW) | at most 35, typical | 31.90 | 21.29 | 22.55 | 43.68 | sfdr bench |
| Power-down supply current (uA) | at most 20 (project row) | 1.60 | 1.05 | 1.61 | 4.86 | powerdown bench |
| Wake-up to 1 mV (ns) | at most 100 (project row) | 16.8 | 21.1 | 21.4 | 13.8 | wake bench |
| Model SFDR at 0.97 GHz (dBc) | at least 40 typical (project row) | 50.66 | 46.09 | 47.05 | 49.91 | model bench, model |
| Model less transistor SFDR, magnitude (dB) | at most 2 | 0.19 | 0.57 | 0.20 | 0.49 | model bench |
| Model SFDR at 1.97 GHz (dBc) | at least 37 typical (stretch) | 48.92 | 44.52 | 46.00 | 48.61 | model bench, model |
| Transistor SFDR at 1.97 GHz (dBc) | | 48.91 | 46.04 | 47.02 | 48.08 | model bench |
| Model less transistor SFDR at 1.97 GHz, magnitude (dB) | at most 2 (project row) | 0.01 | 1.52 | 1.02 | 0.53 | model bench |

SFDR is set by the third harmonic at every corner (bin 35 of 128). The power limit applies at typical only, and the droop limit at fast_1p32V_85C only, where leakage is highest. At 1.97 GHz the model reads low at the slow corners, by 1.5 dB at slow_1p08V_m40C (doc/notes/model-nyquist-slow-corner.md).

The sampler core alone is signed off by `signoff run signoff/sampler.toml`: zero DRC errors, an LVS match, and a hold isolation of at least 113.3 dB at every corner, driven through 28 ohm and loaded by the followers. Each hold node's extracted coupling to BUFP and to BUFN agrees within 0.018 fF. The sampler did not change in this step.

## Power-down

The powerdown bench holds ENABLE low with CLK running at 4 GHz, a full-scale 0.97 GHz input, and IBIAS drawn by a bench NMOS mirror whose output leaves saturation once the channel lets go of the pin. It averages the supply current over two input periods (2.065 ns) after 3 ns of transient. The wake bench starts in power-down with a DC input at three quarters of full scale, raises ENABLE at 2 ns and lowers it again at 114 ns. Its wake-up time runs from ENABLE's rise to the first held sample after which every later one stays within 1 mV of the last before ENABLE falls, and the samples within 1 mV must span at least 10 ns or the run fails. Both come from the same `signoff run` as the results above.

| Figure | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C | Source |
|---|---|---|---|---|---|
| Supply current in power-down (uA) | 1.60 | 1.05 | 1.61 | 4.86 | powerdown bench |
| Hold nodes in power-down, highest (mV) | 2.1 | 2.3 | 2.2 | 1.9 | powerdown bench |
| Outputs in power-down, lowest (V) | 1.1997 | 1.0796 | 1.0797 | 1.3197 | powerdown bench |
| Wake-up to 1 mV (ns) | 16.8 | 21.1 | 21.4 | 13.8 | wake bench |
| Settled held output (mV, differential) | 71.7 | 76.6 | 69.1 | 68.8 | wake bench |
| Hold nodes from 0 to 2 ns, largest magnitude (mV) | 15.0 | 15.9 | 14.8 | 14.1 | wake bench |
| Any net above VDD in power-down (V) | 0.104 | 0.109 | 0.102 | 0.094 | wake bench |
| Any net below VSS in power-down (V) | 0.145 | 0.144 | 0.148 | 0.151 | wake bench |
| Any net above VDD from ENABLE's rise to its fall (V) | 0.129 | 0.144 | 0.129 | 0.100 | wake bench |
| Any net below VSS from ENABLE's rise to its fall (V) | 0.180 | 0.142 | 0.142 | 0.219 | wake bench |
| Any net above VDD after ENABLE falls (V) | 0.087 | 0.106 | 0.078 | 0.126 | wake bench |
| Any net below VSS after ENABLE falls (V) | 0.145 | 0.184 | 0.156 | 0.151 | wake bench |

The power-down current is leakage plus displacement current. In power-down the input pair's source nodes are held only by the pair's subthreshold conduction, follow the input through the pair's gates, and hang on VDD through the tails' drain junctions. They wander by a few mV with the beat of the input against the clock, which puts about 1 uA either way on a 2 ns average (doc/notes/powerdown-current-window.md). The blocks alone, from their block benches with ENABLE low, draw 0.12 nA (slow_1p08V_m40C) to 0.33 uA (fast_1p32V_85C) in the bias, 0.5 nA to 0.67 uA in the output buffer and leakage only in the clock driver.

In power-down the nets beyond the rails are CLKB, which CLK kicks to about 0.14 V below VSS through the NOR's devices, and DISABLE, the driver's complement of ENABLE, about 0.1 V above VDD. After ENABLE rises they are PHI and PHIB in normal clocking (below) and the hold nodes, which the first hold edges push up to 0.22 V below VSS while the buffer outputs are still at VSS. The wake-up is set by VBPI, which the 200 uA leg pulls from VDD to its operating point across the tails' gates and the decoupling cmim. ENABLE is not timed against CLK. If it rises during a hold phase, the first PHI low phase can be short (33 ps at fast_1p32V_85C in block_clock_driver), which the wake-up time covers.

## Input buffer operating point

At 1.08 V the input tails leave saturation, so the input buffer's current and the hold common mode follow the corner. These figures come from the input buffer's block bench (block_input_buffer, `signoff sim` at every corner as `make blocks` runs it, schematic blocks with the sampler core extracted).

| Corner | Input buffer current (mA) | Hold common mode (V) | Tail source-drain voltage, minimum (V) |
|---|---|---|---|
| typ_1p20V_27C | 17.22 | 0.243 | 0.312 |
| slow_1p08V_m40C | 12.79 | 0.196 | 0.153 |
| slow_1p08V_85C | 13.83 | 0.213 | 0.181 |
| fast_1p32V_85C | 20.75 | 0.267 | 0.494 |

## Clock edges

These figures come from the clock driver's block bench (block_clock_driver, `signoff sim` at every corner, driving the extracted sampler core). The peaks beyond the rails are taken over eight whole periods after start-up and come through the last stages' gate-drain coupling.

| Figure | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| PHI fall, 10 to 90 % (ps) | 17.7 | 23.3 | 25.6 | 15.0 |
| PHIB rise after PHI falls (ps) | 6.4 | 2.3 | 2.3 | 3.3 |
| PHIB fall after PHI rises (ps) | 23.0 | 24.6 | 24.2 | 18.8 |
| PHI above 0.9 V each period (ps) | 113.9 | 108.1 | 104.6 | 116.6 |
| PHI above VDD (V) | 0.082 | 0.121 | 0.084 | 0.065 |
| PHI below VSS (V) | 0.053 | 0.101 | 0.064 | 0.042 |
| PHIB above VDD (V) | 0.071 | 0.086 | 0.060 | 0.052 |
| PHIB below VSS (V) | 0.052 | 0.038 | 0.010 | 0.045 |
| CLK's load (fF) | 88 | 82 | 82 | 94 |
| Driver power (mW) | 6.07 | 4.48 | 4.40 | 7.83 |

The PHI fall budget of 25 ps applies at slow_1p08V_m40C. With ENABLE low, PHI stays within 0.5 mV of VDD and PHIB within 1 mV of VSS while CLK runs.

## Power by block

Each block runs from its own supply source in its block bench, clocked or driven as in the sfdr bench (`signoff sim` of each block bench at every corner, schematic blocks with the sampler core extracted). The sum agrees with the sfdr bench's total within 0.5 mW at every corner. The sampler draws no supply current.

| Block | typ_1p20V_27C (mW) | slow_1p08V_m40C (mW) | slow_1p08V_85C (mW) | fast_1p32V_85C (mW) |
|---|---|---|---|---|
| input_buffer | 20.67 | 13.82 | 14.93 | 27.39 |
| clock_driver | 6.07 | 4.48 | 4.40 | 7.83 |
| output_buffer | 4.79 | 2.29 | 2.65 | 8.32 |
| bias | 0.48 | 0.40 | 0.40 | 0.56 |
| Sum | 32.01 | 20.99 | 22.38 | 44.10 |
| Whole channel, sfdr bench | 31.90 | 21.29 | 22.55 | 43.68 |

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise below is an estimate. The noise bench (benches/noise.sp, `signoff sim signoff/tha.toml noise`, schematic blocks with the sampler core extracted) runs .noise in track from 1 MHz to 1 THz and refers the integrated output noise to the pins by the gain at 100 MHz. A held sample carries the variance that its hold node had at the sampling instant, and the track-mode integral over the whole band already holds the switches' kT/C on the hold nodes, so the estimate is that integral alone. The bench prints the kT/C of each hold node's own capacitance, read from an AC run with the clock low, as the part of the estimate that it is. The 50 ohm source resistors are noiseless, because their noise is the driver's.

| Corner | Output noise in track (uV rms) | Estimate at the pins (uV rms) | Hold node capacitance (fF) | kT/C at the pins (uV rms) | kT/C share of the estimate's power | SNR at full scale (dB) |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 277 | 576 | 287 | 243 | 17.8 % | 47.8 |
| slow_1p08V_m40C | 236 | 473 | 299 | 196 | 17.2 % | 49.5 |
| slow_1p08V_85C | 285 | 631 | 301 | 258 | 16.7 % | 47.0 |
| fast_1p32V_85C | 315 | 660 | 276 | 281 | 18.2 % | 46.6 |

Earlier estimates added the kT/C of a 100 fF capacitor to the integral. That sum read 22 to 23 % high (708 uV at typical). The same bench checks that the kit's rppd makes thermal noise in .noise. A lone 20 um by 1.9 um rppd gives 1.000 times 4kTR at its own DC resistance at every corner, and the bench fails outside 0.8 to 1.25.

## Model

model/track_hold.sv is a real-number model of the channel, from the pins to the outputs, stepped every picosecond in Icarus. It carries:

- the input network as a pole and a zero,
- the degenerated pair as a polynomial of its gate-source voltage, with the source nodes as a loop whose time constants come from their own AC response, so the pair's third harmonic rises with frequency as it does on the transistors,
- the load as a pole and a right-half-plane zero, and the buffer output's common mode against input,
- the buffer's output impedance, through which the sampler's current beyond its linear load flows (the track current of the switch's and C_hold's nonlinearity, the kickback at each track start, and no load in hold),
- each switch's conductance, taken at the channel's mid-point, and each hold node's capacitance against voltage, so C_hold(v) is carried,
- each side's pedestal against its tracked level, read at the sample instant,
- hold-mode coupling to both buffer outputs and leakage,
- the followers' cubic transfer with a pole and a zero.

Each block's harmonics keep their phase through the chain, so the three third harmonics add as phasors. The model bench (`python3 -m measure.model`) simulates four block decks in benches/model/ at the corner being run, fits every parameter, and fails when a fit misses its data (for example by more than 2 % of an AC response up to 6 GHz). The defaults in model/track_hold.sv are the fit at typical, and the bench overrides all of them at its corner. It then runs the model and the transistors' own sfdr deck at 0.97 GHz and at 1.97 GHz, at every corner.

| Parameter at the corner | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| Pair loop gain | 0.906 | 0.831 | 0.741 | 0.896 |
| Source node time constant (ps) | 33.1 | 36.3 | 37.1 | 27.9 |
| Gate-source time constant (ps) | 4.12 | 3.86 | 3.76 | 4.01 |
| Buffer output impedance at DC (ohm) | 26.8 | 29.2 | 29.3 | 24.3 |
| Its pole and zero (ps) | 11.1, 1.3 | 11.9, 1.4 | 11.8, 1.5 | 10.7, 1.5 |
| Hold common mode (V) | 0.243 | 0.197 | 0.213 | 0.267 |
| Switch on-resistance at that level (ohm) | 23.0 | 30.5 | 34.4 | 20.5 |
| Hold node capacitance in track (fF) | 283 | 296 | 298 | 272 |
| Pedestal at that level (mV) | -1.0 | -12.4 | -12.3 | -4.8 |
| Follower gain | 0.687 | 0.665 | 0.642 | 0.708 |

These come from the model bench of the `signoff run` above. The pedestal is read 100 ps after PHI falls, at the sfdr row's sample instant, and it is mostly common mode.

## Long records

`make records` runs the model bench at every corner, and then the model alone, at typical and at the corner with the lowest transistor SFDR. The records are written to doc/records/.

All figures below come from the model, with the parameters of the model bench run of `make records` (schematic blocks with the sampler core extracted), run on a clean clone at commit 1fb656f. Each CSV names that run in its first line. The worst corner of that run is slow_1p08V_m40C (transistor SFDR 46.66 dBc). Every point ran, and none failed.

| Record | typ_1p20V_27C | slow_1p08V_m40C | File |
|---|---|---|---|
| SFDR of a 4096-sample record at 0.970 GHz, 0 dBFS (dBc) | 50.66 | 46.08 | model_spectrum.csv, model_sfdr_frequency.csv |
| SFDR at 31 MHz, 0 dBFS (dBc) | 52.20 | 48.23 | model_sfdr_frequency.csv |
| SFDR at 1.97 GHz, 0 dBFS (dBc) | 48.92 | 44.52 | model_sfdr_frequency.csv |
| SFDR at 0.97 GHz, -6 dBFS (dBc) | 62.94 | 58.45 | model_sfdr_amplitude.csv |
| SFDR at 0.97 GHz, -20 dBFS (dBc) | 91.03 | 86.57 | model_sfdr_amplitude.csv |

The frequency record holds every odd bin of a 128-sample record from 31 MHz to 1.97 GHz (32 points), and the amplitude record runs from -20 to 0 dBFS in 1 dB steps at 0.97 GHz, where 0 dBFS is 0.4 Vpp differential at the pins. The third harmonic is the largest spur at every point, so SFDR falls by 2 dB for each dB of amplitude and by about 3.3 dB (typical) to 3.7 dB (slow_1p08V_m40C) from 31 MHz to 1.97 GHz. At 1.97 GHz the transistors give 48.91 and 46.04 dBc (model bench), so the record's top point at slow_1p08V_m40C is 1.5 dB pessimistic. The 4096-sample record's next spurs are HD5 at -93.0 dBc and HD2 at -104.4 dBc at typical.

## Plots

![track response](figures/track_response.png)

Track-mode response from the pins' source to the outputs at every corner (track bench of `make figures`, sampler core extracted).

![hold isolation against frequency](figures/isolation_frequency.png)

Hold-mode isolation against input frequency at three corners (`make isolation_sweep`, doc/records/isolation_frequency.csv, sampler core extracted). The row's own figures at 2 GHz are the hollow squares. The scatter follows the level that the one hold edge catches, not the frequency (doc/notes/hold-isolation-frequency.md).

![wake-up](figures/wake_up.png)

Held samples after ENABLE rises, less the last one before it falls, at slow_1p08V_m40C (wake bench of `make figures`, sampler core extracted). The grey band is the 1 mV of the wake-up figure, and the dashed line its time.

![held-sample spectrum](figures/sfdr_typical.png)

Spectrum of the 128 held samples at 0.97 GHz full scale, typ_1p20V_27C (sfdr bench of `make figures`, sampler core extracted).

![model spectrum](figures/model_spectrum.png)

Spectrum of a 4096-sample record of the model at 0.97 GHz full scale, typ_1p20V_27C (`make records`).

![model SFDR against frequency](figures/model_sfdr_frequency.png)

![model SFDR against amplitude](figures/model_sfdr_amplitude.png)

Model SFDR against input frequency at full scale, and against amplitude at 0.97 GHz, at typ_1p20V_27C and slow_1p08V_m40C (`make records`).

![sampler core](figures/sampler_layout.png)

The sampler core as drawn by layout/sampler.py: each half is one row of ten 10 um fingers (charge dummy, four switch fingers, four feedthrough dummy fingers, charge dummy) sharing the hold diffusions, the halves are mirror images, and BUFP and BUFN run across both rows on Metal3.

## Known limitations

- Track bandwidth is 7.88 GHz at slow_1p08V_85C, 13 % over the limit.
- The input tails leave saturation at 1.08 V, so the input buffer's current and the hold common mode follow the corner (table above).
- Hold isolation above 90 dB says only that the drawn halves match. Substrate and supply coupling and plate mismatch are not modelled.
- The blocks other than the sampler core are not drawn, so their wire loads and well junctions are estimates.
- At 1.97 GHz the model reads 1.0 to 1.5 dB low at the slow corners, within the 2 dB that the project holds it to. Its long records at slow_1p08V_m40C are pessimistic by about that much at the top of the band.
- ENABLE is asynchronous to CLK, so the first PHI low phase after it rises can be short. The wake-up time covers it.
- Other budgets that are not met are listed in doc/design_review.rst.
