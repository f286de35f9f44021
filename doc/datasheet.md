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

Every figure in this table comes from `signoff sim` of each row bench at every corner at commit 376b6de, the circuit and layout that `make test` signs off with SIGNOFF PASS. In those runs the sampler core, the input buffer and the output buffer are their extracted layouts (Magic, capacitance only), merged by layout/merge.py, and the clock driver and the bias are schematics with junction areas and estimated wire loads. The wires between blocks are in circuit/track_hold.spice as the kit's Rparasitic and cparasitic. signoff labels the rows "met on the schematic", because the runs mix both. The wiring row comes from the wiring bench, which inserts each drawn block's computed wiring resistance into a copy of the extracted netlists. The model rows come from the model bench, in which the SystemVerilog model runs with parameters fitted to block simulations at the same corner.

The merge does three things to Magic's netlist. It merges each device's parallel fingers into one instance, which keeps the run times of the schematic. Merging also sets the gate capacitance. The kit's lv cards divide the outer gate fringe by ng, so a merged device carries the fringe of one finger, like the schematic's devices, and every figure here holds for that form. Simulated one instance a finger, as Magic writes it, the blocks carry more gate capacitance, and with the drawn wiring resistance the track bandwidth at slow_1p08V_85C falls below 7 GHz (track and wiring benches at that corner on the merged netlists split back into single fingers, a one-off run at commit 30ca016). It gives each device the junction areas and edges that its layout script draws, because Magic hands the whole diffusion of a node shared by several fingers to one of them on top of every finger's own share (about 25 fF of junction on each hold node that is not drawn), and it fails when a device has no drawn entry or a diffusion net's total is more than 5 % off the drawing. And it writes pre_layout=1 on every MOS. Magic's netlist sets pre_layout=0, which takes out the kit's allowance for a gate's coupling to its own contacts and first metal (about 0.12 fF/um a side for NMOS and 0.2 fF/um for PMOS), while Magic itself extracts only about a tenth of that. Its own gate couplings stay on top, about 10 % over, on the safe side.

| Figure | Limit | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C | Source |
|---|---|---|---|---|---|---|
| Track bandwidth (GHz) | at least 7 | 10.83 | 8.65 | 7.93 | 12.24 | track bench |
| Track bandwidth with the drawn wiring resistance (GHz) | at least 7 (project row) | 10.41 | 8.43 | 7.62 | 11.57 | wiring bench |
| Gain, pins to outputs at 100 MHz (dB) | | -7.92 | -7.34 | -8.21 | -8.03 | track bench |
| Peaking in track (dB) | | 0.85 | 0.33 | 0.19 | 0.88 | track bench |
| Hold isolation at 2 GHz (dB) | at least 40 | 81.09 | 81.55 | 81.49 | 80.42 | hold bench |
| Hold isolation under mismatch, mean - 3 sigma (dB) | at least 34 | | 80.43 | | | hold bench, 30 samples |
| SFDR at 0.97 GHz (dBc) | at least 40 typical, 37 every corner | 52.02 | 47.32 | 48.21 | 51.21 | sfdr bench |
| Held amplitude (V, differential) | | 0.0805 | 0.0892 | 0.0800 | 0.0765 | sfdr bench |
| Droop (mV/ns) | at most 1, fast corner | | | | 0.0037 | droop bench |
| Power (mW) | at most 35, typical | 33.74 | 22.01 | 23.24 | 46.64 | sfdr bench |
| Power-down supply current (uA) | at most 20 (project row) | 1.64 | 1.05 | 1.69 | 5.16 | powerdown bench |
| Wake-up to 1 mV (ns) | at most 100 (project row) | 18.6 | 23.9 | 24.1 | 14.8 | wake bench |
| Model SFDR at 0.97 GHz (dBc) | at least 40 typical (project row) | 52.71 | 47.49 | 48.46 | 51.84 | model bench, model |
| Model less transistor SFDR, magnitude (dB) | at most 2 | 0.69 | 0.17 | 0.25 | 0.63 | model bench |
| Model SFDR at 1.97 GHz (dBc) | at least 37 typical (stretch) | 50.97 | 46.84 | 48.33 | 50.62 | model bench, model |
| Transistor SFDR at 1.97 GHz (dBc) | | 50.29 | 47.72 | 48.96 | 49.67 | model bench |
| Model less transistor SFDR at 1.97 GHz, magnitude (dB) | at most 2 (project row) | 0.68 | 0.88 | 0.64 | 0.94 | model bench |

