# dobber-track

dobber-track is a 4 GS/s differential track-and-hold front end for one channel of a time-interleaved ADC, at transistor level on IHP SG13G2. It tracks the input while CLK is high and holds it on two 100 fF cap_cmim capacitors while CLK is low. Hold-mode feedthrough is cancelled differentially: each hold node carries an always-off NMOS, identical to its sampling switch, whose far end sits on the opposite buffer output, so the two drain-source couplings cancel. A half-width charge dummy on PHIB takes back the switch's channel charge at the hold edge. Every device is sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C). The sampler core is drawn by layout/sampler.py, and every row simulates its extracted netlist. ENABLE low powers the channel down while the clock, the input and the chip's bias sink keep running: the channel then draws at most 4.9 uA, and it wakes to within 1 mV in at most 21.4 ns.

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

The figures below come from `signoff run signoff/tha.toml`, which ends SIGNOFF PASS. In it the sampler core is its extracted layout (Magic, capacitance only) and the other four blocks are schematics with junction areas and estimated wire loads. signoff labels these rows "met on the schematic" and its values.csv says "schematic", because the run mixes both. Each run's cells.spice opens with "sampler, extracted by Magic". The model rows come from the model bench of the same run, which fits the real-number model (model/track_hold.sv) to block simulations at each corner and runs it in Icarus beside the transistors' own sfdr deck. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every figure at every corner, the noise estimate, power by block and the model's long records.

| Row | Limit | Worst | Where | Over the four corners |
|---|---|---|---|---|
| Track-mode bandwidth | at least 7 GHz | 7.88 GHz | slow_1p08V_85C | 7.88 to 11.48 GHz |
| Hold-mode isolation at 2 GHz | at least 40 dB | 103.3 dB | fast_1p32V_85C | 103.3 to 130.6 dB |
| Isolation under mismatch, mean - 3 sigma | at least 34 dB | 93.7 dB | slow_1p08V_m40C, 30 samples | |
| SFDR at 0.97 GHz, typical | at least 40 dBc | 50.5 dBc | typ_1p20V_27C | |
| SFDR at 0.97 GHz | at least 37 dBc | 46.7 dBc | slow_1p08V_m40C | 46.7 to 50.5 dBc |
| Differential droop | at most 1 mV/ns | 0.005 mV/ns | fast_1p32V_85C | |
| Power | at most 35 mW | 31.9 mW | typ_1p20V_27C | |
| Model SFDR against transistors | at most 2 dB | 0.57 dB | slow_1p08V_m40C | 0.19 to 0.57 dB |
| Model SFDR at 0.97 GHz, typical (project row) | at least 40 dBc | 50.7 dBc | typ_1p20V_27C | |
| Model SFDR against transistors at 1.97 GHz (project row) | at most 2 dB | 1.52 dB | slow_1p08V_m40C | 0.01 to 1.52 dB |
| Supply current in power-down (project row) | at most 20 uA | 4.86 uA | fast_1p32V_85C | 1.05 to 4.86 uA |
| Wake-up from power-down to 1 mV (project row) | at most 100 ns | 21.4 ns | slow_1p08V_85C | 13.8 to 21.4 ns |
| SFDR at 0.97 GHz, typical (stretch) | at least 43 dBc | 50.5 dBc | typ_1p20V_27C | |
| Model SFDR at 1.97 GHz (stretch) | at least 37 dBc | 48.9 dBc | typ_1p20V_27C | 0.01 dB from the transistors there |

The core is signed off alone by `signoff run signoff/sampler.toml`: zero DRC errors in the kit's KLayout deck, an LVS match, and its own row, hold isolation at 2 GHz between 28 ohm sources and the followers, of 113.3 dB at worst (slow_1p08V_m40C) against at least 40 dB. Its bench prints each hold node's extracted coupling. HOLDP couples 4.354 fF to BUFP and 4.336 fF to BUFN, and HOLDN 4.333 fF to BUFN and 4.350 fF to BUFP, so the dummies leave +0.018 fF and -0.017 fF. One switch alone couples -36.3 dB at 2 GHz at typ_1p20V_27C (block_sampler_feedthrough). Device mismatch brings the isolation at slow_1p08V_m40C from 130.6 dB nominal to a mean of 111.3 dB and a sigma of 5.9 dB over 30 samples, and the kit's mismatch moves no extracted wire capacitor. Note that the isolation above 90 dB says only that the drawn halves match. What sets it in silicon (substrate and supply coupling, plate mismatch) is not modelled here.

