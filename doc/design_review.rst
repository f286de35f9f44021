Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and got only the
requirements and the plan. They worked the cases below by hand, and the plan was fixed for each
finding. The last column gives what the first transistor-level cut measures for the case, on the
schematic with junction areas, estimated wire loads and estimated drain-source couplings. Block
figures come from ``make blocks`` (``signoff sim`` of each block bench at every corner), row
figures from ``signoff run signoff/tha.toml``. The second table holds the review of the first cut.
Its last column gives what the design measures with the sampler core drawn, where every row
simulates the core's extracted netlist together with the other four blocks' schematics.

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
       LABEL_hd3_phase_deg), sfdr rows, and the model bench (row model_agreement)
     - Input buffer -52.09 dBc at -163.7 deg (typical, on its budget), -48.8 dBc at
       slow_1p08V_m40C. Output buffer -68.7 dBc at -174 deg (typical), -60.5 dBc at
       slow_1p08V_m40C. SFDR 51.2 dBc at typical and 48.3 dBc at worst (slow_1p08V_85C), set by
       the input buffer. The model is answered under finding 16.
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
     - Pending at the first cut, because the core was not drawn. The drawn core answers it under
       finding 12.
   * - 8. Model fault could not be caught
     - No row bounds the model's SFDR at 0.97 GHz, and an open degeneration resistor removes gain
       rather than linearity.
     - high
     - The slip becomes a shorted degeneration (HD3 near -25 dBc), caught by the project's own row
       model_sfdr_typical.
     - fault shorted_degeneration
     - Pending at the first cut. The model answers it under finding 18.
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

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 22 15 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Drawn core
   * - 10. Track bandwidth margin before extraction
     - 7.06 GHz at slow_1p08V_85C on the schematic, 1 % over the limit, while extraction adds wire
       and fringe capacitance to BUF and HOLD.
     - high
     - At least 7.7 GHz at every corner on the schematic before drawing, from the SFDR margin. The
       bypass cmim across the degeneration went from 16 um to 21 um square (0.39 to 0.66 pF). The
       followers stay at 100 um, because 80 um bought 0.05 GHz for 4 % of held amplitude
       (input_buffer-bandwidth-margin.md). The input buffer's current is unchanged.
     - track row at every corner, before drawing (schematic with estimated couplings) and after
       (extracted core)
     - Before drawing, on the schematic with the estimates: 8.00 GHz at slow_1p08V_85C, 8.64 at
       slow_1p08V_m40C, 10.46 at typical, 11.62 at fast_1p32V_85C (``signoff sim`` of the track
       bench). On the extracted core: 7.86, 8.53, 10.34 and 11.48 GHz (``signoff run
       signoff/tha.toml``). SFDR is 47.1 dBc at worst (slow_1p08V_m40C) and 50.5 dBc at typical.
   * - 11. crossed_dummies lost once the core is drawn
     - With the layout key set, a patch to circuit/sampler.spice alone only changes the LVS
       reference, so LVS fails, which is a crash and not a catch.
     - high
     - The fault patches layout/sampler.py and circuit/sampler.spice together (each dummy's far
       end on its own side's buffer output) and rebuilds the GDS with ``make layout``.
     - fault crossed_dummies (``fails = "spec:hold_isolation"``)
     - Caught on the extracted core at 30.1 to 30.7 dB against 40 dB, at every corner.
   * - 12. hold_route at 15 um cannot fail
     - 15 um of Metal2 at minimum spacing adds 3.5 fF one-sided, which still gives 43.9 dB.
     - high
     - The fault runs HOLDP beside the BUFP line on Metal3 at 0.21 um, above and below it across
       the core (about 40 um of parallel run). The core's own bench prints each hold node's
       coupling to BUFP and BUFN and their difference.
     - fault hold_route, and the core bench of ``signoff run signoff/sampler.toml``
     - Without the fault the extracted couplings are 4.354 fF (HOLDP to BUFP) against 4.336 fF
       (HOLDP to BUFN), and 4.333 fF (HOLDN to BUFN) against 4.350 fF (HOLDN to BUFP). The
       residual is +0.018 fF on HOLDP and -0.017 fF on HOLDN, against the 0.5 fF budget. With the
       fault, HOLDP to BUFP is 13.09 fF (residual 8.31 fF), the core's isolation falls to 36.5 to
       37.1 dB, and hold_isolation to 36.5 to 37.4 dB.
   * - 13. Hold wire to the followers dropped with the sampler's estimates
     - The 4 fF estimate on each hold node covered the wire to the capacitor and to the followers,
       and the drawn core holds only the first part.
     - medium
     - 2 fF a side moved into output_buffer.spice before the bandwidth margin was set. The
       sampler's estimated couplings and wire loads were then removed, and its junction areas now
       follow the drawn rows.
     - track row on the extracted core
     - The move left the schematic's bandwidth at 7.06 GHz. On the extracted core the track row
       is met at every corner (finding 10), and the followers' input with the wire is 64.6 fF at
       typical (block_output_buffer, hold_input_ff).
   * - 14. Input tails leave saturation at 1.08 V
     - Tail source-drain 0.151 V at slow_1p08V_m40C against a saturation voltage near 0.28 V, so
       the buffer's current and hold common mode follow the corner.
     - medium
     - None in the circuit. The tails act partly as resistors at 1.08 V, every row holds there,
       and the input buffer's block bench prints its current and hold common mode at each corner.
     - every row at slow_1p08V_m40C, block_input_buffer (input_supply_ma, hold_common_v,
       tail_vsd_min_v)
     - 12.90 mA and 0.197 V at slow_1p08V_m40C (tail 0.151 V), 13.94 mA and 0.214 V at
       slow_1p08V_85C, 17.32 mA and 0.244 V at typical, 20.83 mA and 0.268 V at fast_1p32V_85C.
   * - 15. ``make typical`` assumed numpy in the system Python
     - On a fresh machine the main job ran before any environment existed, and signoff's post
       steps failed to import numpy.
     - low
     - Both README commands build build/venv from requirements.txt (numpy, gdstk) and the
       sampler's GDS first, and put the environment first on PATH for signoff's post steps.
     - both README commands in a fresh clone with an empty HOME
     - Both passed in a fresh clone with an empty HOME (times in the README).

Review of the model
-------------------

The model bench fits model/track_hold.sv to four block decks at each corner (benches/model/) and
runs it beside the transistors' own sfdr deck. The last column gives ``signoff run
signoff/tha.toml`` with the sampler core extracted, unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 22 15 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Model
   * - 16. The input buffer's HD3 rises with frequency
     - The buffer's static transfer gives -52.73 dBc at typical, and its own transients -51.35 dBc
       at 0.97 GHz and -49.71 dBc at 1.97 GHz. A polynomial inside a loop timed by the bypass
       cmim alone gave -52.24 and -51.43 dBc (a Python prototype of the model's equations).
     - medium
     - The source nodes' AC response is fitted as (t1 + s tau_g) / (1 + t1 + s (tau_z + tau_g)),
       which takes in the tails' drain capacitance and the pair's gate-source capacitance
       (model-input-buffer-dynamics.md). Every block's harmonics keep their phase, so the three
       HD3 terms of finding 4 add as phasors, and the hold node carries C(v). This loop has since
       given way to a source node a side (finding 37).
     - model bench at every corner (rows model_agreement and model_sfdr_nyquist)
     - Model less transistors 0.26 dB at typical, 0.51 dB at slow_1p08V_m40C, 0.13 dB at
       slow_1p08V_85C and 0.53 dB at fast_1p32V_85C, against 2 dB. At 1.97 GHz and typical the
       model gives 48.81 dBc and the transistors 48.99 dBc.
   * - 17. PHIB falls before PHI rises at the slow corners
     - At slow_1p08V_m40C PHIB falls through half of VDD 105 ps after PHI falls, and PHI rises
       through it at 122 ps. The charge dummies give their charge back to the isolated hold nodes,
       which drop 41 mV common mode by the 100 ps sample instant.
     - medium
     - PHIB's last stage pulls down through 6 um instead of 16 um, so PHIB falls after PHI
       rises, and the pass gate goes from 5 um to 2.7 um to keep PHIB's rise after PHI's fall
       (clock_driver-phib-early-fall.md).
     - block_clock_driver (phib_skew_ps), model bench (pedestal deck, pedestal_mv), sfdr rows
     - PHIB falls 20 to 26 ps after PHI rises, and the hold common mode moves by -0.7 to +3.1 mV
       between 60 and 100 ps after PHI falls (it moved by -41.0 mV at slow_1p08V_m40C). PHIB
       rises 3.2 to 6.6 ps after PHI falls. The model's pedestal at the sample instant is
       -12.0 mV at slow_1p08V_m40C (-51.3 mV before). SFDR there is 46.77 dBc, the value that the
       sample at 60 ps gave before the fix (47.13 dBc at 100 ps).
   * - 18. shorted_degeneration could not reach the model
     - With the pair's sources joined there is no degeneration loop to fit, and the pins'
       response missed a single pole by 6 %, so the bench failed instead of moving a figure.
     - high
     - The model is written in the pair's drive and the source nodes against it, so a pair
       with no degeneration has no source node to step. Every AC response is fitted as a pole
       and a zero (model-pole-zero-fits.md). Since finding 37 the model joins its two source
       nodes when the degeneration fits to zero.
     - fault shorted_degeneration (``fails = "spec:model_sfdr_typical"``)
     - Caught. The model's SFDR at typical falls to 36.70 dBc against 40 dBc (fault run of
       ``signoff run``). In a ``signoff sim`` of the faulted copy the transistors gave 37.55 dBc,
       0.84 dB from the model.

Review of the model landing and of the power-down plan
-------------------------------------------------------

The landed design was reviewed again before the power-down mode was added, together with the plan
for the power-down mode and for drawing the other four blocks. The last column gives what the
power-down step measures. Row figures come from ``signoff run signoff/tha.toml`` with the sampler
core extracted and the other blocks as schematics, block figures from ``signoff sim`` of each block
bench at every corner, as ``make blocks`` runs them.

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 22 15 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Power-down step
   * - 19. The bias copy turns fully on in power-down
     - With only the reference diode opened, the running IBIAS sink pulls the pin to about 0 V,
       the copy's gate gets full drive and the VBPI leg pulls against the pull-up. A block_bias
       variant built that way drew 1.36 mA at typ_1p20V_27C, with NBIAS at 0.80 V.
     - high
     - One 80 um PMOS switch in the joined source of the reference diode and its copy, a 1 um
       NMOS clamp on NBIAS, a 2 um PMOS pull-up on VBPI and the block's own inverter
       (bias-enable.md). The powerdown and wake benches draw IBIAS through a bench NMOS mirror.
     - rows powerdown_current and wake_up at every corner, block_bias (switch_drop_mv,
       down_supply_na, vbpi_leg_ua)
     - Power-down current 1.05 to 4.86 uA against 20 uA, wake-up 13.8 to 21.4 ns against
       100 ns. The switch drops 4.0 to 7.0 mV at 200 uA (worst at slow_1p08V_85C), and the leg
       with ENABLE high moves by -0.2 to -0.4 % together with finding 24. The bias alone draws
       0.12 nA to 0.33 uA in power-down.
   * - 20. Wells on signal nodes carry no capacitance
     - Each input pair half's n-well sits on its source node with no junction in the PSP cards or
       in Magic's extraction, and the followers' estimate would be lost on extraction.
     - medium
     - Each pair half's source node carries 42 fF to VSS, from a drawn well of 205 um2 and 79 um
       of edge with the kit's isolation-box well diode at 0.84 V (input_buffer-pair-wells.md).
       The followers keep their 17 fF. The drawn blocks must carry both from the drawn wells.
     - track row, block_input_buffer (source_to_buf_bandwidth_ghz, peaking_db, hold HD3)
     - The estimate acts as a little more bypass across the degeneration. Track bandwidth at
       slow_1p08V_85C rose from 7.872 to 7.922 GHz with it alone, peaking at typical from 0.376
       to 0.429 dB, and hold HD3 moved by 0.08 dB or less.
   * - 21. The bias block's own row can't be read once extracted
     - The VBPI leg runs between two of the block's own devices, and extracted devices can't be
       probed.
     - medium
     - A replica tail finger group on VBPI in the bench, read at a port.
     - signoff/bias.toml, with the drawn bias
     - Not yet built. It concerns the drawn bias, which is the next step.
   * - 22. The footers cost the output pole
     - A 50 ohm footer degenerates the follower's drain and lifts its drain junction off VSS, and
       the output pole falls 5 to 10 %.
     - medium
     - NMOS footers of 96 um in 8 um fingers, 6.3 to 8.7 ohm over the corners. 80 um gave
       10.5 ohm at slow_1p08V_85C (output_buffer-footer-width.md).
     - block_output_buffer (bandwidth_ghz, footer_ohm), track row
     - Output bandwidth 15.76 GHz at slow_1p08V_85C against 16.07 GHz before (1.6 to 2.4 % lower
       at every corner). The output buffer draws 0.5 nA to 0.67 uA with ENABLE low and its hold
       nodes at VSS, with both outputs at VDD.
   * - 23. Extracted fingers multiply the run time
     - With every finger of the input buffer's tails and pair as its own instance, the sfdr bench
       at slow_1p08V_m40C took 1,118 s against 58 s.
     - high
     - Merge parallel fingers in Magic's netlist before simulation.
     - sfdr bench time and CI time, with the drawn blocks
     - Not yet built. It concerns the drawn blocks. The tails now have 95 fingers a side instead
       of 380 (finding 24), so there are fewer fingers to draw and merge.
   * - 24. Tails and bias diode in one finger width
     - PSP scales the threshold with one finger's width, so tails and diode in different finger
       widths carry about 6 % more current than the ratio says.
     - low
     - Tails and diode both in 8 um fingers (95 a tail, 2 for the diode), keeping 760 : 16
       (input_buffer-finger-width.md). They had shared a 2 um finger, which would have left 760
       fingers to draw.
     - block_input_buffer (input_supply_ma, hold_common_v) at every corner
     - Input buffer current 17.22 mA at typical against 17.32 mA, 12.79 to 20.75 mA over the
       corners. Hold common mode 0.196 to 0.267 V. Tail source-drain at slow_1p08V_m40C
       0.153 V (0.151 V before).
   * - 25. The model is anchored at 1.97 GHz at typical only
     - ``make records`` runs the model up to 1.97 GHz at slow_1p08V_m40C, where no transistor run
       checked it. Run at every corner, the model read 2.40 dB low there.
     - medium
     - The model bench runs the transistors at 63/128 at every corner, and the project's row
       model_nyquist_agreement holds the difference to 2 dB. The model takes the switch's
       conductance at the channel's mid-point and carries the input buffer's output impedance
       for the sampler's current beyond its linear load (model-nyquist-slow-corner.md).
     - model bench at every corner (rows model_nyquist_agreement, model_agreement)
     - 0.01, 1.52, 1.02 and 0.53 dB at typical, slow_1p08V_m40C, slow_1p08V_85C and
       fast_1p32V_85C. The model still reads low at the slow corners. At 0.97 GHz the model is
       within 0.19 to 0.57 dB.
   * - 26. PHI swings beyond the rails
     - PHI peaks about 0.12 V above VDD and dips about 0.1 V below VSS at slow_1p08V_m40C
       through the last stage's gate-drain coupling, and no bench printed it.
     - low
     - block_clock_driver prints PHI's and PHIB's peak above VDD and dip below VSS over whole
       periods, and the datasheet states them. The NOR input stage was checked against them.
     - block_clock_driver (phi_above_vdd_v, phi_below_vss_v, phib_above_vdd_v,
       phib_below_vss_v), wake bench
     - PHI 0.065 to 0.121 V above VDD and 0.042 to 0.101 V below VSS, each within 1 mV of the
       driver before the NOR. PHIB 0.052 to 0.086 V above and 0.010 to 0.052 V below, up to
       16 mV further than before at slow_1p08V_m40C, because CLKB now falls faster and PHIB
       reaches VSS (clock_driver-nor-pull-down.md).

What held up: the power-down states. With ENABLE low PHI stays at VDD, PHIB at VSS, the hold nodes
within 2.3 mV of VSS (powerdown bench) and the outputs within 0.4 mV of VDD. The wake-up came in
below the plan's 30 to 35 ns, because the VBPI leg slews the tails' gates faster than estimated.

Review of the power-down landing and of the drawn signal path
-------------------------------------------------------------

The power-down landing was reviewed again together with the plan for drawing the blocks, and the
signal path was then drawn: the sampler core's wiring mended, and the input and output buffers
drawn by layout/input_buffer.py and layout/output_buffer.py. The last column gives what this step
measures. Row figures come from ``signoff run`` of signoff/tha.toml with the sampler core, the
input buffer and the output buffer extracted (Magic, capacitance only, parallel fingers merged by
layout/merge.py) and the clock driver and the bias as schematics, in ``make test`` at commit
fceb845. Each drawn block's own figures come from ``signoff run`` of its own configuration in the
same ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 22 15 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Drawn signal path
   * - 27. Capacitance-only extraction hides the wiring resistance
     - The landed core joined each hold capacitor through one cut a level (64 ohm at the kit's
       maximum figures) and each switch stripe through one via. With those in series a scratch run
       gave 6.93 GHz of track bandwidth at slow_1p08V_85C against 7 GHz.
     - high
     - Via arrays on the hold stripes, the buffer stripes and the capacitor stacks, and buffer
       plates that give both halves the same resistance (sampler-wiring-resistance.md). Each
       layout script lists its paths and writes their resistance from its own cuts and squares.
       The wiring bench inserts them at the kit's target figures as Rparasitic into a copy of the
       extracted netlists and runs the track deck.
     - row track_bandwidth_wiring at every corner, the core's path rows in signoff/sampler.toml,
       fault single_vias
     - Core paths at the maximum figures: each capacitor 1.33 ohm (64.0 landed), each switch's
       hold path 1.79 ohm, its buffer path 1.62 and 1.91 ohm (0.30 ohm apart). Wiring bench
       8.17, 9.09, 11.06 and 12.43 GHz at slow_1p08V_85C, slow_1p08V_m40C, typical and
       fast_1p32V_85C, against 8.34 to 12.73 GHz without the resistance. single_vias is caught by
       the core's capacitor path (64.0 against 2 ohm). On the wiring bench it now leaves 7.06 GHz
       at slow_1p08V_85C, because the drawn buffers are faster than their schematics
       (sampler-single-vias-fault.md).
   * - 28. Signal-path straps exceed the kit's current limits
     - A follower's inner drain stripe carries 0.62 mA on 0.16 um of Metal1 and one Via1, 1.7
       times the kit's figure.
     - medium
     - Every strap and cut array sized from its current at fast_1p32V_85C. Each layout script
       prints the worst ratio, and each drawn block's configuration holds it to at most 1. The
       follower's stripes are stacked only on the half where their current leaves
       (output_buffer-stripe-coupling.md).
     - row current_ratio in signoff/sampler.toml, input_buffer.toml and output_buffer.toml
     - 0.54 in the core (a PHIB gate contact), 0.90 in the input buffer (the pair's Metal1
       stripe) and 0.83 in the output buffer (the Metal1-only half of a follower stripe). The
       core's AC currents are taken as their mean magnitude. By RMS its switch would carry
       0.62 mA and its worst ratio would be near 1.
   * - 29. The well estimates must survive drawing
     - Magic extracts no well junction, so the pair's and the followers' wells vanish from the
       extracted netlists.
     - medium
     - Each layout script computes each well's junction from its drawn area, edge and the corner
       term of the kit's isolation-box diode, and layout/merge.py adds it to the merged netlist as
       a capacitor to VSS. The schematics hold no well estimate, because signoff's LVS refuses a
       cparasitic in a drawn block's schematic (input_buffer-drawn-wells.md,
       output_buffer-schematic-wells.md).
     - LVS of each block, merge tests, the input and output buffers' own rows
     - 45.0 fF on each pair source node (235.1 um2, 82.8 um, 0.84 V) against the estimate's
       42 fF, and 19.0 fF on each output (66.6 um2, 32.7 um, 0.886 V). LVS matches in both blocks.
   * - 30. No netlist carries PHI's gate and route resistance
     - Each ohm between the driver and the core adds about 0.35 ps to PHI's fall.
     - low
     - The PHI route in circuit/track_hold.spice is 30 um of 3.2 um Metal3, 0.83 ohm at target and
       0.97 ohm at the maximum figures. The driver's own row at the core's end of its route comes
       with the drawn clock driver.
     - the clock driver's own configuration, in the step that draws it
     - Not yet built. PHI's fall at slow_1p08V_m40C is 21.8 ps at the core's end of the route in
       block_clock_driver, against 23.3 ps before. Inside the core PHI still reaches each finger
       through one poly contact and one Via1 (12.6 ohm a switch at the maximum figures), and PHIB
       through a single Via1 to Via4 stack (56.7 ohm a charge dummy). Both are printed and
       inserted by the wiring bench, which loses 0.016 GHz to them at slow_1p08V_85C
       (sampler-clock-feeds.md).
   * - 31. The tails' supply drop is a mirror error
     - 17 mA through 0.2 to 0.5 ohm of supply strap drops 3 to 9 mV.
     - low
     - A TopMetal1 plate over each tail row, joined by a 20 um bar, with the drop printed by
       layout/input_buffer.py (input_buffer-supply-plate.md).
     - the layout script's figures now, block_input_buffer with the drawn bias in the next step
     - 0.152 ohm a tail at the maximum figures, 1.58 mV at fast_1p32V_85C against 2 mV.
   * - 32. The NOR stage widened the sample-instant spread
     - 1.35 ps of sample-instant sigma would give a skew spur near -35 dBc between two channels.
     - medium
     - The channel's mismatch statistics as a recorded view, and the early stages sized for
       matching.
     - the channel statistics record, in the step after the drawn blocks
     - Not yet built.

