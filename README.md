# dobber-track

dobber-track is a 4 GS/s differential track-and-hold front end for one channel of a time-interleaved ADC, at transistor level on IHP SG13G2. It tracks the input while CLK is high and holds it on two 100 fF cap_cmim capacitors while CLK is low. Hold-mode feedthrough is cancelled differentially: each hold node carries an always-off NMOS, identical to its sampling switch, whose far end sits on the opposite buffer output, so the two drain-source couplings cancel. A half-width charge dummy on PHIB takes back the switch's channel charge at the hold edge. Every device is sg13_lv MOS at 1.2 V (1.08 to 1.32 V, -40 to 85 C).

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

All figures come from `signoff run signoff/tha.toml` on the schematic, with junction areas and estimated wire loads and drain-source couplings (build/signoff/tha/spec/values.csv). The sampler core is not drawn yet, so no figure comes from an extracted layout, and the model does not exist yet.

| Row | Limit | Worst | Where | Over the four corners |
|---|---|---|---|---|
| Track-mode bandwidth | at least 7 GHz | 7.06 GHz | slow_1p08V_85C | 7.06 to 10.21 GHz |
| Hold-mode isolation at 2 GHz | at least 40 dB | 107.0 dB | fast_1p32V_85C | 107.0 to 142.8 dB |
| Isolation under mismatch, mean - 3 sigma | at least 34 dB | 91.4 dB | slow_1p08V_m40C, 30 samples | |
| SFDR at 0.97 GHz, typical | at least 40 dBc | 51.2 dBc | typ_1p20V_27C | |
| SFDR at 0.97 GHz | at least 37 dBc | 48.3 dBc | slow_1p08V_85C | 48.3 to 51.2 dBc |
| Differential droop | at most 1 mV/ns | 0.005 mV/ns | fast_1p32V_85C | |
| Power | at most 35 mW | 32.2 mW | typ_1p20V_27C | |
| Model SFDR against transistors | at most 2 dB | not built | | |
| SFDR at 0.97 GHz, typical (stretch) | at least 43 dBc | 51.2 dBc | typ_1p20V_27C | |
| Model SFDR at 1.97 GHz (stretch) | at least 37 dBc | not built | | |

The circuit has no feedback amplifier and no self-biased block, because the bias mirrors the outside IBIAS reference, so no stability or start-up bench applies. Note that the schematic is exactly symmetric, so the hold isolation above is set by numerical noise and says nothing yet about the layout. The uncancelled coupling of one switch is -35.0 dB at 2 GHz at typ_1p20V_27C (block_sampler_feedthrough), and the planted crossed_dummies fault brings the hold isolation down to 28.4 dB. Track bandwidth at slow_1p08V_85C is only 1 % above its limit.

![held-sample spectrum](doc/figures/sfdr_typical.png)
![track response](doc/figures/track_response.png)

The plots are made by `make figures` (doc/figures.py) from schematic runs of the sfdr bench at typ_1p20V_27C and of the track bench at every corner.

## Use

The main job runs the four row benches at typ_1p20V_27C and prints their table:

    make typical

The tests run the measurement tests, every block bench at every corner, and `signoff run` on each configuration in signoff/:

    make test

CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. `signoff run signoff/tha.toml` judges every row at every corner, the mismatch run and the planted faults. Only its last line SIGNOFF PASS is signed off. It ends SIGNOFF OPEN while items stand in signoff/pending |
| ngspice 45 | every bench, through signoff |
| IHP SG13G2 kit under $PDK_ROOT | devices and corners |
| Python 3.11 with numpy | measurements (measure/) and sizing tables (sizing/) |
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
| benches/ | the row benches (track, hold, sfdr, droop) and, in blocks/, the block benches |
| measure/ | SFDR, sample instants, tone distortion, isolation and droop from the benches' waveforms |
| sizing/ | gm/ID and inverter delay tables with their generators |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | measurement tests, their inputs in cases/, planted faults in faults/ |
| doc/ | design review table, design notes, figures |
