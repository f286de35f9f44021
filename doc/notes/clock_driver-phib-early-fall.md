# Clock driver: PHIB falls before PHI rises at the slow corners

The charge dummies on PHIB take back the switch's channel charge at the hold edge, and give it back when PHIB falls at the next track edge. They should give it back only once the switch is on again, so that the input buffer absorbs it.

## What was seen

The model bench's pedestal deck (benches/model/pedestal.sp) holds DC inputs and reads each hold node 100 ps after PHI falls through half of VDD, the sample instant of the sfdr row. At slow_1p08V_m40C that reading was 51 mV below the tracked level, against 6 mV at typical. A rerun of the same deck at slow_1p08V_m40C with PHIB saved showed the hold nodes flat at 60 to 70 ps after PHI's fall and then falling:

| Time after PHI falls | PHI | PHIB | Hold common mode |
|---|---|---|---|
| 70 ps | -0.02 V | 1.10 V | 0.188 V |
| 90 ps | -0.09 V | 0.88 V | 0.163 V |
| 100 ps | -0.08 V | 0.67 V | 0.147 V |
| 120 ps | 0.47 V | 0.17 V | 0.146 V |

PHIB falls through half of VDD 105 ps after PHI falls, and PHI rises through it 122 ps after. Over all four corners the hold common mode moves between 60 ps and 100 ps after PHI falls by -41.0 mV (slow_1p08V_m40C), -37.8 mV (slow_1p08V_85C), +0.6 mV (typ_1p20V_27C) and +3.9 mV (fast_1p32V_85C).

## Cause

The PHIB branch of the clock driver runs ahead of the PHI branch on the rising edge of CLK at the slow corners, so PHIB starts to fall while the switch is still off. The charge dummies then release their charge onto the isolated hold nodes, as common mode.

## Effect

The differential held value barely moved. Taken from the same transistor sfdr runs, the SFDR with the sample 60 ps after PHI falls was 46.79 dBc at slow_1p08V_m40C and 47.33 dBc at slow_1p08V_85C, against 47.13 and 47.49 dBc at 100 ps. At typ_1p20V_27C and fast_1p32V_85C the two instants agreed within 0.02 dB. The output common mode, however, was still moving at the sample instant.

## Fix

PHIB's last stage keeps its 36 um pull-up, for the rising edge at the hold edge, and its pull-down went from 16 um to 6 um, so that PHIB falls later. The lighter PHIBONE then ran PHIB's rise ahead of PHI's fall, so the pass gate that sets that skew went from 5 um / 10 um to 2.7 um / 5.4 um. The pedestal deck, rerun at the four corners with only these widths changed, gave for the last stage's pull-down and the pass gate's NMOS:

| Pull-down, pass gate | PHIB fall less PHI rise, slow_1p08V_m40C | Hold common mode, 60 to 100 ps, slow_1p08V_m40C | PHIB rise less PHI fall, worst corner |
|---|---|---|---|
| 16 um, 5 um (before) | -16.6 ps | -40.9 mV | 2.7 ps |
| 8 um, 4 um | 5.6 ps | -14.4 mV | -2.4 ps |
| 6 um, 3 um | 23.6 ps | -2.4 mV | 1.6 ps |
| 6 um, 2.7 um (used) | 25.6 ps | -0.5 mV | 4.0 ps |

With the sizes used, PHIB falls 20 to 26 ps after PHI rises, and the hold common mode moves by -0.7 to +3.1 mV between 60 and 100 ps at the four corners. block_clock_driver gives PHIB's rise 3.2 to 6.6 ps after PHI's fall (budget 0 to 10 ps), PHI's fall 23.4 ps at slow_1p08V_m40C, and 5.95 mW at typical. In `signoff run signoff/tha.toml` the SFDR is now 46.77 dBc at slow_1p08V_m40C and 47.31 dBc at slow_1p08V_85C, the values that the earlier runs gave at 60 ps, and the model's pedestal at the sample instant is -12.0 mV there instead of -51.3 mV.
