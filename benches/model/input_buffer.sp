Input buffer for the model: DC transfer and AC response, loaded by the sampler in track
.include ../../circuit/track_hold.spice

* SUPPLY AND BIAS
vsupply VDD 0 {vdd}
ibias IBIAS 0 100u

* INPUT
* The negative side mirrors the positive one about 0.15 V, so one DC sweep moves the
* differential input alone. 50 ohm a side, as at the pins.
vsourcep SOURCEP 0 dc 0.15 ac 0.5
esourcen MIRROR 0 SOURCEP 0 -1
vcommon SOURCEN MIRROR dc 0.3
rsourcep SOURCEP INP 50
rsourcen SOURCEN INN 50

* BLOCKS
xbias VDD 0 VDD IBIAS VBPI bias
xinput VDD 0 INP INN VBPI BUFP BUFN input_buffer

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
save v(SOURCEP) v(SOURCEN) v(INP) v(INN) v(xinput.SOURCEP) v(xinput.SOURCEN) v(BUFP) v(BUFN)

* DC TRANSFER
* 0.35 V at the pins either way, past the 0.2 V full scale
dc vsourcep -0.2 0.5 0.005
wrdata input_dc.dat v(SOURCEP) - v(SOURCEN) v(INP) - v(INN) v(xinput.SOURCEP) - v(xinput.SOURCEN)
+ v(BUFP) v(BUFN)

* AC RESPONSE
* unit differential source, at zero input
ac dec 40 100meg 40g
wrdata input_ac.dat v(INP) - v(INN) v(xinput.SOURCEP) - v(xinput.SOURCEN) v(BUFP) - v(BUFN)
destroy all

* OUTPUT IMPEDANCE
* half an ampere into BUFP and out of BUFN with the source quiet and the sampler in hold, so the
* differential output voltage is one side's impedance
alter vsourcep ac = 0
alter iprobep ac = 0.5
alter iproben ac = 0.5
alter vphi dc = 0
ac dec 40 100meg 40g
wrdata output_impedance.dat v(BUFP) - v(BUFN)
.endc
.end
