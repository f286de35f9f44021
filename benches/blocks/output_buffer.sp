output buffer block testbench

.include ../../circuit/track_hold.spice

.param tone = {31/128*4e9}

* SUPPLY AND ENABLE
* ENABLE holds VDD until the power-down run gives it a falling edge
vdd VDD 0 {vdd}
venable ENABLE 0 dc {vdd} pulse({vdd} {vdd} 0 20p 20p 1 2)

* HOLD NODE DRIVE
* 60 ohm stands in for the input buffer's load plus the switch in track. The real sampler, held in
* hold with PHI low and PHIB high, gives the hold node its own capacitance; its BUF ports sit on the
* bench sources so that the feedthrough couplings see the signal they would in track.
vtonep TONEP 0 dc 0.23 ac 0.5 sin(0.23 0.1 {tone})
vtonen TONEN 0 dc 0.23 ac -0.5 sin(0.23 -0.1 {tone})
vstepp SOURCEP TONEP pulse(0 0 100p 10p 10p 10n 20n)
vstepn SOURCEN TONEN pulse(0 0 100p 10p 10p 10n 20n)
rdrivep SOURCEP HOLDP 60
rdriven SOURCEN HOLDN 60
vphi PHI 0 0
vphib PHIB 0 {vdd}
xsampler 0 PHI PHIB SOURCEP SOURCEN HOLDP HOLDN sampler

* GATE CURRENT PROBES
* at the buffer's own inputs, past the top level's HOLD wires, with its OUT wires on the outputs
xwireholdp HOLDP HOLDP_FOLLOWER 0 metal3_wire length=10 width=0.3
xwireholdn HOLDN HOLDN_FOLLOWER 0 metal3_wire length=10 width=0.3
vsensep HOLDP_FOLLOWER GATEP 0
vsensen HOLDN_FOLLOWER GATEN 0
xoutput VDD 0 ENABLE GATEP GATEN OUTP_FOLLOWER OUTN_FOLLOWER output_buffer
xwireoutp OUTP_FOLLOWER OUTP 0 metal3_wire length=50 width=1
xwireoutn OUTN_FOLLOWER OUTN 0 metal3_wire length=50 width=1

* NEXT STAGE
xnextp OUTP 0 cap_cmim w=8.1u l=8.1u
xnextn OUTN 0 cap_cmim w=8.1u l=8.1u

.control
save v(HOLDP) v(HOLDN) v(GATEP) v(OUTP) v(OUTN) v(VDD) i(vdd) i(vsensep) v(xoutput.drainp) v(xoutput.drainn)

* SMALL SIGNAL
ac dec 50 1e8 2e11
let gain_ac = abs(v(OUTP) - v(OUTN)) / abs(v(HOLDP) - v(HOLDN))
let relative = gain_ac / gain_ac[0]
let input_cap = imag(i(vsensep) / v(GATEP)) / (2 * pi * frequency)
meas ac gain find gain_ac at=968.75e6
meas ac bandwidth when relative=0.70711 fall=1
meas ac peak max relative
meas ac hold_cap find input_cap at=968.75e6
let gain_968mhz = gain
let bandwidth_ghz = bandwidth / 1e9
let peaking_db = db(peak)
let hold_input_ff = hold_cap * 1e15
print gain_968mhz bandwidth_ghz peaking_db hold_input_ff

* TONE
* the last 8 whole periods, from 2.242 ns, are analysed
tran 1p 10.5n 2n 1p
meas tran supply avg i(vdd) from=2.242n to=10.5n
meas tran rail avg v(VDD) from=2.242n to=10.5n
meas tran output_mean avg v(OUTP) from=2.242n to=10.5n
meas tran outputn_mean avg v(OUTN) from=2.242n to=10.5n
meas tran outp_max max v(OUTP) from=2.242n to=10.5n
meas tran outn_max max v(OUTN) from=2.242n to=10.5n
let supply_current_ma = -supply * 1e3
let output_cm_v = (output_mean + outputn_mean) / 2
* A resistor load has no saturation. Its headroom is the smallest drop across it, at the positive
* peak, and the current it then still gives, scaled from the mean by that drop.
let load_drop_min_v = rail - ((outp_max + outn_max) / 2 + abs(outp_max - outn_max) / 2)
let load_current_min_ma = supply_current_ma / 2 * load_drop_min_v / (rail - output_cm_v)
print supply_current_ma output_cm_v load_drop_min_v load_current_min_ma

* FOOTER RESISTANCE
* each side's mean drain voltage over its mean current, half of the supply's
meas tran footerp_mean avg v(xoutput.drainp) from=2.242n to=10.5n
meas tran footern_mean avg v(xoutput.drainn) from=2.242n to=10.5n
let footer_ohm = max(footerp_mean, footern_mean) / (-supply / 2)
print footer_ohm
wrdata tone_out.dat v(OUTP) - v(OUTN)
wrdata tone_hold.dat v(HOLDP) - v(HOLDN)

* STEP
* The hold nodes step by 0.1 V each, differentially, straight from the sources with 10 ps edges, as a
* pedestal would arrive at the hold edge.
alter rdrivep = 1m
alter rdriven = 1m
alter @vtonep[sin] = [ 0.23 0 968.75e6 ]
alter @vtonen[sin] = [ 0.23 0 968.75e6 ]
alter @vstepp[pulse] = [ -0.05 0.05 100p 10p 10p 10n 20n ]
alter @vstepn[pulse] = [ 0.05 -0.05 100p 10p 10p 10n 20n ]
tran 0.2p 1n 0 0.5p
let output_step = v(OUTP) - v(OUTN)
let hold_step = v(HOLDP) - v(HOLDN)
meas tran before avg output_step from=50p to=100p
meas tran after avg output_step from=900p to=1n
meas tran hold_mid when hold_step=0 rise=1
let error = abs(output_step - after) / abs(after - before)
meas tran last_out when error=0.01 cross=last
let settle_ps = (last_out - hold_mid) * 1e12
print settle_ps
wrdata step_out.dat output_step

* POWER-DOWN
* ENABLE falls at 200 ps. The hold nodes sit at 0 V and PHI is high, as when the switches stay on
* and the input buffer's outputs have fallen to VSS.
alter @vtonep[sin] = [ 0 0 968.75e6 ]
alter @vtonen[sin] = [ 0 0 968.75e6 ]
alter @vstepp[pulse] = [ 0 0 100p 10p 10p 10n 20n ]
alter @vstepn[pulse] = [ 0 0 100p 10p 10p 10n 20n ]
let enable_high = v(VDD)[0]
alter @venable[pulse] = [ $&enable_high 0 200p 20p 20p 10n 20n ]
alter vphi dc = $&enable_high
alter vphib dc = 0
tran 1p 5n 0 5p
meas tran off_supply avg i(vdd) from=4n to=5n
meas tran outp_off_v avg v(OUTP) from=4n to=5n
meas tran outn_off_v avg v(OUTN) from=4n to=5n
meas tran off_rail avg v(VDD) from=4n to=5n
let off_supply_ua = -off_supply * 1e6
let off_output_drop_mv = (off_rail - min(outp_off_v, outn_off_v)) * 1e3
print off_supply_ua outp_off_v outn_off_v off_output_drop_mv
wrdata off_out.dat v(OUTP) v(OUTN) v(xoutput.drainp) i(vdd)
.endc

.end
