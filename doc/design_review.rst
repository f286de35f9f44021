Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and got only the
requirements and the plan. They worked the cases below by hand, and the plan was fixed for each
finding. The last column gives what the first transistor-level cut measures for the case, on the
schematic with junction areas, estimated wire loads and estimated drain-source couplings. Block
figures come from ``make blocks`` (``signoff sim`` of each block bench at every corner), row
figures from ``signoff run signoff/tha.toml``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 22 15 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - First cut
   * - 1. Track bandwidth budget
     - About 200 fF on each hold node and 120 to 205 fF on each buffer output give 5.6 to 6.1 GHz
       at typical and 4.6 to 5.1 GHz at the slow corners against 7 GHz.
     - high
     - Four poles and the degeneration zero budgeted at slow_1p08V_85C. 100 ohm differential
       termination, 25 to 30 ohm loads at 16 to 18 mA, 2 x 2 mA followers, hold common mode
       0.22 to 0.25 V, 40 um switches, cmim across the degeneration.
     - track bench at every corner (row track_bandwidth)
     - Met, with 1 % margin. 7.06 GHz at slow_1p08V_85C, 7.59 at slow_1p08V_m40C, 9.23 at
       typical, 10.21 at fast_1p32V_85C. The cmim gives no peaking (see
       input_buffer-bypass.md), and the output buffer loads each hold node with 63 fF, so each hold
       node is about 275 fF.
   * - 2. Switch overdrive at the top of the swing
     - At slow_1p08V_m40C, Vth about 0.62 V and a buffer peak near 0.4 V leave 0.06 V, and the
       sampler's HD3 alone is about -38 dBc.
     - high
     - Hold common mode 0.22 to 0.25 V and at most 0.1 V swing per hold node, for at least
       0.15 V. A bootstrapped switch was not adopted, because it adds a sixth block and a gate
       above VDD.
     - block_sampler (switch_overdrive_v, PHI flat top less swing top less a replica's
       threshold at 100 nA x W/L), and the sfdr row at every corner
     - Met. 0.273 V at slow_1p08V_m40C (swing top 0.290 V, threshold 0.534 V), 0.421 V at
       typical, 0.607 V at fast_1p32V_85C. The sampler's own HD3 in track is near -70 dBc at
       typical (computed from the hold and buffer HD3 phasors of block_input_buffer).
   * - 3. Droop at fast_1p32V_85C
     - The pedestal parks the low hold node near -0.04 V, the off devices leak 180 to 300 nA and
       droop reaches 1.0 to 1.6 mV/ns.
     - high
     - Half-width charge dummies on PHIB hold the low node at 0.1 V or more. The droop bench holds
       both signs of full scale and reports the larger.
     - droop row, block_sampler (pedestal_cm_mv, pedestal_diff_mv, hold_low_v)
     - Met. Low hold node 0.204 V at fast_1p32V_85C and negative full scale (0.114 V at
       slow_1p08V_m40C). Pedestal at most 12.7 mV common mode and 2.2 mV differential
       (slow_1p08V_m40C). Droop 0.005 mV/ns at fast_1p32V_85C.
   * - 4. SFDR allocation in power
     - Three HD3 terms alias to bin 35 and two compressive buffers add in phase, so 48, 46 and
       50 dBc give 38.3 dBc, not 42.9 dBc.
     - medium
     - Amplitude budgets of 52, 50 and 56 dBc. Block benches print each HD3 with its phase, and the
       model adds them as phasors with C_hold(v).
     - block_input_buffer (buf and hold tones), block_output_buffer (LABEL_hd3_dbc,
       LABEL_hd3_phase_deg), sfdr rows; the model is not built yet
     - Input buffer -52.09 dBc at -163.7 deg (typical, on its budget), -48.8 dBc at
       slow_1p08V_m40C. Output buffer -68.7 dBc at -174 deg (typical), -60.5 dBc at
       slow_1p08V_m40C. SFDR 51.2 dBc at typical and 48.3 dBc at worst (slow_1p08V_85C), set by
       the input buffer. The phasor sum in the model is pending with the model.
   * - 5. PHI edge
     - PHI carries 235 to 340 fC. A 20 um pull-down gives 20 to 30 ps at typical and about 60 ps at
       slow, 1.08 V, leaving the switch on at the top of the swing for only about 50 ps.
     - medium to high
     - Last stage sized for at most 25 ps at slow_1p08V_m40C, about 6 mW, and at least 80 ps of
       conduction at the top of the swing.
     - block_clock_driver at every corner, block_sampler (phi_window_ps)
     - Met. PHI fall 23.3 ps at slow_1p08V_m40C (25.5 ps at slow_1p08V_85C, where no budget
       applies). PHIB rises 3.5 to 5.4 ps after PHI falls at every corner. PHI above the swing top
       plus threshold for 111.9 ps at slow_1p08V_m40C. Driver power 6.26 mW at typical.
   * - 6. Nothing to cancel on the schematic
     - For a differential input the overlap currents into PHI cancel, and PSP has almost no
       drain-source capacitance, so crossed_dummies would pass before layout.
     - medium
     - An estimated 0.12 fF/um of finger width (4.8 fF) between drain and source of each switch
       and feedthrough dummy until the core is drawn. A replica of the driver's pull-down on the
       dummy gates was not adopted, because the shared part of the gate impedance cancels by
       symmetry.
     - hold rows, block_sampler_feedthrough, fault crossed_dummies
     - One switch alone couples -35.0 dB at 2 GHz at typical (-34.7 to -35.6 dB over the corners).
       With the dummies the symmetric schematic cancels to numerical noise. crossed_dummies is
       caught at 28.4 to 29.5 dB against 40 dB.
   * - 7. Isolation budget and hold_route
     - Sidewall coupling of about 0.12 fF/um gives 30 dB uncancelled, and a 10 um run of HOLDP at
       0.5 um from BUFP adds only 0.9 fF, which hold_route would not catch.
     - medium
     - 30 dB uncancelled, residual at most 0.5 fF, each hold node's extracted coupling to BUFP and
       BUFN equal within 0.5 fF. hold_route plants at least 15 um at minimum spacing.
     - hold rows on the extracted core, fault hold_route
     - Pending. The core is not drawn yet (signoff/pending).
   * - 8. Model fault could not be caught
     - No row bounds the model's SFDR at 0.97 GHz, and an open degeneration resistor removes gain
       rather than linearity.
     - high
     - The slip becomes a shorted degeneration (HD3 near -25 dBc), caught by the project's own row
       model_sfdr_typical.
     - fault shorted_degeneration
     - Pending with the model (signoff/pending).
   * - 9. Follower current source at slow_1p08V_m40C
     - A follower small enough for the hold node has VSG near 0.7 V at slow and cold, so the
       output peaks near 1.0 V and a PMOS current source keeps about 0.05 V.
     - medium
     - Low hold common mode and 2 mA a side, with a PMOS leg or an rppd resistor to VDD, whichever
       works at that instant.
     - block_output_buffer at slow_1p08V_m40C
     - The PMOS leg failed (0.10 V, triode, -46 dBc, and a 9 GHz pole from its drain), so the
       followers use 170 ohm rppd loads. At slow_1p08V_m40C the resistor keeps 0.130 V and
       0.71 mA at the positive peak, and HD3 is -60.5 dBc. The resistor costs gain, 0.69 at
       typical against the plan's 0.8 (see output_buffer-current-source.md).

Changes after the review
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covered by
   * - VBPO removed from bias and output_buffer
     - The followers' rppd loads (finding 9) left the VBPO leg with no load. Removing it saves
       0.2 mA and a 0.6 pF cmim. No other port moved.
     - block_bias, power row (32.2 mW at typical)
   * - Hold isolation taken from transients, not from an AC at a static hold
     - A static hold leaves the hold nodes at a level set by leakage alone (0.60 V at
       slow_1p08V_m40C), with the followers near cut-off. The bench now holds a sampled value and
       reads the 2 GHz tone of the output over 16 periods.
     - hold row, measure tests (isolation job)

Budgets not met by the first cut
--------------------------------

- Output buffer gain is 0.69 at typical against 0.8. It scales the held amplitude and no row
  bounds it.
- Each hold node is about 275 fF against at most 220 fF, because the follower adds 63 fF.
- Input tail headroom at slow_1p08V_m40C is 0.151 V against 0.15 V, met by 1 mV and only because
  the bias leg runs 13 % low at 1.08 V (bias-supply-tracking.md).
