# dobber-track datasheet

dobber-track is one channel of a 4 GS/s differential track-and-hold front end for a time-interleaved ADC, at transistor level on IHP SG13G2. It tracks INP and INN while CLK is high and holds them on two 100 fF cap_cmim capacitors while CLK is low. Each hold node carries an always-off NMOS identical to its sampling switch, whose far end sits on the opposite buffer output, so the two drain-source couplings cancel in hold. A half-width charge dummy on PHIB takes back the switch's channel charge at the hold edge. Every device is sg13_lv MOS.

The signal path is a PMOS input buffer with a 100 ohm differential termination and a capacitively bypassed degeneration, the NMOS sampler, and PMOS source followers with rppd loads. A bias mirror sets the input buffer's tails from IBIAS, and a tapered inverter chain makes PHI and PHIB from CLK. The block diagram is in the README.

The IP has no logic, so no logic bench, reset test or OpenROAD flow applies to it.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| INP, INN | input | 0.4 Vpp differential full scale at the pins, 0.15 V common mode set by the driver, 100 ohm differential termination on chip |
| CLK | input | rail-to-rail 4 GHz clock, 50 % duty, high = track |
| IBIAS | input | 100 uA drawn out of the pin |
| OUTP, OUTN | output | held differential output, each side into the next stage's 100 fF |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Sample rate | 4 GS/s, CLK from 0 to VDD with 20 ps edges through 50 ohm |
| Input | 50 ohm source a side, 0.15 V common mode, full scale 0.4 Vpp differential at the pins |
| Load | 100 fF cap_cmim on each output |
| Sample instant | differential output 100 ps after PHI falls through half of VDD |

The four corners are those of signoff/tha.limits.toml. typ_1p20V_27C is tt at 1.2 V and 27 C. slow_1p08V_m40C and slow_1p08V_85C are ss MOS with the wcs passives at 1.08 V. fast_1p32V_85C is ff MOS with the bcs passives at 1.32 V.

## Results

Every figure in this table comes from `signoff run signoff/tha.toml`, which ended SIGNOFF PASS. In that run the sampler core is its extracted layout (Magic, capacitance only) and the other four blocks are schematics with junction areas and estimated wire loads. The model rows come from the model bench of the same run, in which the SystemVerilog model runs with parameters fitted to block simulations at the same corner.

| Figure | Limit | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C | Source |
|---|---|---|---|---|---|---|
| Track bandwidth (GHz) | at least 7 | 10.34 | 8.53 | 7.86 | 11.48 | track bench |
| Gain, pins to outputs at 100 MHz (dB) | | -6.34 | -6.04 | -6.87 | -6.41 | track bench |
| Peaking in track (dB) | | 0.22 | 0.09 | 0.02 | 0.14 | track bench |
| Hold isolation at 2 GHz (dB) | at least 40 | 113.6 | 130.9 | 123.7 | 103.4 | hold bench |
| Hold isolation under mismatch, mean - 3 sigma (dB) | at least 34 | | 92.7 | | | hold bench, 30 samples |
| SFDR at 0.97 GHz (dBc) | at least 40 typical, 37 every corner | 50.54 | 46.77 | 47.31 | 49.43 | sfdr bench |
| Held amplitude (V, differential) | | 0.0963 | 0.1037 | 0.0934 | 0.0918 | sfdr bench |
| Droop (mV/ns) | at most 1, fast corner | | | | 0.0051 | droop bench |
| Power (mW) | at most 35, typical | 31.89 | 21.28 | 22.54 | 43.66 | sfdr bench |
| Model SFDR at 0.97 GHz (dBc) | at least 40 typical (project row) | 50.80 | 46.25 | 47.18 | 49.96 | model bench, model |
| Model less transistor SFDR, magnitude (dB) | at most 2 | 0.26 | 0.51 | 0.13 | 0.53 | model bench |
| Model SFDR at 1.97 GHz (dBc) | at least 37 typical (stretch) | 48.81 | 43.75 | 45.31 | 48.66 | model bench, model |
| Transistor SFDR at 1.97 GHz (dBc) | | 48.99 | | | | model bench |

