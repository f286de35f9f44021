# Model: the input buffer's HD3 rises with frequency

The input buffer's HD3 sets the SFDR, and it is not the same at 0.97 GHz as at DC. A model built from the DC transfer and one pole would read it low.

## What was seen

At typ_1p20V_27C the buffer's static transfer gives -52.73 dBc of HD3 at full scale. Transient runs of the input buffer, loaded by the sampler in track and the output buffer as in block_input_buffer, gave -52.46 dBc at 0.5 GHz, -51.35 dBc at 0.97 GHz, -50.28 dBc at 1.5 GHz and -49.71 dBc at 1.97 GHz.

A first model took the pair's static polynomial inside a degeneration loop whose time constant was the resistor times the bypass cmim alone (42 ohm and 0.66 pF, 27.7 ps). A Python prototype of it gave -52.24 dBc at 0.97 GHz and -51.43 dBc at 1.97 GHz, with the HD3 phase 4 degrees off at 0.97 GHz.

## Cause

The source nodes also carry the tails' drain capacitance, and the pair's gate-source capacitance couples each gate to its source. Both change how much signal reaches the gate-source voltage at high frequency, which is what the pair's nonlinearity acts on.

## Fix

The model bench now fits the source nodes' own AC response, S / G = (t1 + s tau_g) / (1 + t1 + s (tau_z + tau_g)), from the block deck benches/model/input_buffer.sp. At typical it gives t1 = 0.91, tau_z = 32.4 ps and tau_g = 4.1 ps, and the fit holds within 0.05 % up to 8 GHz. The same prototype then gave -51.78 dBc at 0.97 GHz and -50.55 dBc at 1.97 GHz. A fit at nine DC offsets (-0.2 to 0.2 V at the pins) moved tau_z and tau_g by at most 1.5 %, so the model keeps them constant. The whole model's SFDR agrees with the transistors' within 0.3 dB at typical (model bench).

The differential source-node loop described here has since been replaced by each side's source node with its tail and the tails' shared gate (model-nyquist-slow-corner.md).
