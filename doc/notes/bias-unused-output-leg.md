# Bias: output leg left with no load

## What was seen

The output buffer's followers moved from a VBPO mirror leg to rppd resistors to VDD (see output_buffer-current-source.md). The bias block still built VBPO with an NMOS sink and a PMOS diode, about 0.2 mA at typ_1p20V_27C and a 0.6 pF decoupling cmim, for a net that no device used.

## Cause

The bias was sized before the output buffer settled on its resistor loads.

## Fix

The VBPO leg, its decoupling and the VBPO port of bias and output_buffer were removed. The bias now draws 0.40 mA at typ_1p20V_27C (block_bias, bias_supply_ua), and the ports of the other blocks are unchanged.