SFDR is set by the third harmonic at every corner (bin 35 of 128). The power limit applies at typical only, and the droop limit at fast_1p32V_85C only, where leakage is highest. At 1.97 GHz the model differs from a transistor run of the same deck by 0.18 dB at typical.

The sampler core alone is signed off by `signoff run signoff/sampler.toml`: zero DRC errors, an LVS match, and a hold isolation of at least 113.3 dB at every corner, driven through 28 ohm and loaded by the followers. Each hold node's extracted coupling to BUFP and to BUFN agrees within 0.018 fF.

## Input buffer operating point

At 1.08 V the input tails leave saturation, so the input buffer's current and the hold common mode follow the corner. These figures come from the input buffer's block bench (`make blocks`, block_input_buffer, schematic blocks with the sampler core extracted).

| Corner | Input buffer current (mA) | Hold common mode (V) | Tail source-drain voltage, minimum (V) |
|---|---|---|---|
| typ_1p20V_27C | 17.32 | 0.244 | 0.311 |
| slow_1p08V_m40C | 12.90 | 0.197 | 0.151 |
| slow_1p08V_85C | 13.94 | 0.214 | 0.179 |
| fast_1p32V_85C | 20.83 | 0.268 | 0.493 |

## Power by block

Each block runs from its own supply source in its block bench, clocked or driven as in the sfdr bench (`make blocks`, schematic blocks with the sampler core extracted). The sum agrees with the sfdr bench's total within 0.5 mW at every corner. The sampler draws no supply current.

| Block | typ_1p20V_27C (mW) | slow_1p08V_m40C (mW) | slow_1p08V_85C (mW) | fast_1p32V_85C (mW) |
|---|---|---|---|---|
| input_buffer | 20.78 | 13.93 | 15.06 | 27.50 |
| clock_driver | 5.95 | 4.35 | 4.27 | 7.69 |
| output_buffer | 4.80 | 2.29 | 2.65 | 8.34 |
| bias | 0.48 | 0.40 | 0.40 | 0.56 |
| Sum | 32.01 | 20.97 | 22.38 | 44.10 |
| Whole channel, sfdr bench | 31.89 | 21.28 | 22.54 | 43.66 |

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise below is an estimate. The noise bench (benches/noise.sp, `signoff sim signoff/tha.toml noise`, schematic blocks with the sampler core extracted) runs .noise in track from 1 MHz to 1 THz and refers the integrated output noise to the pins by the gain at 100 MHz. It adds, in power, the kT/C of the two 100 fF hold capacitors, referred to the pins by the input buffer's gain. The track-mode integral already holds the switches' own kT/C, and each hold node carries about 280 fF in all, so the estimate reads high on both counts. The 50 ohm source resistors are noiseless, because their noise is the driver's.

| Corner | Output noise in track (uV rms) | Referred to the pins (uV rms) | kT/C at the pins (uV rms) | Estimate at the pins (uV rms) | SNR at full scale (dB) |
|---|---|---|---|---|---|
| typ_1p20V_27C | 277 | 575 | 411 | 707 | 46.0 |
| slow_1p08V_m40C | 235 | 472 | 339 | 581 | 47.7 |
| slow_1p08V_85C | 285 | 628 | 446 | 770 | 45.3 |
| fast_1p32V_85C | 315 | 659 | 467 | 808 | 44.9 |

The same bench checks that the kit's rppd makes thermal noise in .noise. A lone 20 um by 1.9 um rppd gives 1.000 times 4kTR at its own DC resistance at every corner, and the bench fails outside 0.8 to 1.25.

## Model

model/track_hold.sv is a real-number model of the channel, from the pins to the outputs, stepped every picosecond in Icarus. It carries:

- the input network as a pole and a zero,
- the degenerated pair as a polynomial of its gate-source voltage, with the source nodes as a loop whose time constants come from their own AC response, so the pair's third harmonic rises with frequency as it does on the transistors,
- the load as a pole and a right-half-plane zero, and the buffer output's common mode against input,
- each switch's conductance and each hold node's capacitance against voltage, so C_hold(v) is carried,
- each side's pedestal against its tracked level, read at the sample instant,
- hold-mode coupling to both buffer outputs and leakage,
- the followers' cubic transfer with a pole and a zero.

