Sampler for the model: switch conductance, hold capacitance, hold-mode coupling and leakage against voltage
.include ../../circuit/track_hold.spice

* Two copies, one in track and one in hold. Ideal sources set PHI and PHIB in place of the
* clock driver and hold all four terminals of each copy at one level.

* SUPPLY
vsupply VDD 0 {vdd}

* TRACK COPY
* PHI at its level at the end of the track phase, as in the input buffer deck
.param phi_track = {vdd}
vphitrack PHIT 0 {phi_track}
xtrack 0 PHIT 0 BUFPT BUFNT HOLDPT HOLDNT sampler
xtrackload VDD 0 VDD HOLDPT HOLDNT OUTPT OUTNT output_buffer
xtrackloadp OUTPT 0 cap_cmim w=8.1u l=8.1u
xtrackloadn OUTNT 0 cap_cmim w=8.1u l=8.1u
vbufpt BUFPT 0 dc 0.25 ac 0
vbufnt BUFNT 0 dc 0.25 ac 0
vholdpt HOLDPT 0 dc 0.25 ac 0
vholdnt HOLDNT 0 dc 0.25 ac 0

* HOLD COPY
xhold 0 0 VDD BUFPH BUFNH HOLDPH HOLDNH sampler
xholdload VDD 0 VDD HOLDPH HOLDNH OUTPH OUTNH output_buffer
xholdloadp OUTPH 0 cap_cmim w=8.1u l=8.1u
xholdloadn OUTNH 0 cap_cmim w=8.1u l=8.1u
vbufph BUFPH 0 dc 0.25 ac 0
vbufnh BUFNH 0 dc 0.25 ac 0
vholdph HOLDPH 0 dc 0.25 ac 0
vholdnh HOLDNH 0 dc 0.25 ac 0

.control
save i(vholdpt) i(vholdph)
foreach level 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5
  alter vbufpt dc = $level
  alter vbufnt dc = $level
  alter vholdpt dc = $level
  alter vholdnt dc = $level
  alter vbufph dc = $level
  alter vbufnh dc = $level
  alter vholdph dc = $level
  alter vholdnh dc = $level

  * ADMITTANCE
  * into HOLDP in track, with BUFP held so that the buffer's output resistance is left out, and
  * into HOLDP in hold
  alter vholdpt ac = 1
  alter vholdph ac = 1
  ac lin 1 1g 1g
  wrdata sampler_admittance_{$level}.dat i(vholdpt) i(vholdph)
  destroy all
  alter vholdpt ac = 0
  alter vholdph ac = 0

  * HOLD COUPLING
  * into HOLDP in hold, from BUFP through the switch and from BUFN through the feedthrough dummy
  alter vbufph ac = 1
  ac lin 1 1g 1g
  wrdata sampler_near_{$level}.dat i(vholdph)
  destroy all
  alter vbufph ac = 0
  alter vbufnh ac = 1
  ac lin 1 1g 1g
  wrdata sampler_far_{$level}.dat i(vholdph)
  destroy all
  alter vbufnh ac = 0

  * HOLD LEAKAGE
  * out of HOLDP in hold, with BUFP at the level and then 50 mV above it
  let apart = $level + 0.05
  dc vbufph $level $&apart 0.05
  wrdata sampler_leak_{$level}.dat i(vholdph)
  destroy all
end
.endc
.end
