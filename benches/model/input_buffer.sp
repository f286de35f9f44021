Input buffer for the model: pair, tails and source nodes a side, and the load, with the sampler in track
.include ../../circuit/track_hold.spice

* SUPPLY AND BIAS
* the input buffer has its own supply source, so that its DC current is the two tails' alone
vsupply VDD 0 {vdd}
vsupplyinput VDDINPUT 0 {vdd}
ibias IBIAS 0 100u

* INPUT
* SOURCEN mirrors SOURCEP about the common mode, so vdifference moves the differential input
* alone and vcommon the common mode alone. 50 ohm a side, as at the pins.
vcommon COMMON 0 dc 0.15 ac 0
vdifference SOURCEP COMMON dc 0 ac 0.5
emirror SOURCEN COMMON COMMON SOURCEP 1
rsourcep SOURCEP INP 50
rsourcen SOURCEN INN 50

* BLOCKS
* vtailgate is a zero-volt source in the tails' gate line, stepped for their transconductance and
* driven for their gate-drain capacitance
xbias VDD 0 VDD IBIAS VBPI bias
vtailgate VBPITAIL VBPI dc 0 ac 0
xinput VDDINPUT 0 INP INN VBPITAIL BUFP BUFN input_buffer

* SAMPLER IN TRACK AND ITS LOAD
* PHI at its level at the end of the track phase, which the model bench reads from the pedestal
* deck's clock driver. PHIB is low in track and high in hold.
.param phi_track = {vdd}
vphi PHI 0 {phi_track}
bphib PHIB 0 v = {vdd} * (1 - v(PHI) / {phi_track})

* OUTPUT PROBE
* differential test current into the buffer outputs, off but for the impedance run
iprobep 0 BUFP dc 0 ac 0
iproben BUFN 0 dc 0 ac 0
xsampler 0 PHI PHIB BUFP BUFN HOLDP HOLDN sampler
xoutput VDD 0 VDD HOLDP HOLDN OUTP OUTN output_buffer
xloadp OUTP 0 cap_cmim w=8.1u l=8.1u
xloadn OUTN 0 cap_cmim w=8.1u l=8.1u

.control
save v(INP) v(INN) v(xinput.SOURCEP) v(xinput.SOURCEN) v(BUFP) v(BUFN) v(VBPITAIL)
+ i(vsupplyinput) i(vtailgate)

* DC TRANSFER
* 0.35 V at the pins either way, past the 0.2 V full scale
dc vdifference -0.35 0.35 0.005
wrdata input_dc.dat v(INP) v(INN) v(xinput.SOURCEP) v(xinput.SOURCEN) v(BUFP) v(BUFN) i(vsupplyinput)

* and at other common-mode levels, which move each half's source-drain voltage apart from its
* source-gate voltage, so the pair's current is fitted against both
foreach level 0.09 0.105 0.12 0.135 0.165 0.18 0.195 0.21
  alter vcommon dc = $level
  dc vdifference -0.35 0.35 0.005
  wrdata input_dc_{$level}.dat v(INP) v(INN) v(xinput.SOURCEP) v(xinput.SOURCEN) v(BUFP) v(BUFN) i(vsupplyinput)
end
alter vcommon dc = 0.15

* COMMON MODE
* moves both source nodes together, so each tail carries its pair's current alone
dc vcommon -0.05 0.35 0.0025
wrdata input_common_dc.dat v(INP) v(INN) v(xinput.SOURCEP) v(xinput.SOURCEN) v(BUFP) v(BUFN)
+ i(vsupplyinput)

* TAIL GATE
dc vtailgate -0.01 0.01 0.001
wrdata tail_gate_dc.dat v(INP) v(INN) v(xinput.SOURCEP) v(xinput.SOURCEN) v(BUFP) v(BUFN)
+ i(vsupplyinput)

* AC RESPONSE
* unit differential source, at zero input
ac dec 40 100meg 40g
wrdata input_ac.dat v(INP) v(INN) v(xinput.SOURCEP) v(xinput.SOURCEN) v(BUFP) v(BUFN)
destroy all

* COMMON-MODE AC RESPONSE
alter vdifference ac = 0
alter vcommon ac = 1
ac dec 40 100meg 40g
wrdata input_common_ac.dat v(INP) v(INN) v(xinput.SOURCEP) v(xinput.SOURCEN) v(BUFP) v(BUFN)
+ v(VBPITAIL)
destroy all

* TAIL GATE AC RESPONSE
* the tails' gate driven alone at common-mode input levels that move the source nodes over
* their swing, for the gate-drain capacitance against the source node
alter vcommon ac = 0
alter vtailgate ac = 1
foreach level 0.03 0.05 0.07 0.09 0.11 0.13 0.15 0.17 0.19 0.21 0.23 0.25 0.27
  alter vcommon dc = $level
  ac dec 20 1g 10g
  wrdata tail_gate_ac_{$level}.dat v(VBPITAIL) v(xinput.SOURCEP) v(xinput.SOURCEN) i(vtailgate)
  destroy all
end
alter vcommon dc = 0.15
alter vtailgate ac = 0

* OUTPUT IMPEDANCE
* half an ampere into BUFP and out of BUFN with the source quiet and the sampler in hold, so the
* differential output voltage is one side's impedance
alter iprobep ac = 0.5
alter iproben ac = 0.5
alter vphi dc = 0
ac dec 40 100meg 40g
wrdata output_impedance.dat v(BUFP) - v(BUFN)
.endc
.end