SFDR is set by the third harmonic at every corner (bin 35 of 128). The power limit applies at typical only, and the droop limit at fast_1p32V_85C only, where leakage is highest. The model rows come from the model bench of `make records` at commit 2427d9b, on the same circuit and layout. At 1.97 GHz the model reads 0.7 to 0.9 dB high at typical and fast and 0.6 to 0.9 dB low at the slow corners, and its largest error there is 0.94 dB (doc/notes/model-nyquist-slow-corner.md).

The track bandwidth's margin at slow_1p08V_85C is 13 % without the wiring resistance and 8.8 % with it on the merged netlists, against the 10 % that the plan aims at with the wiring. On the corrected netlists before the input buffer was resized it was 7.09 GHz, and 6.92 GHz with the wiring. The input pair's overlaps, with the kit's allowance, set the lowest pole (the 50 ohm source against the pins), so the pair went from 320 to 256 um, its tails and loads were resized to hold the common mode within 34 mW, and the degeneration rose so that the same bypass lifts the band edge (doc/notes/signal-path-bandwidth-split.md, doc/notes/input_buffer-allowance-redesign.md). The response peaks most at typical and fast, where the poles sit above the bypass zero, by at most 0.88 dB at the four corners, and up to 1.33 dB at slow MOS, 1.32 V and -40 C (crossed corners of `make crossed`, doc/records/crossed_corners.csv).

## Drawn blocks

Each drawn block is built from its gdstk script by `make layout` and signed off alone by `signoff run signoff/BLOCK.toml` (zero DRC errors in the kit's KLayout deck, an LVS match, and the block's own rows). The own rows below come from `signoff sim` of each block's benches at commit 376b6de on the merged extracted netlists, and the areas and wiring capacitance from `signoff run signoff/BLOCK.toml --only pex` there. The wiring resistances are computed by each layout script from its own cuts and squares at the kit's maximum figures (process specification, sections 2.13 and 2.14), and the currents are each block's operating point at fast_1p32V_85C, against the kit's limits (section 2.15).

| Figure | sampler | input_buffer | output_buffer |
|---|---|---|---|
| Area (um2) | 799 | 10,786 | 479 |
| Extracted wiring capacitance (fF) | 65.2 | 1,284 | 198 |
| Extracted devices, merged | 22 into 8 | 353 into 20 | 50 into 6 |
| Worst current ratio (at most 1, project row) | 0.54, a PHIB gate contact | 0.96, a pair stripe's Metal1 | 0.83, a follower stripe's Metal1 |
| Own row | hold isolation 81.0 dB (at least 40) | bandwidth to BUF 11.82 GHz (at least 11) | bandwidth to OUT 15.75 GHz (at least 15) |

The own rows at every corner:

| Row | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| sampler: hold isolation at 2 GHz, between 28 ohm sources and the followers (dB) | 81.04 | 81.21 | 81.23 | 81.04 |
| input_buffer: bandwidth from the 50 ohm source to BUF, loaded by the core and followers through the top-level wires (GHz) | 14.42 | 12.27 | 11.82 | 15.62 |
| input_buffer: peaking of that response (dB) | 1.17 | 0.65 | 0.48 | 1.15 |
| output_buffer: bandwidth from the hold node to OUT into 100 fF through the top-level wires (GHz) | 21.80 | 16.96 | 15.75 | 27.78 |