Findings 20, 22 and 23 concerned the drawn blocks, and this step answers them:

- The merged netlists hold 8 devices for the core's 22 extracted fingers, 20 for the input
  buffer's 337 and 6 for the output buffer's 50, with every wire capacitor kept. The sfdr bench at
  slow_1p08V_m40C took 60.2 s with the three blocks extracted and merged, against 60.8 s with only
  the core extracted (``signoff sim`` alone on this machine).
- The output buffer missed its own 15 GHz row once drawn (14.99 GHz at slow_1p08V_85C). Its loads
  went from 4.9 to 4.0 um and its followers to 96 um in the footers' 8 um fingers
  (output_buffer-drawn-bandwidth.md). It now gives 15.93 GHz there, and the footers are 6.4 to
  8.7 ohm.
- Magic's netlists carry pre_layout=0, which takes the MOS cards' allowance for overlap wiring out,
  because extraction supplies the wiring. Each hold node sees 42 fF of follower input against
  63 fF on the schematic. The drawn blocks are therefore faster than their schematics, and the
  track bandwidth at slow_1p08V_85C rose from 7.88 to 8.34 GHz.
- Magic gives the first finger of each charge dummy a source area equal to the hold node's whole
  Metal1 (28.5 um2 and 159 um, against 5.3 um2 and 31 um drawn). The merge keeps it, so every
  signed-off figure carries it. A scratch copy with the drawn values gave 0.4 GHz more track
  bandwidth at slow_1p08V_85C (sampler-charge-dummy-junctions.md). The old 1.5 to 1.8 fF between
  HOLDP and HOLDN came from the kit's automatic junction on the zero-area fingers, and the merge
  removes it (265.97 and 265.96 fF at typical in the noise bench).