Each block's harmonics keep their phase through the chain, so the three third harmonics add as phasors. The model bench (`python3 -m measure.model`) simulates four block decks in benches/model/ at the corner being run, fits every parameter, and fails when a fit misses its data (for example by more than 2 % of an AC response up to 6 GHz). The defaults in model/track_hold.sv are the fit at typical, and the bench overrides all of them at its corner.

| Parameter at the corner | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| Pair loop gain | 0.909 | 0.835 | 0.744 | 0.898 |
| Source node time constant (ps) | 32.4 | 35.5 | 36.2 | 27.2 |
| Gate-source time constant (ps) | 4.13 | 3.86 | 3.76 | 4.01 |
| Hold common mode (V) | 0.244 | 0.198 | 0.215 | 0.269 |
| Switch on-resistance at that level (ohm) | 23.1 | 30.7 | 34.6 | 20.5 |
| Hold node capacitance in track (fF) | 282 | 295 | 296 | 270 |
| Pedestal at that level (mV) | -1.3 | -12.0 | -12.1 | -5.0 |
| Follower gain | 0.688 | 0.666 | 0.643 | 0.709 |

The pedestal is read 100 ps after PHI falls, at the sfdr row's sample instant, and it is mostly common mode.

## Long records

`make records` runs the model bench at every corner, and then the model alone, at typical and at the corner with the lowest transistor SFDR. The records are written to doc/records/.

All figures below come from the model, with the parameters of the model bench run of `make records` (schematic blocks with the sampler core extracted). Each CSV names that run in its first line. The worst corner of that run is slow_1p08V_m40C (transistor SFDR 46.77 dBc). Every point ran, and none failed.

| Record | typ_1p20V_27C | slow_1p08V_m40C | File |
|---|---|---|---|
| SFDR of a 4096-sample record at 0.970 GHz, 0 dBFS (dBc) | 50.80 | 46.25 | model_spectrum.csv, model_sfdr_frequency.csv |
| SFDR at 31 MHz, 0 dBFS (dBc) | 52.25 | 48.41 | model_sfdr_frequency.csv |
| SFDR at 1.97 GHz, 0 dBFS (dBc) | 48.81 | 43.75 | model_sfdr_frequency.csv |
| SFDR at 0.97 GHz, -6 dBFS (dBc) | 63.08 | 58.62 | model_sfdr_amplitude.csv |
| SFDR at 0.97 GHz, -20 dBFS (dBc) | 91.18 | 86.74 | model_sfdr_amplitude.csv |

The frequency record holds every odd bin of a 128-sample record from 31 MHz to 1.97 GHz (32 points), and the amplitude record runs from -20 to 0 dBFS in 1 dB steps at 0.97 GHz, where 0 dBFS is 0.4 Vpp differential at the pins. The third harmonic is the largest spur at every point, so SFDR falls by 2 dB for each dB of amplitude and by about 3.4 dB (typical) to 4.7 dB (slow_1p08V_m40C) from 31 MHz to 1.97 GHz. The 4096-sample record's next spurs are HD5 at -92.8 dBc and HD2 at -103.9 dBc at typical.

## Plots

![track response](figures/track_response.png)

Track-mode response from the pins' source to the outputs at every corner (track bench of `make figures`, sampler core extracted).

![hold isolation against frequency](figures/isolation_frequency.png)

Hold-mode isolation against input frequency at three corners (`make isolation_sweep`, doc/records/isolation_frequency.csv, sampler core extracted). The row's own figures at 2 GHz are the hollow squares. The scatter follows the level that the one hold edge catches, not the frequency (doc/notes/hold-isolation-frequency.md).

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

- Track bandwidth is 7.86 GHz at slow_1p08V_85C, 12 % over the limit.
- The input tails leave saturation at 1.08 V, so the input buffer's current and the hold common mode follow the corner (table above).
- Hold isolation above 90 dB says only that the drawn halves match. Substrate and supply coupling and plate mismatch are not modelled.
- The blocks other than the sampler core are not drawn, so their wire loads are estimates.
- Other budgets that are not met are listed in doc/design_review.rst.
