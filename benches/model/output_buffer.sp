Output buffer for the model: DC transfer and AC response of one follower, loaded by the next stage
.include ../../circuit/track_hold.spice

* SUPPLY
vsupply VDD 0 {vdd}

* HOLD NODES
* swept together, since each follower has its own load resistor
.param hold_common = 0.25
vholdp HOLDP 0 dc {hold_common} ac 1
vholdn HOLDN 0 dc {hold_common}

* BLOCK AND LOAD
xoutput VDD 0 VDD HOLDP HOLDN OUTP OUTN output_buffer
xloadp OUTP 0 cap_cmim w=8.1u l=8.1u
xloadn OUTN 0 cap_cmim w=8.1u l=8.1u

.control
save v(OUTP)

* DC TRANSFER
dc vholdp 0 0.6 0.005
wrdata output_dc.dat v(OUTP)

* AC RESPONSE
* at the hold common mode
ac dec 40 100meg 40g
wrdata output_ac.dat v(OUTP)
.endc
.end
