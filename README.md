# dobber-track

dobber-track is a 4 GS/s differential track-and-hold front end for one channel of a time-interleaved ADC, at transistor level on IHP SG13G2. It tracks the input while CLK is high and holds it on two 100 fF cap_cmim capacitors while CLK is low. Hold-mode feedthrough is cancelled differentially: each hold node carries an always-off NMOS, identical to its sampling switch, whose far end sits on the opposite buffer output, so the two drain-source couplings cancel. A half-width charge dummy on PHIB takes back the switch's channel charge at the hold edge. Every device is sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C). The signal path is drawn: the sampler core, the input buffer and the output buffer are each one gdstk script in layout/, signed off alone, and every row simulates their extracted netlists with the kit's gate-contact allowance and each device's drawn junctions. The clock driver and the bias are still schematics. ENABLE low powers the channel down while the clock, the input and the chip's bias sink keep running: the channel then draws at most 5.2 uA, and it wakes to within 1 mV in at most 24.1 ns.

```
            +---------------+ BUFP  +----------------+ HOLDP +---------------+
   INP ---->| input buffer  |------>|    sampler     |------>| output buffer |----> OUTP
   INN ---->| 100 ohm term, | BUFN  | switches,      | HOLDN | PMOS source   |----> OUTN
            | PMOS pair,    |------>| feedthrough    |------>| followers,    |
            | R loads       |       | and charge     |       | rppd loads,   |
            +-------^-------+       | dummies, cmim  |       | NMOS footers  |
                    | VBPI          +---^-------^----+       +-------^-------+
                    |                   | PHI   | PHIB               |
            +-------+-------+       +---+-------+----+               |
  IBIAS --->| bias (mirror) |       |  clock driver  |<---- CLK      |
            +-------^-------+       |  (NOR input)   |               |
                    |               +-------^--------+               |
  ENABLE -----------+-----------------------+------------------------+
```

## Results

The figures below come from `signoff sim` of each row bench at every corner at commit 376b6de, the circuit and layout that `make test` signs off with SIGNOFF PASS. In those runs the sampler core, the input buffer and the output buffer are their extracted layouts (Magic, capacitance only), merged by layout/merge.py: each device's parallel fingers become one instance, each device takes the junction areas that its layout script draws, each drawn well's junction is added, and every MOS carries the kit's allowance for a gate's coupling to its own contacts and first metal (pre_layout=1), which Magic's netlist leaves out. The clock driver and the bias are schematics with junction areas and estimated wire loads, and the wires between blocks are estimates in circuit/track_hold.spice. signoff labels these rows "met on the schematic", because the runs mix both. The wiring row comes from the wiring bench, which inserts each drawn block's wiring resistance, computed by its layout script, into a copy of the extracted netlists. The model rows come from the model bench, which fits the real-number model (model/track_hold.sv) to block simulations at each corner and runs it in Icarus beside the transistors' own sfdr deck. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every figure at every corner, the drawn blocks' wiring, the noise estimate, power by block and the model's long records.

