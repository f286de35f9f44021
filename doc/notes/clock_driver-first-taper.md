# Clock driver: first taper too weak for the PHI fall

The first cut used an input stage of 4 um (NMOS width), a PHI branch of 4, 12 and 36 um and a PHIB branch of 2 and 16 um, all at Wp = 2.4 Wn.

## What was seen

At typ_1p20V_27C the block bench gave phi_fall_ps = 26.4, already above the 25 ps that is allowed at slow_1p08V_m40C. PHIB rose in 60 ps and crossed half of VDD 10.1 ps before PHI fell (phib_skew_ps = -10.1).

## Cause

The last PHI stage carries its own drains and gate-drain overlap, which are comparable to the sampler's 2 x 64 fF, so a wider pull-down alone buys little. Its input edge came from a predriver at a fanout near 3, and that slow edge set the fall.

## Fix

The predriver was made stronger before the last stage grew. The final sizes are 10, 12, 24 and 60 um, with a fanout near 2 from stage to stage. PHI now falls in 23.3 ps at slow_1p08V_m40C.
