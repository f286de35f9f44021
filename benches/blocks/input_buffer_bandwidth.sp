Input buffer alone: bandwidth from the 50 ohm source to BUF, loaded by the sampler in track and the followers

.include ../../circuit/bias.spice
.include ../../build/merged/output_buffer.spice
.include ../../build/merged/sampler.spice

* SUPPLY AND REFERENCE
vsupply VDD 0 {vdd}
ibias IBIAS 0 100u
xbias VDD 0 VDD IBIAS VBPI bias

* SOURCE
* 50 ohm a side at the 0.15 V common mode, 1 V differential
vsourcep SOURCEP 0 dc 0.15 ac 0.5
vsourcen SOURCEN 0 dc 0.15 ac -0.5
rsourcep SOURCEP INP 50
rsourcen SOURCEN INN 50

xinput VDD 0 INP INN VBPI BUFP BUFN input_buffer

* LOAD
* the drawn core and followers, the core in track and the followers into 100 fF
vphi PHI 0 {vdd}
vphib PHIB 0 0
xsampler 0 PHI PHIB BUFP BUFN HOLDP HOLDN sampler
xoutput VDD 0 VDD HOLDP HOLDN OUTP OUTN output_buffer
xloadp OUTP 0 cap_cmim w=8.1u l=8.1u
xloadn OUTN 0 cap_cmim w=8.1u l=8.1u

.control
save v(SOURCEP) v(SOURCEN) v(BUFP) v(BUFN) v(xinput.SOURCEP) v(xinput.SOURCEN) vsupply#branch

* OPERATING POINT
* the source nodes' voltage is the pair's wells' reverse bias
op
let supply_ma = -i(vsupply) * 1e3
let source_v = (v(xinput.SOURCEP) + v(xinput.SOURCEN)) / 2
print supply_ma source_v

* RESPONSE
ac dec 100 100meg 60g
let ghz = real(frequency) / 1e9
setscale ghz
let response = db((v(BUFP) - v(BUFN)) / (v(SOURCEP) - v(SOURCEN)))
meas ac buf_gain_db find response at=0.1
meas ac buf_max_db max response
let edge = buf_gain_db - 3
meas ac source_to_buf_bandwidth_ghz when response=edge fall=last
let buf_peaking_db = buf_max_db - buf_gain_db
print buf_peaking_db
.endc
.end