- The mended core couples more between its buffer nets (5.2 fF from BUFP to BUFN), and both
  residuals now have the same sign (+0.036 and +0.014 fF). Hold isolation fell from 103 to 131 dB
  to 79.7 to 81.0 dB, still 40 dB above the row.

Review of the signal-path landing
---------------------------------

The signal-path landing was reviewed in the same way, on its merged netlists and the kit's model
cards. The last column gives what the step that answers the findings measures, with the input
buffer, the sampler core and the output buffer extracted, their merged netlists carrying the kit's
gate-contact allowance and the drawn junctions, and the clock driver and the bias as schematics.
Its figures come from ``signoff sim`` of each bench at every corner at commit 376b6de, the same
circuit and layout that CI signs off.

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 22 15 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - This step
   * - 33. No gate-contact allowance on the drawn blocks
     - Magic's netlists set pre_layout=0, which takes the lv cards' allowance for a gate's coupling
       to its own contacts and first metal out (about 0.12 fF/um a side for NMOS, 0.2 fF/um for
       PMOS). Magic puts back about a tenth. With it restored the track bandwidth is 6.78 GHz at
       slow_1p08V_85C.
     - high
     - layout/merge.py writes pre_layout=1 on every MOS and keeps Magic's gate couplings on top.
       The input buffer was resized around the input pole that the pair's overlaps set
       (signal-path-bandwidth-split.md, input_buffer-allowance-redesign.md).
     - track_bandwidth and track_bandwidth_wiring, the buffers' own rows, a merge test that every
       MOS carries pre_layout=1
     - Track 10.83, 8.65, 7.93 and 12.24 GHz at typical, slow_1p08V_m40C, slow_1p08V_85C and
       fast_1p32V_85C, and 10.41, 8.43, 7.62 and 11.57 GHz with the wiring. Before the resizing,
       on the corrected netlists, 9.16, 7.67, 7.09 and 10.11 GHz, and 8.98, 7.57, 6.92 and
       9.84 GHz with the wiring. Peaking 0.85, 0.33, 0.19 and 0.88 dB.
   * - 34. Magic's node lump on the hold nodes
     - The first finger of each charge dummy carries the hold node's whole diffusion (28.5 um2,
       159 um) on top of every finger's own share, about 25 fF a hold node that is not drawn.
     - medium
     - Each layout script writes every device's drawn junctions and each diffusion net's drawn
       total. The merge gives each device its drawn areas, fails on a device with no entry or an
       entry with no device, and fails on a net more than 5 % off the drawing.
     - merge tests (a lumped node, a missing device, a node off its total), the noise bench's
       hold-node capacitance
     - Drawn junctions on HOLDP and HOLDN 25.8 um2 and 145.2 um each. The lump was worth
       0.31 GHz of track bandwidth at slow_1p08V_85C (6.78 to 7.09 GHz). Each hold node is
       286.3 fF at typical with the allowance (noise bench).
   * - 35. No sign-off from a plain shell
     - The command benches imported the project's packages through the system python3, so a
       configuration failed outside ``make test`` with ModuleNotFoundError.
     - medium
     - Every command bench and post step calls build/venv/bin/python, and the Makefile no longer
       puts the environment on PATH, so ``make test`` runs signoff as a plain shell does.
     - every configuration in ``make test``
     - After ``make layout`` in a fresh clone, ``signoff run`` on each of the four configurations
       ended SIGNOFF PASS from a shell with only the system's PATH (``env -i``, commit 0438e1c),
       whose python3 has no gdstk.
   * - 36. The wake bench kept every net
     - 144 MB of raw data a corner, copied along by each of signoff's fault copies.
     - low
     - The deck saves a named list of 37 nets, the pins and every net that the schematics name,
       and the rail check runs over that list. Tests hold the list to the deck and to circuit/.
     - tests/test_wake.py, the wake row
     - The raw file fell from 143 to 20 MB a corner at slow_1p08V_m40C with every figure the same
       to the digits printed (build/signoff from 148 to 30 MB after that one run). build/ holds
       543 MB after ``make test`` in a fresh clone (207 MB of it the Python environment). Its size
       after ``make test`` before the change was not measured.
   * - 37. The model near its row at 1.97 GHz
     - model_nyquist_agreement read 1.88 dB at slow_1p08V_m40C against 2 dB.
     - medium
     - The switch is fitted at the level that PHI reaches at the end of track, above the supply.
       The load and the buffer's output impedance are second-order sections, which the allowance
       needs to stay within their 2 % fits. Each half of the input pair has its own source node,
       with its tail's current and gate-drain capacitance against that node and VBPI
       (model-nyquist-slow-corner.md, model-second-order-fits.md). A slope-dependent pedestal was
       tried and not kept.
     - model_nyquist_agreement at every corner
     - 0.68, 0.88, 0.64 and 0.94 dB at 1.97 GHz at typical, slow_1p08V_m40C, slow_1p08V_85C and
       fast_1p32V_85C, and 0.17 to 0.69 dB at 0.97 GHz (model bench of ``make records``). On the
       resized input buffer with the differential model it read 2.22 and 2.21 dB at the slow
       corners. The planted fault shorted_degeneration now reads 39.71 dBc in the model against
       the 40 dBc row, a margin of 0.29 dB, since the model follows the transistors (39.61 dBc)
       within 0.11 dB there.
   * - 38. No extractor checked the computed wiring resistance
     - The wiring bench inserts the resistance that each layout script computes, and nothing
       compared it with an extraction.
     - low
     - ``make rc_extraction`` extracts the three drawn blocks with resistance (sweeps/rc.toml) and
       runs the track deck at slow_1p08V_85C on them beside the wiring bench, into
       doc/records/rc_extraction.csv.
     - that record
     - At slow_1p08V_85C on Magic's own netlists, resistance in the input buffer alone takes the
       track bandwidth from 8.17 to 7.96 GHz, and in the output buffer alone to 8.16 GHz. The
       layout scripts' resistances cost 0.31 GHz on the merged netlists (7.93 to 7.62 GHz), more
       than Magic's, since they count the fingers' gate poly. The first run found the pair's gate
       feed (below).
   * - 39. PHI's fall and the PHIB order at slow_1p08V_85C
     - PHI falls slowest at slow_1p08V_85C, 25.5 ps with the allowance, and PHIB rises only
       1.7 ps after it.
     - high
     - The clock driver's own rows at every corner, with its drawn wiring.
     - the step that draws the clock driver
     - Not yet built. PHI's fall at the core's end is 17.8, 23.2, 25.5 and 15.3 ps, and PHIB rises
       6.2, 1.8, 1.7 and 3.4 ps after it (block_clock_driver).
   * - 40. The input buffer's own row fails with the allowance
     - 9.84 GHz at slow_1p08V_85C against 11 GHz, and more bypass peaks the response.
     - high
     - A 256 um pair for the input pole, 103-finger tails and 26.9 ohm loads for the hold common
       mode, and a 48.6 ohm degeneration so that the 18 um bypass lifts the band edge without
       more peaking (input_buffer-allowance-redesign.md).
     - the input buffer's own row, the track rows, the hold common mode in the datasheet
     - 14.42, 12.27, 11.82 and 15.62 GHz, with the top-level BUF wire in its bench. Hold common
       mode 0.245, 0.191, 0.207 and 0.272 V (block_input_buffer).
   * - 41. The driver's own wiring resistance reaches no bench that times PHI
     - 1 ohm in the last NMOS's source adds about 0.5 ps to PHI's fall.
     - medium
     - At most 0.3 ohm on each path of the last two stages, and the driver's rows run again with
       its computed resistances.
     - the step that draws the clock driver
     - Not yet built.
   * - 42. Power within 1 mW of its row
     - 32.54 mW at typical with the allowance and 34.06 mW with the first fixes.
     - medium
     - Bandwidth levers that cost no power first, and at most 34 mW at typical in this step, so
       that 1 mW stays for the driver's drawn wiring.
     - the power row
     - 33.74 mW at typical (sfdr bench).
   * - 43. The driver's current-density row would pass with no current
     - An operating point gives the driver's leakage only.
     - low
     - The driver's currents from a transient over whole periods.
     - the step that draws the clock driver
     - Not yet built.

