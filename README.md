# dobber-track

dobber-track is a 4 GS/s differential track-and-hold front end for one channel of a time-interleaved ADC, at transistor level on IHP SG13G2. It tracks the input while CLK is high and holds it on two 100 fF cap_cmim capacitors while CLK is low. Hold-mode feedthrough is cancelled differentially: each hold node carries an always-off NMOS, identical to its sampling switch, whose far end sits on the opposite buffer output, so the two drain-source couplings cancel. A half-width charge dummy on PHIB takes back the switch's channel charge at the hold edge. Every device is sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C). The sampler core is drawn by layout/sampler.py, and every row simulates its extracted netlist.

```
            +---------------+ BUFP  +----------------+ HOLDP +---------------+
   INP ---->| input buffer  |------>|    sampler     |------>| output buffer |----> OUTP
   INN ---->| 100 ohm term, | BUFN  | switches,      | HOLDN | PMOS source   |----> OUTN
            | PMOS pair,    |------>| feedthrough    |------>| followers,    |
            | R loads       |       | and charge     |       | rppd loads    |
            +-------^-------+       | dummies, cmim  |       +---------------+
                    | VBPI          +---^-------^----+
                    |                   | PHI   | PHIB
            +-------+-------+       +---+-------+----+
  IBIAS --->| bias (mirror) |       |  clock driver  |<---- CLK
            +---------------+       +----------------+
```

## Results

The figures below come from `signoff run signoff/tha.toml`, in which the sampler core is its extracted layout (Magic, capacitance only) and the other four blocks are schematics with junction areas and estimated wire loads. signoff labels these rows "met on the schematic" and its values.csv says "schematic", because the run mixes both. Each run's cells.spice opens with "sampler, extracted by Magic". The model does not exist yet, so no figure comes from it.

| Row | Limit | Worst | Where | Over the four corners |
|---|---|---|---|---|
| Track-mode bandwidth | at least 7 GHz | 7.86 GHz | slow_1p08V_85C | 7.86 to 11.48 GHz |
| Hold-mode isolation at 2 GHz | at least 40 dB | 102.9 dB | fast_1p32V_85C | 102.9 to 130.9 dB |
| Isolation under mismatch, mean - 3 sigma | at least 34 dB | 92.7 dB | slow_1p08V_m40C, 30 samples | |
| SFDR at 0.97 GHz, typical | at least 40 dBc | 50.5 dBc | typ_1p20V_27C | |
| SFDR at 0.97 GHz | at least 37 dBc | 47.1 dBc | slow_1p08V_m40C | 47.1 to 50.5 dBc |
| Differential droop | at most 1 mV/ns | 0.005 mV/ns | fast_1p32V_85C | |
| Power | at most 35 mW | 32.1 mW | typ_1p20V_27C | |
| Model SFDR against transistors | at most 2 dB | not built | | |
| SFDR at 0.97 GHz, typical (stretch) | at least 43 dBc | 50.5 dBc | typ_1p20V_27C | |
| Model SFDR at 1.97 GHz (stretch) | at least 37 dBc | not built | | |

The core is signed off alone by `signoff run signoff/sampler.toml`: zero DRC errors in the kit's KLayout deck, an LVS match, and its own row, hold isolation at 2 GHz between 28 ohm sources and the followers, of 113.3 dB at worst (slow_1p08V_m40C) against at least 40 dB. Its bench prints each hold node's extracted coupling. HOLDP couples 4.354 fF to BUFP and 4.336 fF to BUFN, and HOLDN 4.333 fF to BUFN and 4.350 fF to BUFP, so the dummies leave +0.018 fF and -0.017 fF. One switch alone couples -36.3 dB at 2 GHz at typ_1p20V_27C (block_sampler_feedthrough). Device mismatch brings the isolation at slow_1p08V_m40C from 130.9 dB nominal to a mean of 109.0 dB and a sigma of 5.4 dB over 30 samples, and the kit's mismatch moves no extracted wire capacitor. Note that the isolation above 90 dB says only that the drawn halves match. What sets it in silicon (substrate and supply coupling, plate mismatch) is not modelled here.

The planted faults of the same run are caught on the extracted core. crossed_dummies brings hold isolation down to 30.1 dB and hold_route, a HOLDP wire laid along the BUFP line, to 36.5 dB.

![held-sample spectrum](doc/figures/sfdr_typical.png)
![track response](doc/figures/track_response.png)
![sampler core](doc/figures/sampler_layout.png)

The plots are made by `make figures` (doc/figures.py) from runs of the sfdr bench at typ_1p20V_27C and of the track bench at every corner, both with the extracted core, and from build/gds/sampler.gds.

## Use

The main job builds the Python environment and the sampler's GDS, runs the four row benches at typ_1p20V_27C, and prints their table. It takes about 4 minutes on this machine (8 cores) from a fresh clone:

    make typical

The tests build the same environment and GDS, run the measurement tests and every block bench at every corner, and run `signoff run` on each configuration in signoff/, including the planted faults. They take about 6 minutes on this machine (8 cores) from a fresh clone, and the same in CI:

    make test

CI runs `.ci/run`, which installs what is missing and calls `make test`. Both commands work with an empty HOME, because everything they install goes into build/venv.

The corners that the locked set leaves out (supply against temperature, passives against MOS, and the skewed sf and fs processes) are in sweeps/crossed.toml and are run outside CI. Every block bench and the track, hold, sfdr and droop benches run there with no limits, and their figures are written to doc/records/crossed_corners.csv:

    make crossed

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. `signoff run signoff/tha.toml` judges every row at every corner, the mismatch run and the planted faults, and `signoff run signoff/sampler.toml` signs off the drawn core (KLayout DRC, Magic and netgen LVS, Magic extraction). Only its last line SIGNOFF PASS is signed off. It ends SIGNOFF OPEN while items stand in signoff/pending |
| ngspice 45 | every bench, through signoff |
| IHP SG13G2 kit under $PDK_ROOT | devices, corners and layout rules |
| Python 3.11 with numpy and gdstk, in build/venv | measurements (measure/), sizing tables (sizing/) and the core's layout (layout/) |
| matplotlib | the README plots only (doc/requirements.txt) |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| INP, INN | input | 0.4 Vpp differential full scale at the pins, 0.15 V common mode set by the driver, 100 ohm differential termination |
| CLK | input | rail-to-rail 4 GHz clock, 50 % duty, high = track |
| IBIAS | input | 100 uA drawn out of the pin |
| OUTP, OUTN | output | held differential output into 100 fF per side |

A sample is the differential output 100 ps after PHI falls through half of VDD.

## Contents

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a block, and track_hold.spice, which connects them |
| benches/ | the row benches (track, hold, sfdr, droop), the core's own bench (core), benches.toml, which lists the benches for signoff, and, in blocks/, the block benches |
| layout/ | sampler.py, the gdstk script that draws the sampler core into build/gds/sampler.gds |
| measure/ | SFDR, sample instants, tone distortion, isolation and droop from the benches' waveforms |
| sizing/ | gm/ID and inverter delay tables with their generators |
| signoff/ | the configurations (tha.toml for the whole front end, sampler.toml for the drawn core), the locked limits and the pending list |
| sweeps/ | the crossed-corner configuration and its record generator, run by `make crossed` outside CI |
| tests/ | measurement tests, their inputs in cases/, planted faults in faults/ |
| doc/ | design review table, design notes, figures and their generator, and records/ of the runs too long for CI |