The planted faults of the same run are caught. On the extracted core, crossed_dummies brings hold isolation down to 30.1 dB and hold_route, a HOLDP wire laid along the BUFP line, to 36.6 dB. shorted_degeneration wires the input pair's second half to the first half's source, so the degeneration carries no current, and the model's own SFDR at typical falls to 36.6 dBc through its fitted parameters. shorted_footer wires one follower's drain straight to VSS without its footer, and the channel then draws 1.92 to 4.25 mA in power-down against 20 uA.

![held-sample spectrum](doc/figures/sfdr_typical.png)
![track response](doc/figures/track_response.png)
![wake-up](doc/figures/wake_up.png)
![sampler core](doc/figures/sampler_layout.png)

The plots are made by `make figures` (doc/figures.py) from runs of the sfdr bench at typ_1p20V_27C, of the track bench at every corner and of the wake bench at slow_1p08V_m40C, all with the extracted core, from build/gds/sampler.gds, and from the records in doc/records/. The datasheet shows the rest: hold isolation against frequency, and the model's spectrum and SFDR against frequency and amplitude.

## Use

The main job builds the Python environment and the sampler's GDS, runs the row benches (track, hold, sfdr, droop, powerdown, wake and the model bench) at typ_1p20V_27C, and prints their table. It takes about 8 minutes on this machine (8 cores) from a fresh clone:

    make typical

The tests build the same environment and GDS, run the measurement tests and every block bench at every corner, and run `signoff run` on each configuration in signoff/, including the planted faults. They take about 12 minutes on this machine (8 cores) from a fresh clone, and the same in CI:

    make test

CI runs `.ci/run`, which installs what is missing and calls `make test`. Both commands work with an empty HOME, because everything they install goes into build/venv.

The corners that the locked set leaves out (supply against temperature, passives against MOS, and the skewed sf and fs processes) are in sweeps/crossed.toml and are run outside CI. Every block bench and the track, hold, sfdr and droop benches run there with no limits, and their figures are written to doc/records/crossed_corners.csv:

    make crossed

The model's long records (a 4096-sample spectrum at 0.97 GHz, and SFDR against frequency and amplitude) come from the model with the parameters that the model bench fits at typ_1p20V_27C and at the corner of lowest transistor SFDR. Hold isolation against frequency is the hold bench swept from 0.25 to 4 GHz at three corners. Both run outside CI, take about 4 and 5 minutes, and write CSV files that name their run to doc/records/:

    make records
    make isolation_sweep

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. `signoff run signoff/tha.toml` judges every row at every corner, the mismatch run and the planted faults, and `signoff run signoff/sampler.toml` signs off the drawn core (KLayout DRC, Magic and netgen LVS, Magic extraction). Only its last line SIGNOFF PASS is signed off. It ends SIGNOFF OPEN while a failing item stands in signoff/pending. The pending list now holds only the four blocks that are not drawn yet |
| ngspice 45 | every bench, through signoff |
| IHP SG13G2 kit under $PDK_ROOT | devices, corners and layout rules |
| Python 3.11 with numpy and gdstk, in build/venv | measurements and the model's parameter fit (measure/), sizing tables (sizing/) and the core's layout (layout/) |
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
| benches/ | the row benches (track, hold, sfdr, droop, powerdown, wake), the core's own bench (core), the noise estimate (noise), benches.toml, which lists the benches for signoff, in blocks/, the block benches, and in model/, the block decks that the model bench fits |
| layout/ | sampler.py, the gdstk script that draws the sampler core into build/gds/sampler.gds |
| measure/ | SFDR, sample instants, tone distortion, isolation, droop, noise, and wake-up and rail excursions (wake.py, with raw.py reading ngspice's binary raw files) from the benches' waveforms, and the model bench (model.py, blocks.py, fit.py) |
| model/ | track_hold.sv, the real-number model, and its testbench |
| sizing/ | gm/ID and inverter delay tables with their generators |
| signoff/ | the configurations (tha.toml for the whole front end, sampler.toml for the drawn core), the locked limits and the pending list |
| sweeps/ | the sweeps run outside CI and their record generators: crossed corners (`make crossed`), hold isolation against frequency (`make isolation_sweep`) and the model's records (`make records`) |
| tests/ | measurement tests, their inputs in cases/, planted faults in faults/ |
| doc/ | the datasheet, design review table, design notes, figures and their generator, and records/ of the runs too long for CI |
