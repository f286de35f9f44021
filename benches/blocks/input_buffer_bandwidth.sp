Input buffer alone: bandwidth from the 50 ohm source to BUF, loaded by the sampler in track and the followers

* ngspice keeps the first definition of a subcircuit and ignores the later ones with a warning, so
* the merged core and followers must come ahead of track_hold.spice, whose schematic copies they
* then replace. track_hold.spice gives the bias and the top level's wires.
.include ../../build/merged/output_buffer.spice
.include ../../build/merged/sampler.spice
.include ../../circuit/track_hold.spice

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

xinput VDD 0 INP INN VBPI BUFP_DRIVER BUFN_DRIVER input_buffer

* LOAD
* The drawn core and followers, the core in track and the followers into 100 fF, through the top
* level's BUF, HOLD and OUT wires. BUF is read at the core's end.
xwirebufp BUFP_DRIVER BUFP 0 metal3_wire length=20 width=2
xwirebufn BUFN_DRIVER BUFN 0 metal3_wire length=20 width=2
vphi PHI 0 {vdd}
vphib PHIB 0 0
xsampler 0 PHI PHIB BUFP BUFN HOLDP HOLDN sampler
xwireholdp HOLDP HOLDP_FOLLOWER 0 metal3_wire length=10 width=0.3
xwireholdn HOLDN HOLDN_FOLLOWER 0 metal3_wire length=10 width=0.3
xoutput VDD 0 VDD HOLDP_FOLLOWER HOLDN_FOLLOWER OUTP_FOLLOWER OUTN_FOLLOWER output_buffer
xwireoutp OUTP_FOLLOWER OUTP 0 metal3_wire length=50 width=1
xwireoutn OUTN_FOLLOWER OUTN 0 metal3_wire length=50 width=1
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
