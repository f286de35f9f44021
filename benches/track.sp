track-mode bandwidth, clock static high
.include ../circuit/track_hold.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias ibias 0 100u

* INPUT
* unit differential source behind 50 ohm a side
vinp sourcep 0 dc 0.15 ac 0.5
vinn sourcen 0 dc 0.15 ac 0.5 180
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* CLOCK
* held high through the source resistance, so the switches track
vclock clocksource 0 {vdd}
rclock clocksource clk 50

* LOAD
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

xdut vdd 0 vdd inp inn clk ibias outp outn track_hold

.control
save outp outn inp inn
ac dec 50 100meg 50g
let source = v(outp) - v(outn)
let pins = (v(outp) - v(outn)) / (v(inp) - v(inn))
let response = db(source)
let pins_db = db(pins)
meas ac reference find response at=100meg
meas ac pins_reference find pins_db at=100meg
meas ac top max response
let limit = reference - 3
meas ac corner when response=limit fall=1
let bandwidth_ghz = corner / 1e9
let gain_db = pins_reference
let peaking_db = top - reference
print bandwidth_ghz gain_db peaking_db
wrdata track_response.dat response
.endc
.end