The buffers' own benches load their outputs through the same estimated wires as circuit/track_hold.spice (BUF 20 um, HOLD 10 um and OUT 50 um of Metal3), which took 0.17 GHz from the input buffer's row and 1.0 GHz from the output buffer's at slow_1p08V_85C (doc/notes/buffers-bench-wires.md). The input buffer's own response peaks by up to 1.17 dB at typical. The whole track response, which the followers' pole also shapes, peaks by at most 0.88 dB at the four corners, and up to 1.33 dB at slow MOS, 1.32 V and -40 C (crossed corners).

Path resistances at the kit's maximum figures (layout scripts, as `make layout` prints them):

| Path | Resistance (ohm) | Budget (ohm) |
|---|---|---|
| Each hold capacitor to its hold node | 1.33 | 2 |
| Each switch's PHI feed, core edge to its gate contacts | 12.6 | none yet (finding 30) |
| Each charge dummy's PHIB feed, core edge to its gate contacts | 56.7 | none yet (finding 30) |
| Each switch's hold path | 1.79 | 2 |
| HOLDP switch's buffer path, HOLDN switch's buffer path | 1.62, 1.91 | 2 each, within 0.5 of each other |
| Each pair half's gate feed from its pin, with the fingers' own poly | 2.40 (0.66 at target without the poly) | 2.5 |
| Degeneration, both heads (48.6 ohm) | 0.71 | 0.97 |
| Each input load, both heads (26.9 ohm) | 0.43 | 0.54 |
| Each termination half, both heads and the run from the pin (50 ohm) | 0.67 | 1.0 |
| Each tail's supply plate (drop at fast_1p32V_85C) | 0.146 (1.62 mV) | 0.180 (2 mV) |
| Each follower's drain through its footer to VSS | 0.54 | 1 |
| Each output load, both heads (138.6 ohm) | 1.40 | 2.77 |

The input pair's wells carry 42.3 fF each (200.6 um2 and 80.8 um of edge at 0.89 V) and the followers' wells 19.0 fF each (66.6 um2 and 32.7 um at 0.886 V), from the kit's isolation-box well diode. Magic extracts no well junction, so layout/merge.py adds them to the merged netlists. The core's hold nodes couple 6.173 and 6.153 fF to their own switch's buffer net and 6.137 and 6.140 fF to the other, a residual of +0.036 fF on HOLDP and +0.014 fF on HOLDN (core bench). With the kit's gate-contact allowance and the drawn junctions, each hold node is 286.25 fF (HOLDP) and 286.23 fF (HOLDN) in track at typ_1p20V_27C (noise bench). Without the allowance, and without Magic's node lump, they read 265.97 and 265.96 fF.

As a check on the computed resistances, `make rc_extraction` has Magic extract the three drawn blocks with resistance as well and runs the track deck at slow_1p08V_85C on its netlists (doc/records/rc_extraction.csv, which names its run). Magic's own netlists lack the gate-contact allowance, so they are compared with each other. Magic's resistance in the input buffer alone takes the track bandwidth from 8.17 to 7.96 GHz and in the output buffer alone to 8.16 GHz. In the sampler alone it gives 8.43 GHz, higher, because Magic's resistance netlist drops the node lump that its capacitance netlist puts on the charge dummies. On the merged netlists the layout scripts' resistances cost more, 0.31 GHz (7.93 to 7.62 GHz), because they also count the gate poly of the input pair's and the followers' fingers, which Magic gives no resistance. Before the pair's gate feed was redrawn, Magic found 20.7 ohm in it that no layout script listed (doc/notes/input_buffer-gate-feed-resistance.md).

## Power-down

The powerdown bench holds ENABLE low with CLK running at 4 GHz, a full-scale 0.97 GHz input, and IBIAS drawn by a bench NMOS mirror whose output leaves saturation once the channel lets go of the pin. It averages the supply current over two input periods (2.065 ns) after 3 ns of transient. The wake bench starts in power-down with a DC input at three quarters of full scale, raises ENABLE at 2 ns and lowers it again at 114 ns. Its wake-up time runs from ENABLE's rise to the first held sample after which every later one stays within 1 mV of the last before ENABLE falls, and the samples within 1 mV must span at least 10 ns or the run fails. Both come from the `signoff sim` runs of the results above, with the three drawn blocks extracted.