The resistance extraction also found the input pair's gate feed, which no layout script listed:
20.7 ohm from each input label to the gates through a 0.4 um riser, a single Via1 cut and the
gate bar fed from its end. It is now drawn as a plate along the bar with three Via1 rows and a
5 um riser, 0.66 ohm at target without the fingers' own poly, and listed with the poly as a path
of 2.40 ohm at the maximum figures against 2.5 ohm (input_buffer-gate-feed-resistance.md). The
same work found kit.cut_array rounding an array centred off the 5 nm grid into spaces 5 nm short
of the rule, which DRC caught on the new riser (input_buffer-via-array-grid.md).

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
   * - Sampler core drawn by layout/sampler.py, and every row simulates its extraction
     - The rows that name the sampler must hold on its extracted netlist. The schematic lost its
       estimated couplings and wire loads, and signoff/sampler.toml signs the core off alone.
     - ``signoff run signoff/sampler.toml`` (DRC, LVS, extraction, core_hold_isolation), every row
       of tha.toml
   * - Bypass cmim of the input buffer from 16 to 21 um square
     - Bandwidth margin before drawing (finding 10).
     - track and sfdr rows
   * - PHIB's last pull-down from 16 um to 6 um, and its pass gate from 5 um to 2.7 um
     - PHIB fell before PHI rose at the slow corners (finding 17).
     - block_clock_driver, every row, model bench
   * - The sfdr and hold decks take their tone from a parameter
     - The model bench runs the sfdr deck at 63/128 as well, and ``make isolation_sweep`` runs
       the hold deck from 0.25 to 4 GHz. Both defaults are unchanged, and the hold row prints the
       same 113.514 dB at typical as before.
     - sfdr and hold rows, model bench, measure tests
   * - Noise estimate bench
     - Noise is not bound by a row, and the datasheet states it as an estimate from .noise in
       track plus kT/C. The bench also checks that rppd makes thermal noise.
     - noise bench in ``make blocks``, measure tests
   * - Hold isolation taken from transients, not from an AC at a static hold
     - A static hold leaves the hold nodes at a level set by leakage alone (0.60 V at
       slow_1p08V_m40C), with the followers near cut-off. The bench now holds a sampled value and
       reads the 2 GHz tone of the output over 16 periods.
     - hold row, measure tests (isolation job)
   * - ENABLE port, with power-down devices in the bias, the clock driver and the output buffer
     - A channel of an interleaved ADC is switched off while its lane is idle (findings 19 and
       22). Every bench ties ENABLE to VDD, and every row holds there.
     - rows powerdown_current and wake_up, fault shorted_footer, every earlier row
   * - The clock driver's input inverter became a NOR of CLK and the complement of ENABLE
     - PHI is held high and PHIB low in power-down, so no hold node floats and nothing in the
       driver toggles. CLKB rises 2 to 4 ps faster than before, and CLK's load went from 58 to
       88 fF at typical (clock_driver-nor-pull-down.md).
     - block_clock_driver at every corner
   * - The noise estimate no longer adds kT/C to the track-mode integral
     - The integral already holds the switches' kT/C on the hold nodes. The bench now prints the
       kT/C of each hold node's own capacitance (274 to 301 fF) as its share, 17 to 18 % of the
       estimate's power, and the old sum's over-count, 22 to 23 % (noise-double-count.md).
     - noise bench in ``make blocks``, measure tests
   * - The powerdown bench averages over two input periods from 3 ns
     - 2 ns holds 1.94 periods of the input, whose displacement current through the tails' drain
       junctions then left -0.66 uA at slow_1p08V_m40C (powerdown-current-window.md).
     - row powerdown_current
   * - Sampler core's wiring mended with via arrays, plates and trunks
     - Finding 27. The core's paths are within 2 ohm at the kit's maximum figures.
     - signoff/sampler.toml (path rows, current_ratio, fault single_vias), row
       track_bandwidth_wiring
   * - Input and output buffers drawn, each signed off alone on its merged extraction
     - The signal path is drawn before the clock driver and the bias. Their schematics lost their
       estimated wire loads and well estimates, which LVS refuses in a drawn block's schematic.
     - signoff/input_buffer.toml and output_buffer.toml, every row of tha.toml
   * - Output buffer loads from 4.9 to 4.0 um, followers 96 um in twelve 8 um fingers
     - The drawn block gave 14.99 GHz against its own 15 GHz row. Power at typical rose from 31.9
       to 32.3 mW (output_buffer-drawn-bandwidth.md).
     - signoff/output_buffer.toml, power row
   * - Input buffer bypass cmim from 21 to 18 um square
     - The drawn wiring adds about 0.2 pF across the degeneration, and 21 um peaked the track
       response by 0.87 dB at typical (input_buffer-drawn-bypass.md).
     - track and sfdr rows
   * - Wires between blocks in circuit/track_hold.spice as Rparasitic and cparasitic
     - They belong to no drawn cell. BUF 20 um, PHI and PHIB 30 um, HOLD 10 um and OUT 50 um of
       Metal3, as the floorplan places the blocks. The clock driver lost its own PHI estimate.
     - every row
   * - Wires between blocks as one estimated Metal3 subcircuit in circuit/track_hold.spice
     - block_clock_driver lost its route when the driver's wire estimate moved to the top level,
       and now drives the core through the same wire (clock_driver-bench-route.md).
     - block_clock_driver, every row
   * - layout/merge.py and ``make layout``
     - Finding 23. Every drawn block is remade whole with its wiring figures, Magic's
       extraction and the merged netlist, so a fault's build never leaves a stale netlist
       (sampler-extract-before-merge.md).
     - merge tests, every row, the faults' builds
   * - layout/merge.py writes pre_layout=1 and each device's drawn junctions
     - Findings 33 and 34. Magic's netlists carry neither the kit's gate-contact allowance nor the
       drawn junctions of shared diffusions. The shorted_footer patch now lists its follower's
       drain on VSS, as its drawing has it.
     - merge and junction tests, every row, the faults' builds
   * - Input buffer: 256 um pair, 103-finger tails, 21 um loads, 1.6 um degeneration
     - Findings 33, 40 and 42 (input_buffer-allowance-redesign.md).
     - the input buffer's own row, the track rows, power
   * - Input pair's gate feed drawn as a plate along the bar and listed as a path
     - The resistance extraction of finding 38 found 20.7 ohm in it
       (input_buffer-gate-feed-resistance.md).
     - the wiring bench, ``make rc_extraction``
   * - kit.cut_array places its first cut on the grid and keeps the pitch
     - Spaces 5 nm short of the rule in arrays centred off the grid
       (input_buffer-via-array-grid.md).
     - DRC of every drawn block, a kit test
   * - Benches call build/venv/bin/python, the wake bench saves a named list of nets, the buffers'
       benches load their outputs through the top level's wires
     - Findings 35 and 36, and the buffers' own rows judged with the same loads as the channel
       (buffers-bench-wires.md).
     - every configuration, the wake row, the buffers' own rows
   * - Track margin stated for merged netlists, peaking for the four corners
     - The lv cards divide the outer gate fringe by ng, so one instance a finger misses 7 GHz with
       wiring. Crossed corners peak up to 1.33 dB.
     - documents only