| Row | Limit | Worst | Where | Over the four corners |
|---|---|---|---|---|
| Track-mode bandwidth | at least 7 GHz | 7.93 GHz | slow_1p08V_85C | 7.93 to 12.24 GHz |
| Track-mode bandwidth with the drawn wiring resistance (project row) | at least 7 GHz | 7.62 GHz | slow_1p08V_85C | 7.62 to 11.57 GHz |
| Hold-mode isolation at 2 GHz | at least 40 dB | 80.4 dB | fast_1p32V_85C | 80.4 to 81.5 dB |
| Isolation under mismatch, mean - 3 sigma | at least 34 dB | 80.4 dB | slow_1p08V_m40C, 30 samples | |
| SFDR at 0.97 GHz, typical | at least 40 dBc | 52.0 dBc | typ_1p20V_27C | |
| SFDR at 0.97 GHz | at least 37 dBc | 47.3 dBc | slow_1p08V_m40C | 47.3 to 52.0 dBc |
| Differential droop | at most 1 mV/ns | 0.004 mV/ns | fast_1p32V_85C | |
| Power | at most 35 mW | 33.7 mW | typ_1p20V_27C | |
| Model SFDR against transistors | at most 2 dB | 0.69 dB | typ_1p20V_27C | 0.17 to 0.69 dB |
| Model SFDR at 0.97 GHz, typical (project row) | at least 40 dBc | 52.7 dBc | typ_1p20V_27C | |
| Model SFDR against transistors at 1.97 GHz (project row) | at most 2 dB | 0.94 dB | fast_1p32V_85C | 0.64 to 0.94 dB |
| Supply current in power-down (project row) | at most 20 uA | 5.16 uA | fast_1p32V_85C | 1.05 to 5.16 uA |
| Wake-up from power-down to 1 mV (project row) | at most 100 ns | 24.1 ns | slow_1p08V_85C | 14.8 to 24.1 ns |
| SFDR at 0.97 GHz, typical (stretch) | at least 43 dBc | 52.0 dBc | typ_1p20V_27C | |
| Model SFDR at 1.97 GHz (stretch) | at least 37 dBc | 51.0 dBc | typ_1p20V_27C | 0.68 dB from the transistors there |

The track bandwidth's margin at slow_1p08V_85C is 13 % without the wiring resistance and 8.8 % with it on the merged netlists (simulated one instance a finger with the wiring, it falls below 7 GHz, as the datasheet's Results explain). The response peaks by at most 0.88 dB at the four corners (fast_1p32V_85C), and up to 1.33 dB at slow MOS, 1.32 V and -40 C (crossed corners of `make crossed`, doc/records/crossed_corners.csv). With the kit's gate-contact allowance the input pair's overlaps set the lowest pole, so the input buffer was resized around it (doc/notes/signal-path-bandwidth-split.md). The model now carries each half of the input pair with its own source node, because the tails leave saturation at the slow corners, and its error at 1.97 GHz is at most 0.94 dB (doc/notes/model-nyquist-slow-corner.md). The model rows come from the model bench of `make records` at commit 2427d9b, on the same circuit.

### Drawn blocks

Each drawn block is signed off alone by `signoff run signoff/BLOCK.toml` in `make test`: zero DRC errors in the kit's KLayout deck, an LVS match, and its own rows on its merged extraction, loaded as in its bench. Each layout script computes the resistance of its listed paths from its own cuts and squares at the kit's maximum figures, and the current of every strap and cut array at fast_1p32V_85C against the kit's limits. The own rows come from `signoff sim` of each block's benches at commit 376b6de, the areas and wiring capacitance from its extraction there.

| Block | Area | Extracted wiring capacitance | Own row, worst corner (slow_1p08V_85C) | Worst current ratio (at most 1) | Paths at the kit's maximum figures |
|---|---|---|---|---|---|
| sampler | 799 um2 | 65.2 fF | hold isolation 81.2 dB (at least 40 dB; 81.0 dB at fast_1p32V_85C) | 0.54 | each hold capacitor 1.33 ohm, each switch's hold path 1.79 ohm and buffer path 1.62 and 1.91 ohm (at most 2 ohm each, 0.5 ohm apart), each switch's PHI feed 12.6 ohm and each charge dummy's PHIB feed 56.7 ohm (no budget yet) |
| input_buffer | 10,786 um2 | 1,284 fF | bandwidth to BUF 11.82 GHz (at least 11 GHz) | 0.96 | each pair half's gate feed with its fingers' poly 2.40 ohm (2.5), degeneration 0.71 ohm (2 %: 0.97), each load 0.43 ohm (0.54), each termination half 0.67 ohm (1.0), tails' supply drop 1.62 mV (2 mV) |
| output_buffer | 479 um2 | 198 fF | bandwidth to OUT 15.75 GHz (at least 15 GHz) | 0.83 | each follower's drain through its footer 0.54 ohm (1 ohm), each load 1.40 ohm (2.77) |