| Figure | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C | Source |
|---|---|---|---|---|---|
| Supply current in power-down (uA) | 1.64 | 1.05 | 1.69 | 5.16 | powerdown bench |
| Hold nodes in power-down, highest (mV) | 1.7 | 1.9 | 1.9 | 1.6 | powerdown bench |
| Outputs in power-down, lowest (V) | 1.1998 | 1.0797 | 1.0798 | 1.3198 | powerdown bench |
| Wake-up to 1 mV (ns) | 18.6 | 23.9 | 24.1 | 14.8 | wake bench |
| Settled held output (mV, differential) | 59.5 | 65.1 | 58.7 | 56.9 | wake bench |
| Hold nodes from 0 to 2 ns, largest magnitude (mV) | 12.5 | 13.3 | 12.5 | 11.7 | wake bench |
| Any net above VDD in power-down (V) | 0.104 | 0.110 | 0.102 | 0.094 | wake bench |
| Any net below VSS in power-down (V) | 0.145 | 0.144 | 0.148 | 0.151 | wake bench |
| Any net above VDD from ENABLE's rise to its fall (V) | 0.129 | 0.144 | 0.129 | 0.100 | wake bench |
| Any net below VSS from ENABLE's rise to its fall (V) | 0.184 | 0.137 | 0.143 | 0.230 | wake bench |
| Any net above VDD after ENABLE falls (V) | 0.084 | 0.098 | 0.073 | 0.126 | wake bench |
| Any net below VSS after ENABLE falls (V) | 0.145 | 0.144 | 0.148 | 0.151 | wake bench |

The wake bench saves a named list of nets, the pins and every net that the schematics name (measure/wake.py), and the rail figures are taken over that list. Nodes inside the drawn blocks' extractions and inside the kit's devices are not in it.

The power-down current is leakage plus displacement current. In power-down the input pair's source nodes are held only by the pair's subthreshold conduction, follow the input through the pair's gates, and hang on VDD through the tails' drain junctions. They wander by a few mV with the beat of the input against the clock, which puts about 1 uA either way on a 2 ns average (doc/notes/powerdown-current-window.md). The blocks alone, from their block benches with ENABLE low, draw 0.12 nA (slow_1p08V_m40C) to 0.33 uA (fast_1p32V_85C) in the bias, 0.5 nA to 0.67 uA in the output buffer and leakage only in the clock driver.

In power-down the nets beyond the rails are CLKB, which CLK kicks to about 0.14 V below VSS through the NOR's devices, and DISABLE, the driver's complement of ENABLE, about 0.1 V above VDD. After ENABLE rises they are PHI and PHIB in normal clocking (below) and the hold nodes, which the first hold edges push below VSS while the buffer outputs are still at VSS. The wake-up is set by VBPI, which the 200 uA leg pulls from VDD to its operating point across the tails' gates and the decoupling cmim. ENABLE is not timed against CLK. If it rises during a hold phase, the first PHI low phase can be short (33 ps at fast_1p32V_85C in block_clock_driver), which the wake-up time covers.

## Input buffer operating point

At 1.08 V the input tails leave saturation, so the input buffer's current and the hold common mode follow the corner. These figures come from the input buffer's block bench (block_input_buffer at every corner by `signoff sim` at commit 376b6de, with the sampler core, the input buffer and the output buffer extracted). The hold common mode stays at or above 0.19 V at every corner.

| Corner | Input buffer current (mA) | Hold common mode (V) | Tail source-drain voltage, minimum (V) | Gain at 0.97 GHz |
|---|---|---|---|---|
| typ_1p20V_27C | 18.24 | 0.245 | 0.268 | 0.62 |
| slow_1p08V_m40C | 13.11 | 0.191 | 0.124 | 0.68 |
| slow_1p08V_85C | 14.10 | 0.207 | 0.146 | 0.64 |
| fast_1p32V_85C | 22.19 | 0.272 | 0.443 | 0.59 |

## Clock edges

