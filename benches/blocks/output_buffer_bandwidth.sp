output buffer alone: bandwidth from the hold nodes to the outputs

.include ../../circuit/track_hold.spice

* SUPPLY AND ENABLE
vdd VDD 0 {vdd}
venable ENABLE 0 {vdd}

* HOLD NODE DRIVE
* The sampler's output in track: 60 ohm, the input buffer's load and the switch, into the 100 fF
* hold capacitor on each hold node, at the hold common mode.
vsourcep SOURCEP 0 dc 0.23 ac 0.5
vsourcen SOURCEN 0 dc 0.23 ac -0.5
rdrivep SOURCEP HOLDP 60
rdriven SOURCEN HOLDN 60
xholdp HOLDP 0 cap_cmim w=8.1u l=8.1u
xholdn HOLDN 0 cap_cmim w=8.1u l=8.1u

* BUFFER BETWEEN THE TOP LEVEL'S HOLD AND OUT WIRES
xwireholdp HOLDP HOLDP_FOLLOWER 0 metal3_wire length=10 width=0.3
xwireholdn HOLDN HOLDN_FOLLOWER 0 metal3_wire length=10 width=0.3
xoutput VDD 0 ENABLE HOLDP_FOLLOWER HOLDN_FOLLOWER OUTP_FOLLOWER OUTN_FOLLOWER output_buffer
xwireoutp OUTP_FOLLOWER OUTP 0 metal3_wire length=50 width=1
xwireoutn OUTN_FOLLOWER OUTN 0 metal3_wire length=50 width=1

* NEXT STAGE
xnextp OUTP 0 cap_cmim w=8.1u l=8.1u
xnextn OUTN 0 cap_cmim w=8.1u l=8.1u

.control
save v(HOLDP) v(HOLDN) v(OUTP) v(OUTN)
ac dec 50 1e8 2e11
let gain = abs(v(OUTP) - v(OUTN)) / abs(v(HOLDP) - v(HOLDN))
let relative = gain / gain[0]
meas ac bandwidth when relative=0.70711 fall=1
meas ac peak max relative
let bandwidth_ghz = bandwidth / 1e9
let gain_100mhz = gain[0]
let peaking_db = db(peak)
print bandwidth_ghz gain_100mhz peaking_db
.endc

.end