The core's hold nodes couple 6.173 fF (HOLDP) and 6.153 fF (HOLDN) to their own switch's buffer net and 6.137 and 6.140 fF to the other, so the dummies leave +0.036 and +0.014 fF. One switch alone couples -33.2 dB at 2 GHz at typ_1p20V_27C, and the dummies bring that to -81.2 dB (block_sampler_feedthrough). Note that the isolation of about 80 dB says only that the drawn halves match. What sets it in silicon (substrate and supply coupling, plate mismatch) is not modelled here.

The planted faults are caught by `signoff run` (fault runs of `signoff run signoff/tha.toml --only faults` and `signoff run signoff/sampler.toml --only faults` at commit d0655ed, the circuit and layout above). On the extracted core, crossed_dummies brings hold isolation down to 26.9 dB and hold_route, HOLDP laid along the BUFP straps and plate, to 36.2 dB. shorted_degeneration wires the input pair's second half to the first half's source in the schematic and the drawn input buffer alike, and the model's own SFDR at typical falls to 39.71 dBc through its fitted parameters, 0.29 dB under its 40 dBc row. The margin is thin because the narrower pair runs at more overdrive, so an undegenerated pair is less nonlinear than before (the transistors give 39.61 dBc), and the model now follows the transistors within 0.11 dB there. shorted_footer wires one follower's drain straight to VSS without its footer, in the schematic and the drawn output buffer, and the channel then draws 2.2 to 4.9 mA in power-down against 20 uA. single_vias draws the core back with the single cuts that it first landed with, and the core's own path budgets fail (64.0 ohm from HOLDP to its capacitor against 2 ohm) (doc/notes/sampler-single-vias-fault.md).

![held-sample spectrum](doc/figures/sfdr_typical.png)
![track response](doc/figures/track_response.png)
![wake-up](doc/figures/wake_up.png)
![sampler core](doc/figures/sampler_layout.png)
![input buffer](doc/figures/input_buffer_layout.png)
![output buffer](doc/figures/output_buffer_layout.png)

The plots are made by `make figures` (doc/figures.py) from runs of the sfdr bench at typ_1p20V_27C, of the track bench at every corner and of the wake bench at slow_1p08V_m40C, all with the three drawn blocks extracted, from the GDS files in build/gds/, and from the records in doc/records/. The datasheet shows the rest: hold isolation against frequency, and the model's spectrum and SFDR against frequency and amplitude.

## Use

The main job builds the Python environment and the drawn blocks (`make layout`: each block's GDS, its wiring figures, Magic's extraction and the merged netlist), runs the row benches (track, wiring, hold, sfdr, droop, powerdown, wake and the model bench) at typ_1p20V_27C, and prints their table. It takes about 6 minutes on this machine (8 cores) from a fresh clone (5 min 33 s at commit 9fbfcbe):

    make typical

The tests build the same environment and drawn blocks, run the measurement tests and every block bench at every corner, and run `signoff run` on each configuration in signoff/, including the planted faults. They take about 7 minutes on this machine (8 cores) from a fresh clone, and the same in CI (6 min 35 s for `.ci/run` at commit 0438e1c):

    make test

CI runs `.ci/run`, which installs what is missing and calls `make test`. Both commands work with an empty HOME, because everything they install goes into build/venv.

The corners that the locked set leaves out (supply against temperature, passives against MOS, and the skewed sf and fs processes) are in sweeps/crossed.toml and are run outside CI. Every block bench and the track, hold, sfdr and droop benches run there with no limits, and their figures are written to doc/records/crossed_corners.csv:

    make crossed

The model's long records (a 4096-sample spectrum at 0.97 GHz, and SFDR against frequency and amplitude) come from the model with the parameters that the model bench fits at typ_1p20V_27C and at the corner of lowest transistor SFDR. Hold isolation against frequency is the hold bench swept from 0.25 to 4 GHz at three corners. Both run outside CI, take about 4 and 5 minutes, and write CSV files that name their run to doc/records/:

    make records
    make isolation_sweep