These figures come from the clock driver's block bench (block_clock_driver by `signoff sim` at commit 376b6de, the driver's schematic driving the extracted and merged sampler core through the 30 um PHI and PHIB wires of circuit/track_hold.spice, doc/notes/clock_driver-bench-route.md). PHI and PHIB are read at the core's end of the route. The peaks beyond the rails are taken over eight whole periods after start-up and come through the last stages' gate-drain coupling.

| Figure | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| PHI fall at the core's end, 10 to 90 % (ps) | 17.8 | 23.2 | 25.5 | 15.3 |
| PHIB rise after PHI falls (ps) | 6.2 | 1.8 | 1.7 | 3.4 |
| PHIB fall after PHI rises (ps) | 25.0 | 26.6 | 26.4 | 20.8 |
| PHI above 0.9 V each period (ps) | 113.9 | 108.5 | 104.9 | 117.1 |
| PHI above VDD (V) | 0.080 | 0.117 | 0.082 | 0.064 |
| PHI below VSS (V) | 0.053 | 0.102 | 0.064 | 0.042 |
| PHIB above VDD (V) | 0.069 | 0.080 | 0.056 | 0.052 |
| PHIB below VSS (V) | 0.051 | 0.028 | 0.001 | 0.044 |
| CLK's load (fF) | 88 | 82 | 82 | 94 |
| Driver power (mW) | 6.13 | 4.50 | 4.42 | 7.94 |

PHI's fall at the core's end is 25.5 ps at slow_1p08V_85C, over the 25 ps that the clock driver's own row will hold at every corner, and PHIB rises only 1.7 ps after it there. The driver's schematic is unchanged. The kit's gate-contact allowance on the core's switches slowed the fall from 24.0 ps, and the drawn driver, which gets that row, will answer it (design review finding 39). With ENABLE low, PHI stays within 0.5 mV of VDD and PHIB within 1 mV of VSS while CLK runs.

## Power by block

