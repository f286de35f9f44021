Input buffer block bench: operating point, gain, headroom, distortion and track bandwidth

.include ../../circuit/track_hold.spice

* SUPPLIES AND REFERENCE
* the input buffer has its own supply source so that its current is measured alone
vsupply VDD 0 {vdd}
vsupplyinput VDDINPUT 0 {vdd}
ibias IBIAS 0 100u

* INPUT SOURCES
* 50 ohm a side, 0.8 Vpp differential open circuit at 968.75 MHz, 0.15 V common mode
vsourcep SOURCEP 0 dc 0.15 ac 0.5 sin(0.15 0.2 968.75meg)
vsourcen SOURCEN 0 dc 0.15 ac -0.5 sin(0.15 -0.2 968.75meg)
rsourcep SOURCEP INP 50
rsourcen SOURCEN INN 50

* BLOCKS UNDER TEST
xbias VDD 0 VDD IBIAS VBPI bias
xinput VDDINPUT 0 INP INN VBPI BUFP_DRIVER BUFN_DRIVER input_buffer

* SAMPLER IN TRACK
* Ideal sources hold PHI and PHIB in place of the clock driver. The top level's BUF wires feed it,
* and BUF is read at the core's end.
xwirebufp BUFP_DRIVER BUFP 0 metal3_wire length=20 width=2
xwirebufn BUFN_DRIVER BUFN 0 metal3_wire length=20 width=2
vphi PHI 0 {vdd}
vphib PHIB 0 0
xsampler 0 PHI PHIB BUFP BUFN HOLDP HOLDN sampler

* OUTPUT BUFFER AND NEXT STAGE
* through the top level's HOLD and OUT wires
xwireholdp HOLDP HOLDP_FOLLOWER 0 metal3_wire length=10 width=0.3
xwireholdn HOLDN HOLDN_FOLLOWER 0 metal3_wire length=10 width=0.3
xoutput VDD 0 VDD HOLDP_FOLLOWER HOLDN_FOLLOWER OUTP_FOLLOWER OUTN_FOLLOWER output_buffer
xwireoutp OUTP_FOLLOWER OUTP 0 metal3_wire length=50 width=1
xwireoutn OUTN_FOLLOWER OUTN 0 metal3_wire length=50 width=1
xloadp OUTP 0 cap_cmim w=8.1u l=8.1u
xloadn OUTN 0 cap_cmim w=8.1u l=8.1u

.control
save v(SOURCEP) v(SOURCEN) v(INP) v(INN) v(BUFP) v(BUFN) v(HOLDP) v(HOLDN)
+ v(VDDINPUT) v(xinput.SOURCEP) v(xinput.SOURCEN) i(vsupplyinput)

* FULL-SCALE TONE
* 3 ns to settle, then eight periods and a little more
tran 1p 11.5n 3n 1p
let supply = -i(vsupplyinput) * 1e3
let common = (v(BUFP) + v(BUFN)) / 2
let holdcommon = (v(HOLDP) + v(HOLDN)) / 2
let tailp = v(VDDINPUT) - v(xinput.SOURCEP)
let tailn = v(VDDINPUT) - v(xinput.SOURCEN)
let tailworst = (tailp + tailn - abs(tailp - tailn)) / 2
meas tran input_supply_ma avg supply
meas tran buf_common_v avg common
meas tran hold_common_v avg holdcommon
meas tran tail_vsd_min_v min tailworst
wrdata tone_buf.dat v(BUFP) - v(BUFN)
wrdata tone_hold.dat v(HOLDP) - v(HOLDN)

* TRACK RESPONSE
* from the open-circuit source to the buffer outputs and to the hold nodes, in GHz
ac dec 100 100meg 60g
let ghz = real(frequency) / 1e9
setscale ghz
let sourcediff = v(SOURCEP) - v(SOURCEN)
let pinsgain = mag((v(BUFP) - v(BUFN)) / (v(INP) - v(INN)))
let bufresponse = db((v(BUFP) - v(BUFN)) / sourcediff)
let holdresponse = db((v(HOLDP) - v(HOLDN)) / sourcediff)
meas ac gain_968mhz find pinsgain at=0.96875
meas ac buf_gain_db find bufresponse at=0.1
meas ac hold_gain_db find holdresponse at=0.1
meas ac hold_max_db max holdresponse
let bufedge = buf_gain_db - 3
let holdedge = hold_gain_db - 3
meas ac source_to_buf_bandwidth_ghz when bufresponse=bufedge fall=last
meas ac buf_to_hold_bandwidth_ghz when holdresponse=holdedge fall=last
let peaking_db = hold_max_db - hold_gain_db
echo "peaking_db = $&peaking_db"
.endc
.end
