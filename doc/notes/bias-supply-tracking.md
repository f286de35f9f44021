# Bias: leg currents follow the supply

## What was seen

The VBPI leg gives 199.6 uA at typ_1p20V_27C, 173.9 uA at slow_1p08V_m40C, 179.5 uA at slow_1p08V_85C and 221.6 uA at fast_1p32V_85C.

## Cause

The PMOS copy of IBIAS sits at VDD less the NMOS diode's gate voltage, and the NMOS sink sits at VDD less the PMOS diode's gate voltage, while the devices that they copy sit at their own gate voltages. At 1.08 V both copies see about 0.2 V less than their references, and at 1.32 V about 0.2 V more. With L = 0.2 um on the PMOS pair and 0.5 um on the NMOS mirror, channel-length modulation turns this into -13 % and +11 %.

## Why it stays

The input tails need the low end. With the bias at 200 uA on VBPI at slow_1p08V_m40C (a bench run with IBIAS raised to 115 uA), the tail's source-drain minimum falls from 0.151 V to 0.139 V, below the 0.15 V that the plan asks. The tracking also partly cancels the rppd corner in the hold common mode. The structure and sizes are left as they were, and any fix here has to come together with a rework of the input tails.
