# Model: single-pole fits missed the followers' and the pair's zeros

The model bench fits each block's AC response and fails when the fit differs from the simulated response by more than 2 % up to 6 GHz.

## What was seen

- The output buffer's response fell to 0.955 of its DC gain at 6 GHz with only 10 degrees of phase. A single pole fitted it only within 2.7 %.
- The load of the input pair (output over pair drive) stayed 3.5 % above a single pole at 6 GHz.
- With shorted_degeneration applied, the pins' response missed a single pole by 6 %, so the fault failed the bench instead of moving the model's SFDR.

## Cause

Each follower's gate-source capacitance carries signal past its transconductance, which is a left-half-plane zero (4.7 ps at typical against a 9.6 ps pole). The pair's gate-drain capacitance gives the load a right-half-plane zero (-1.2 ps). With the degeneration gone, the pair's Miller capacitance adds a zero to the pins' response as seen from the source.

## Fix

Every block response is fitted as one pole and one zero, g (1 + s tau_zero) / (1 + s tau_pole), and the model steps it as a direct part plus a lagged part. All three fits now hold within 2 %, at every corner and under the fault.