The layout plots come from the GDS alone:

    make layout_figures

Extraction for the rows is capacitance only, and each layout script computes its wiring resistance. As a check on those figures, Magic also extracts the three drawn blocks with resistance, and the track deck runs on that at slow_1p08V_85C beside the wiring bench, into doc/records/rc_extraction.csv (about a minute):

    make rc_extraction

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. `signoff run signoff/tha.toml` judges every row at every corner, the mismatch run and the planted faults, and `signoff run signoff/BLOCK.toml` signs off each drawn block alone (KLayout DRC, Magic and netgen LVS, Magic extraction, the block's own rows). `signoff extract` writes Magic's netlist for the merge. Only its last line SIGNOFF PASS is signed off. It ends SIGNOFF OPEN while a failing item stands in signoff/pending. The pending list now holds only the clock driver and the bias, which are not drawn yet |
| ngspice 45 | every bench, through signoff |
| IHP SG13G2 kit under $PDK_ROOT | devices, corners and layout rules |
| Python 3.11 with numpy, gdstk, klayout and psutil, in build/venv | measurements, the model's parameter fit and the wiring bench (measure/), sizing tables (sizing/), and the drawn blocks with the kit's PCells, drawn one at a time by KLayout's Python module, and the merge of Magic's netlists (layout/) |
| Icarus Verilog 13 (`iverilog -g2012`, `vvp`) | the real-number model, from the model bench and `make records` |
| matplotlib | the plots of the README and the datasheet only (doc/requirements.txt) |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| INP, INN | input | 0.4 Vpp differential full scale at the pins, 0.15 V common mode set by the driver, 100 ohm differential termination |
| CLK | input | rail-to-rail 4 GHz clock, 50 % duty, high = track |
| IBIAS | input | 100 uA drawn out of the pin |
| ENABLE | input | CMOS level, high = on. Low powers the channel down while CLK, the input and IBIAS keep running |
| OUTP, OUTN | output | held differential output into 100 fF per side, at VDD in power-down |

A sample is the differential output 100 ps after PHI falls through half of VDD.

## Contents

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a block, and track_hold.spice, which connects them |
| benches/ | the row benches (track, hold, sfdr, droop, powerdown, wake), the core's own bench (core), the noise estimate (noise), benches.toml, which lists the benches for signoff, in blocks/, the block benches and the buffers' own bandwidth benches, and in model/, the block decks that the model bench fits |
| layout/ | one gdstk script a drawn block (sampler.py, input_buffer.py, output_buffer.py) into build/gds/BLOCK.gds and its wiring figures into build/wiring/BLOCK.json, kit.py with the kit's layers, rules, wiring figures and via arrays that the scripts share, and merge.py, which merges the parallel fingers of Magic's netlist into build/merged/BLOCK.spice, gives each device its drawn junctions and the kit's gate-contact allowance, and adds each drawn well |
| measure/ | SFDR, sample instants, tone distortion, isolation, droop, noise, and wake-up and rail excursions (wake.py, with raw.py reading ngspice's binary raw files) from the benches' waveforms, the model bench (model.py, blocks.py, fit.py) and the wiring bench (wiring.py) |
| model/ | track_hold.sv, the real-number model, and its testbench |
| sizing/ | gm/ID and inverter delay tables with their generators |
| signoff/ | the configurations (tha.toml for the whole front end, sampler.toml, input_buffer.toml and output_buffer.toml for the drawn blocks), the locked limits and the pending list |
| sweeps/ | the sweeps run outside CI and their record generators: crossed corners (`make crossed`), hold isolation against frequency (`make isolation_sweep`), the model's records (`make records`) and the track deck on Magic's resistance extraction (`make rc_extraction`) |
| tests/ | tests of the measurements, the layout kit, the merge and the wiring bench, their inputs in cases/, planted faults in faults/ |
| doc/ | the datasheet, design review table, design notes, figures and their generator, and records/ of the runs too long for CI |
