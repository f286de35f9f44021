# Bias: ENABLE powers the channel down

## What was seen

The bias block had an ENABLE port, tied high in every bench, and nothing behind it. With ENABLE low the channel must draw nothing, while the chip's bias generator keeps drawing IBIAS from the pin for the other channels.

## Cause

The obvious cut, a switch in the reference diode's source alone, fails (design review finding 19). The running sink then pulls the IBIAS pin to about 0 V. The copy, whose source is still on VDD, sees its gate at VSS and turns fully on. NBIAS rises, and the VBPI leg pulls against any pull-up on VBPI. We built that variant in block_bias at typ_1p20V_27C. It draws 1.36 mA in power-down, with NBIAS at 0.80 V against the 1 um clamp and VBPI at 0.51 V.

## Fix

- One PMOS switch, 80 um in 16 fingers at L = 0.13 um, in the joined source of the reference and the copy (node REFERENCE), so both open from VDD together. It carries about 200 uA. Its drop comes off the copy's source-drain alone, so the mirror ratio holds. At 200 uA it drops 7.2 mV at slow_1p08V_85C, 6.3 mV at slow_1p08V_m40C, 5.1 mV at typ_1p20V_27C and 3.9 mV at fast_1p32V_85C. The worst corner is slow and hot, not slow and cold, because the PMOS's mobility falls with temperature. 64 um would leave 9.0 mV.
- A 1 um NMOS clamp from NBIAS to VSS. With the switch open it holds NBIAS within 0.1 mV of VSS, and NBIAS falls to 10 % in 0.8 ns after ENABLE falls.
- A 2 um PMOS from VDD to VBPI, gated by ENABLE. With NBIAS clamped it fights nothing, and it charges the tails' gates and the cmim to 1.19 V in 12.5 ns after ENABLE falls (typical).
- An inverter, 1 um and 2.4 um, for ENABLEB.

The bodies stay on VDD, so the switch, the reference and the copy share one well. When the switch is open, the reference and copy sources sit below VDD, so their source-body junctions are reverse biased.

## Results

block_bias now has a second bias on its own supply. Its IBIAS is drawn by a bench NMOS mirror: an ideal 100 uA from its own supply into a diode, and an equal output whose drain is the pin. The real input buffer hangs on its VBPI. ENABLE is low for 40 ns, then rises.

| corner | power-down supply | VBPI | NBIAS | pin | wake-up to 1 mV |
|---|---|---|---|---|---|
| typ_1p20V_27C | 5.7 nA | 1.200 V | 0.8 uV | 1.3 uV | 22.4 ns |
| slow_1p08V_m40C | 0.12 nA | 1.080 V | 0.004 uV | 0.008 uV | 24.9 ns |
| slow_1p08V_85C | 10.2 nA | 1.080 V | 1.7 uV | 2.4 uV | 26.7 ns |
| fast_1p32V_85C | 0.33 uA | 1.320 V | 74 uV | 142 uV | 20.2 ns |

At fast_1p32V_85C about two thirds of the 0.33 uA is the open switch's leakage (halving its width gives 0.23 uA). The wake-up is a slew of VBPI's 0.6 pF cmim and 304 um2 of tail gate by the 200 uA leg, then a settle without undershoot.

With ENABLE high, the leg (vbpi_leg_ua) moves by -0.08 to -0.22 % from the switch's drop alone: 199.37, 173.46, 179.06 and 221.38 uA against 199.63, 173.85, 179.46 and 221.55 uA. The bias draws no more than before.

The bench's NMOS sink does not draw exactly 100 uA. Its output follows its drain, the pin at 0.39 to 0.74 V over the corners, against the diode's 0.44 to 0.53 V. The kit's NMOS has enough output conductance that even L = 4 um leaves -3 to +5 %. At L = 1 um it draws 95.2 to 107.1 uA. The bench therefore prints sink_ua and the leg per 100 uA of it, vbpi_leg_per_100ua. With 8 um fingers (input_buffer-finger-width.md) that gives 198.6, 174.2, 179.6 and 218.7 uA, against 199.1, 173.3, 178.8 and 221.1 uA from the ideal source. So the bias gives the same leg for the current that it is given, within -1.05 to +0.54 %.
