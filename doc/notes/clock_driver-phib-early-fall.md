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

The differential held value barely moves. Taken from the same transistor sfdr runs (the model bench's transistors folder), the SFDR with the sample 60 ps after PHI falls is 46.79 dBc at slow_1p08V_m40C and 47.33 dBc at slow_1p08V_85C, against 47.13 and 47.49 dBc at 100 ps. At typ_1p20V_27C and fast_1p32V_85C the two instants agree within 0.02 dB.

## Fix

None yet. PHIB's fall should follow PHI's rise at every corner, for example with a weaker pull-down in PHIB's last stage. That changes the clock driver's sized edges and every row, so the case is recorded here and in doc/design_review.rst. The model takes its pedestal at the same 100 ps instant as the sfdr row, so it carries the effect as it stands.
