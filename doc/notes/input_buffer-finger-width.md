# Input buffer: tails and bias diode in one finger width

## What was seen

The input tails (xtailp, xtailn: 760 um each in 380 fingers) and the bias diode that they mirror (xdiodeinput: 16 um in 8 fingers) were drawn in 2 um fingers. The two tails would need 760 fingers between them (design review finding 24).

## Cause

The mirror ratio holds only if each tail finger matches a diode finger. PSP scales the threshold with a finger's width, so the tails and the diode must keep one finger width, whatever that width is.

## Fix

Both move to 8 um fingers: 95 a tail and 2 for the diode, keeping 760 : 16 exactly. The junction areas follow the kit's formulas (z1 = 0.34 um outer, z2 = 0.38 um inner diffusion), as everywhere else in the project:

- Tails, 95 fingers: the 96 diffusions alternate, so drain (SOURCEP or SOURCEN) and source (VDD) take 48 each, each with one outer stripe. An odd count gives neither node an extra stripe; an even count gives the extra stripe to the source. ad = as = 145.6 um2 and pd = ps = 804.4 um, against 144.4 um2 and 904.4 um of drain before.
- Diode, 2 fingers: the drain (VBPI) takes the inner diffusion, 3.04 um2 and 16.76 um; the source takes the two outer ones, 5.44 um2 and 33.36 um.
- block_bias's two leg replicas copy the new diode.

4 um fingers (190 and 4, both even, drains inner) give the same figures within 0.05 %. 8 um halves the fingers to draw.

## Results

Step by step at each corner: before, after ENABLE (bias-enable.md), then after the fingers. The last column adds the pair's wells (input_buffer-pair-wells.md), which move none of these four DC figures. HD3 is hold_hd3_dbc with its phase.

| corner | figure | before | ENABLE | 8 um fingers | all in |
|---|---|---|---|---|---|
| typ_1p20V_27C | input_supply_ma | 17.320 | 17.300 | 17.224 | 17.224 |
| | hold_common_v | 0.24408 | 0.24380 | 0.24274 | 0.24274 |
| | tail_vsd_min_v | 0.31112 | 0.31132 | 0.31213 | 0.31214 |
| | hold HD3 | -50.944 dBc, -156.25 deg | -50.945, -156.26 | -50.920, -156.36 | -50.873, -156.43 |
| slow_1p08V_m40C | input_supply_ma | 12.902 | 12.879 | 12.792 | 12.792 |
| | hold_common_v | 0.19749 | 0.19713 | 0.19581 | 0.19581 |
| | tail_vsd_min_v | 0.15144 | 0.15167 | 0.15270 | 0.15272 |
| | hold HD3 | -47.029, -151.38 | -47.032, -151.40 | -46.967, -151.97 | -46.949, -152.19 |
| slow_1p08V_85C | input_supply_ma | 13.943 | 13.920 | 13.826 | 13.826 |
| | hold_common_v | 0.21447 | 0.21411 | 0.21266 | 0.21266 |
| | tail_vsd_min_v | 0.17916 | 0.17943 | 0.18063 | 0.18065 |
| | hold HD3 | -47.858, -156.06 | -47.862, -156.07 | -47.815, -156.43 | -47.799, -156.64 |
| fast_1p32V_85C | input_supply_ma | 20.834 | 20.819 | 20.752 | 20.752 |
| | hold_common_v | 0.26848 | 0.26828 | 0.26742 | 0.26742 |
| | tail_vsd_min_v | 0.49330 | 0.49344 | 0.49409 | 0.49411 |
| | hold HD3 | -49.508, -163.51 | -49.513, -163.50 | -49.525, -163.48 | -49.485, -163.48 |

The 8 um diode sits 3 to 7 mV higher in VSG than the 2 um one (vbpi_vsg_v 0.6440 V against 0.6394 V at typical). The tails, at 0.31 V source-drain, then give 0.3 to 0.7 % less current, and the hold common mode falls by 0.9 to 1.5 mV. The tails' headroom gains 1 mV. HD3 moves by at most 0.07 dB and its phase by at most 0.6 degrees. The leg with ENABLE high ends at 199.11, 173.26, 178.76 and 221.06 uA, -0.26 %, -0.34 %, -0.39 % and -0.22 % from before either change.
