# Model: the pedestal deck read the next level at the slow corners

benches/model/pedestal.sp steps a DC input through eleven levels and reads each hold node against its buffer output at the sample instant, 100 ps after PHI falls.

## What was seen

The first deck stepped the input every two clock periods, 15 ps after the typical corner's sample instant, and read fixed PHI edges. At slow_1p08V_m40C and slow_1p08V_85C the pedestal fit failed with a residual of 22 mV against 0.2 mV.

## Cause

PHI falls about 225 ps into each period at typical and about 25 ps into it at the slow corners, because the clock driver's delay grows by about 50 ps. The fixed edges then took their sample after the next input step, so the buffer output had moved to the next level while the hold node kept the last one.

## Fix

The deck steps every three periods, and the fit (measure/blocks.py) takes for each level the last PHI edge whose whole track phase follows the step and whose sample instant comes before the next step. It uses the nine levels within full scale. The two halves are fitted separately, because at the slow corners their pedestals differed by up to 0.7 mV at equal levels (-54.5 and -54.1 mV at 0.102 V, slow_1p08V_m40C, with the clock driver before the fix in clock_driver-phib-early-fall.md). The tests in tests/test_model.py read a known pedestal with the edge early and late in the period.