Budgets not met
---------------

- The input buffer's gain at 0.97 GHz is 0.59 to 0.68 over the corners against 0.7 to 1.0, since
  its degeneration rose from 42 to 48.6 ohm for bandwidth (block_input_buffer). The held
  amplitude fell from 0.092 to 0.081 V at typical (sfdr bench) and SFDR rose, and no row bounds
  the gain.
- Output buffer gain is 0.66 at typical against 0.8. It scales the held amplitude and no row
  bounds it.
- Each hold node is 286.3 fF against at most 220 fF at typical (noise bench), because the
  follower adds about 67 fF with the kit's gate-contact allowance (block_output_buffer) and every
  device on the node carries its overlaps.
- The low hold node is 0.092 V against 0.1 V at one crossed corner, ss MOS with bcs passives at
  1.08 V and -40 C, where droop is negligible (crossed-corners.md, ``make crossed``).
- Input tail headroom at slow_1p08V_m40C is 0.124 V against 0.15 V at the input's positive peak
  (block_input_buffer), since the narrower pair needs more gate drive. The tails act partly as
  resistors there, as the plan allows, and the hold common mode stays at 0.191 V. The model's
  error at 1.97 GHz at the slow corners comes from the same tails (model-nyquist-slow-corner.md).
- PHIB goes up to 16 mV further beyond the rails than before the NOR stage, 0.038 V below VSS at
  slow_1p08V_m40C (block_clock_driver). A 12 um NOR pull-down would keep it, but leaves PHIB 45 to
  79 mV short of VSS at the slow corners.
- In power-down CLK still kicks CLKB to about 0.14 V below VSS through the NOR's CLK devices, which
  the 2 um pull-down does not hold (wake bench, powerdown_below_vss_v). Nothing follows it, because
  the next stage's threshold is far above.
- ENABLE is not timed against CLK. When it rises during a hold phase at fast_1p32V_85C, the first
  PHI low phase lasts 33 ps (clock_driver-wake-first-edge.md). It falls within the wake-up time,
  long before the held samples settle.