Each block runs from its own supply source in its block bench, clocked or driven as in the sfdr bench (block benches by `signoff sim` at every corner at commit 376b6de, with the three drawn blocks extracted and the clock driver's bench driving the core through its route). The sampler draws no supply current. The input buffer draws 1.2 mA more than before at typical, because its tails grew with its loads' fall to hold the common mode (doc/notes/input_buffer-allowance-redesign.md), and the clock driver 0.26 mW more, because the switches' gates now carry the kit's gate-contact allowance.

| Block | typ_1p20V_27C (mW) | slow_1p08V_m40C (mW) | slow_1p08V_85C (mW) | fast_1p32V_85C (mW) |
|---|---|---|---|---|
| input_buffer | 21.89 | 14.16 | 15.23 | 29.29 |
| clock_driver | 6.13 | 4.50 | 4.42 | 7.94 |
| output_buffer | 5.43 | 2.58 | 2.97 | 9.50 |
| bias | 0.48 | 0.40 | 0.40 | 0.56 |
| Sum | 33.93 | 21.64 | 23.02 | 47.29 |
| Whole channel, sfdr bench | 33.74 | 22.01 | 23.24 | 46.64 |

The power row holds 35 mW at typical. This step keeps the channel within 34 mW there, so that 1 mW stays for the clock driver's drawn wiring and its wider PHI branch (design review findings 39 and 42).

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise below is an estimate. The noise bench (benches/noise.sp, by `signoff sim` at every corner at commit 376b6de, with the three drawn blocks extracted) runs .noise in track from 1 MHz to 1 THz and refers the integrated output noise to the pins by the gain at 100 MHz. A held sample carries the variance that its hold node had at the sampling instant, and the track-mode integral over the whole band already holds the switches' kT/C on the hold nodes, so the estimate is that integral alone. The bench prints the kT/C of each hold node's own capacitance, read from an AC run with the clock low, as the part of the estimate that it is. The 50 ohm source resistors are noiseless, because their noise is the driver's.

| Corner | Output noise in track (uV rms) | Estimate at the pins (uV rms) | Hold node capacitance (fF) | kT/C at the pins (uV rms) | kT/C share of the estimate's power | SNR at full scale (dB) |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 309 | 769 | 286 | 279 | 13.2 % | 45.3 |
| slow_1p08V_m40C | 258 | 601 | 297 | 218 | 13.2 % | 47.4 |
| slow_1p08V_85C | 322 | 828 | 298 | 288 | 12.0 % | 44.6 |
| fast_1p32V_85C | 357 | 898 | 276 | 325 | 13.1 % | 43.9 |

The estimate rose from 673 to 769 uV at typical with the input buffer's resizing, because its gain to the hold nodes fell (0.61 against 0.70), which refers the same output noise to a larger input. Adding the kT/C of a 100 fF capacitor to the integral, as earlier estimates did, reads 16 to 18 % high (902 uV at typical). The same bench checks that the kit's rppd makes thermal noise in .noise. A lone 21 um by 1.9 um rppd, the input buffer's load, gives 1.000 times 4kTR at its own DC resistance at every corner, and the bench fails outside 0.8 to 1.25.

## Model

model/track_hold.sv is a real-number model of the channel, from the pins to the outputs, stepped every picosecond in Icarus. It carries:

- the input network as a pole and a zero,
- each half of the input pair with its own source node: the pair's current as a polynomial of its source-gate and source-drain voltages, its tail's current against its own source node and the tails' shared gate line VBPI, the tails' gate-drain capacitance against the source node, and the degeneration resistor and bypass between the two nodes, so the source nodes' common mode moves as it does where the tails leave saturation,
- the load as a second-order section, and the buffer output's common mode against input,
- the buffer's output impedance as a second-order section, through which the sampler's current beyond its linear load flows (the track current of the switch's and C_hold's nonlinearity, the kickback at each track start, and no load in hold),
- each switch's conductance, taken at the channel's mid-point with PHI at the level that it reaches at the end of track, and each hold node's capacitance against voltage, so C_hold(v) is carried,
- each side's pedestal against its tracked level, read at the sample instant,
- hold-mode coupling to both buffer outputs and leakage,
- the followers' cubic transfer with a pole and a zero.

Each block's harmonics keep their phase through the chain, so the three third harmonics add as phasors. The model bench (`build/venv/bin/python -m measure.model`) simulates four block decks in benches/model/ at the corner being run, fits every parameter, and fails when a fit misses its data (for example by more than 2 % of an AC response). The defaults in model/track_hold.sv are the fit at typical, and the bench overrides all of them at its corner. It then runs the model and the transistors' own sfdr deck at 0.97 GHz and at 1.97 GHz, at every corner. doc/notes/model-nyquist-slow-corner.md gives every fitted parameter of the input pair at every corner and how each was found.

| Parameter at the corner | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| Pair transconductance (mS) | 52.5 | 47.7 | 42.0 | 56.9 |
| Pair source-drain conductance (mS) | 3.87 | 3.09 | 2.86 | 4.93 |
| Tail conductance against its source node (mS) | 5.49 | 14.15 | 14.45 | 3.29 |
| Tail gate-drain capacitance (fF) | 386 | 490 | 503 | 354 |
| Source node to the supplies (fF) | 430 | 418 | 431 | 422 |
| Degeneration resistor (ohm) | 48.5 | 52.7 | 52.8 | 44.4 |
| Hold common mode (V) | 0.245 | 0.192 | 0.207 | 0.272 |
| PHI at the end of track (V) | 1.281 | 1.197 | 1.162 | 1.384 |
| Switch on-resistance at that level (ohm) | 19.8 | 21.1 | 27.3 | 19.2 |
| Hold node capacitance in track (fF) | 280 | 292 | 292 | 270 |
| Pedestal at that level (mV) | 9.2 | -4.4 | -4.9 | 6.8 |
| Follower gain | 0.659 | 0.637 | 0.613 | 0.682 |

These come from the model bench of `make records` at commit 2427d9b. The pedestal is read 100 ps after PHI falls, at the sfdr row's sample instant, and it is mostly common mode. At the slow corners each tail conducts two to three times as much against its own source node as at typical, because it has only about 0.2 V across it there.

## Long records

`make records` runs the model bench at every corner, and then the model alone, at typical and at the corner with the lowest transistor SFDR. The records are written to doc/records/.

All figures below come from the model, with the parameters of the model bench run of `make records` at commit 2427d9b (the input buffer, the sampler core and the output buffer extracted and merged, the clock driver and the bias as schematics). Each CSV names that run in its first line. The worst corner of that run is slow_1p08V_m40C (transistor SFDR 47.32 dBc). Every point ran, and none failed.

| Record | typ_1p20V_27C | slow_1p08V_m40C | File |
|---|---|---|---|
| SFDR of a 4096-sample record at 0.970 GHz, 0 dBFS (dBc) | 52.70 | 47.49 | model_spectrum.csv, model_sfdr_frequency.csv |
| SFDR at 31 MHz, 0 dBFS (dBc) | 55.13 | 48.77 | model_sfdr_frequency.csv |
| SFDR at 1.97 GHz, 0 dBFS (dBc) | 50.97 | 46.84 | model_sfdr_frequency.csv |
| SFDR at 0.97 GHz, -6 dBFS (dBc) | 64.97 | 59.64 | model_sfdr_amplitude.csv |
| SFDR at 0.97 GHz, -20 dBFS (dBc) | 93.05 | 87.68 | model_sfdr_amplitude.csv |

The frequency record holds every odd bin of a 128-sample record from 31 MHz to 1.97 GHz (32 points), and the amplitude record runs from -20 to 0 dBFS in 1 dB steps at 0.97 GHz, where 0 dBFS is 0.4 Vpp differential at the pins. The third harmonic is the largest spur at every point, so SFDR falls by about 2 dB for each dB of amplitude, and by 4.2 dB (typical) and 1.9 dB (slow_1p08V_m40C) from 31 MHz to 1.97 GHz. At 1.97 GHz the transistors give 50.29 and 47.72 dBc (model bench of the same run), so the record's top point reads 0.68 dB high at typical and 0.88 dB low at slow_1p08V_m40C. The 4096-sample record's next spurs are HD5 at -94.9 dBc and HD2 at -114.6 dBc at typical.

## Plots

![track response](figures/track_response.png)

Track-mode response from the pins' source to the outputs at every corner (track bench of `make figures` at commit 2427d9b, with the three drawn blocks extracted and merged).

![hold isolation against frequency](figures/isolation_frequency.png)

Hold-mode isolation against input frequency at three corners (`make isolation_sweep` at commit b2ab7e1, doc/records/isolation_frequency.csv, with the three drawn blocks extracted and merged). The row's own figures at 2 GHz are the hollow squares. The isolation is flat within about 1.4 dB from 0.25 to 4 GHz at every corner once the drift is fitted out (80.4 to 81.8 dB), as a fixed capacitive residual between the hold nodes and the buffer nets gives. The records of this sweep and of the crossed corners made before commit b2ab7e1 simulated Magic's own netlist of the core and the buffers' schematics, whatever their headers said (doc/notes/sweeps-drawn-blocks.md). Before the core's wiring was mended the isolation sat between 103 and 131 dB and scattered with the level that the one hold edge caught (doc/notes/hold-isolation-frequency.md).

![wake-up](figures/wake_up.png)

Held samples after ENABLE rises, less the last one before it falls, at slow_1p08V_m40C (wake bench of `make figures` at commit 2427d9b, with the three drawn blocks extracted and merged). The grey band is the 1 mV of the wake-up figure, and the dashed line its time.

![held-sample spectrum](figures/sfdr_typical.png)

Spectrum of the 128 held samples at 0.97 GHz full scale, typ_1p20V_27C (sfdr bench of `make figures` at commit 2427d9b, with the three drawn blocks extracted and merged).

![model spectrum](figures/model_spectrum.png)

Spectrum of a 4096-sample record of the model at 0.97 GHz full scale, typ_1p20V_27C (`make records`).

![model SFDR against frequency](figures/model_sfdr_frequency.png)

![model SFDR against amplitude](figures/model_sfdr_amplitude.png)

Model SFDR against input frequency at full scale, and against amplitude at 0.97 GHz, at typ_1p20V_27C and slow_1p08V_m40C (`make records`).

![sampler core](figures/sampler_layout.png)

The sampler core as drawn by layout/sampler.py. Each half is one row of ten 10 um fingers (charge dummy, four switch fingers, four feedthrough dummy fingers, charge dummy) sharing the hold diffusions, and the halves are mirror images. The hold stripes rise into a bar, and one block of full cut arrays from Metal1 to TopMetal1 joins it to the capacitor's top plate. The buffer stripes carry Metal2 straps under Metal3 plates, which drop to the two stacked Metal3 and Metal4 trunks below the rows.

![input buffer](figures/input_buffer_layout.png)

The input buffer as drawn by layout/input_buffer.py. The two half tails are interdigitated in two rows of 8 um fingers in one VDD well at the top, under a TopMetal1 plate a row. The bypass cmim sits on the axis over the degeneration, the pair's halves are mirrored in their own wells with a shorted dummy at each row end, and each half's gates are fed from its pin beside the loads through a wide riser and a Metal2 plate along the gate bar. The loads and termination halves are rppd strips with a dummy at each end. The centre-tap cmim is at the bottom.

![output buffer](figures/output_buffer_layout.png)

The output buffer as drawn by layout/output_buffer.py. Each follower sits in its own well on its output, over its own footer, so the drain stripes run straight down into the footer. The loads lie side by side above. The halves are mirror images about the axis.

The three layout plots are made by `make layout_figures` (doc/figures.py) from the GDS that `make layout` builds.

## Known limitations

- Track bandwidth is 7.93 GHz at slow_1p08V_85C on the merged netlists, 13 % over the limit, and 7.62 GHz (8.8 %) with the drawn blocks' wiring resistance at the kit's target figures, short of the 10 % that the plan aims at with the wiring. The levers that were left cost power, which is at 33.74 mW against the 34 mW kept for this step, or peaking, which is 0.88 dB at fast_1p32V_85C (doc/notes/signal-path-bandwidth-split.md).
- The core's clock feeds keep one cut a finger: 12.6 ohm from the core's edge to each switch's gates and 56.7 ohm to each charge dummy's at the kit's maximum figures (doc/notes/sampler-clock-feeds.md). They cost 0.02 GHz of track bandwidth with wiring at slow_1p08V_85C and are left for the clock driver's step.
- PHI's fall at the core's end is 25.5 ps at slow_1p08V_85C, with PHIB rising 1.7 ps after it, against the 25 ps and 0 to 10 ps that the drawn clock driver's rows will hold.
- The input tails leave saturation at 1.08 V (0.124 V at slow_1p08V_m40C), so the input buffer's current and the hold common mode follow the corner (table above). The hold common mode is 0.191 V at slow_1p08V_m40C.
- Hold isolation of about 80 dB says only that the drawn halves match. Substrate and supply coupling and plate mismatch are not modelled.
- The clock driver and the bias are not drawn yet, so their wire loads are estimates, and the wires between blocks are estimates from the floorplan in circuit/track_hold.spice.
- Extraction is capacitance only. Wiring resistance reaches only the wiring bench, which inserts each drawn block's computed path resistances. The followers' gate fingers (16.5 ohm at the kit's maximum figures, contacted at one end) and the input pair's gate feed with its fingers' poly (2.40 ohm) are in it, and the switches' and the clock driver's gate poly is in no netlist.
- The model carries the pair's drain charge as a linear capacitance. At 1.97 GHz it reads up to 0.94 dB from the transistors (fast_1p32V_85C), within the 2 dB that the project holds it to, and its long records are off by about that much at the top of the band.
- ENABLE is asynchronous to CLK, so the first PHI low phase after it rises can be short. The wake-up time covers it.
- Other budgets that are not met are listed in doc/design_review.rst.
