# Noise estimate: the hold capacitors' kT/C was counted twice

The noise bench (benches/noise.sp, job `noise` in measure/post.py) runs .noise with the clock static high and integrates the differential output noise from 1 MHz to 1 THz. The figure at the pins is that integral divided by the gain from the pins to the outputs at 100 MHz.

## What was wrong

The estimate at the pins used to be the power sum of that integral and kT/C of the two 100 fF cmims, referred to the pins by the input buffer's gain. That counted the switches' kT/C twice, and the second count used the wrong capacitance.

- In track, each switch's channel noise and the input buffer's load noise are already filtered by the hold node's own capacitance. The integral over the whole band holds their full kT/C-like share on the hold node.
- A held sample keeps the variance that the tracked node has at the sampling instant. Opening the switch adds no new noise of its own, so the integral is already the held sample's noise.
- Each hold node carries about 285 fF in hold (the cmim, the switch and dummy junctions, the extracted wiring and the followers' input), not 100 fF. kT/C of the cmim alone read about 1.7 times too high in rms.

## Fix

- The estimate at the pins (noise_estimate_uv) is now the track-mode integral referred to the pins, and snr_estimate_db follows it.
- The bench measures each hold node's capacitance in hold. CLK is set low, each hold node is held at its track-mode level through 1 kohm (it floats otherwise), and a differential AC current is driven into the two nodes. The capacitance is the imaginary part of the admittance over 2 pi f, read at 100 MHz. The resistors are real, so they leave it alone.
- kT/C of those capacitances, referred to the pins (ktc_input_uv), is printed beside the estimate, with its share of the estimate's power (ktc_share_percent). The old sum and how far it reads above the estimate are printed as summed_estimate_uv and summed_overcount_percent.

Figures from the noise bench after the fix, with the output buffer's footers in:

| Corner | Hold capacitance, P / N (fF) | Estimate at the pins (uV rms) | kT/C at the pins (uV rms) | kT/C share of the power (%) | Old sum (uV rms) | Old sum over the estimate (%) | SNR at full scale (dB) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 286.9 / 285.3 | 577 | 243 | 17.7 | 708 | 22.8 | 47.8 |
| slow_1p08V_m40C | 299.1 / 297.4 | 473 | 196 | 17.2 | 582 | 23.0 | 49.5 |
| slow_1p08V_85C | 300.9 / 299.1 | 631 | 257 | 16.6 | 772 | 22.5 | 47.0 |
| fast_1p32V_85C | 275.8 / 274.2 | 660 | 281 | 18.2 | 808 | 22.5 | 46.6 |

The kT/C share is an approximate split. The switches' kT/C on the hold nodes makes up about a sixth of the estimate's power, and the input and output buffers make up the rest.

## Hazard met on the way

The first version of the capacitance run took each hold node's track-mode level as the first point of the preceding AC run. In an AC plot that is a phasor, not the DC level, so the hold nodes were tied to plus and minus 0.35 V and the two sides read 288 and 298 fF at typ_1p20V_27C. The levels are now read from an operating point taken in track just before the run (0.244 V at typ_1p20V_27C), and the two sides agree within 1.7 fF at every corner.
