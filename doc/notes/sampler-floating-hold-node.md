# Sampler benches: hold nodes float in every DC solution taken in hold

## What was seen

- The sampler's block bench took 7 minutes at slow_1p08V_m40C. Each of the 1400 points of its threshold sweep needed dynamic gmin stepping.
- The first hold bench took its hold-mode AC from an operating point with CLK held low. ngspice needed its transient fallback for the operating point in 26 of 34 runs. At slow_1p08V_m40C that operating point put both hold nodes at 0.60 V while the buffer outputs sat at 0.20 V, and left the followers' outputs at 1.075 V, near cut-off.

## Cause

With PHI low, nothing but leakage ties a hold node to a DC level, so Newton sees a near-singular node. In the sweep, the clock source's DC value was 0, so every sweep point solved a held channel. In the static hold, the level that leakage settles to has nothing to do with a sampled value, and the followers' gain at that point is not the gain they have in operation, so the isolation read from it is not the isolation of a held sample.

## Fix

- The sfdr, droop and block_sampler benches now start their clock high (in track), so each operating point has the hold nodes tied to the buffer outputs. The block bench runs in 19 s at slow_1p08V_m40C.
- The hold bench became two transients at 2 GHz. One has CLK held high and the other has CLK fall once at 0.5 ns and stay low. The 2 GHz tone of the differential output is taken over the last 16 periods of each run (measure.post isolation). The hold nodes then keep a sampled value, and no operating point is taken in hold.
