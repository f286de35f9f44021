Bias block bench: leg currents and bias voltages, power-down and wake-up

.include ../../circuit/track_hold.spice

* ENABLE HIGH, IDEAL REFERENCE
vsupply VDD 0 {vdd}
ibias IBIAS 0 100u
xbias VDD 0 VDD IBIAS VBPI bias

* LEG REPLICA
* The replica copies the leg's diode with the drain forced to the diode's own voltage, so that its
* current is the leg current without a sense source inside the block.
vreplica REPLICA 0 {vdd}
einput DRAININPUT 0 VBPI 0 1
vsenseinput SENSEINPUT DRAININPUT 0
xreplicainput SENSEINPUT VBPI REPLICA REPLICA sg13_lv_pmos w=16u l=0.2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* POWER-DOWN AND WAKE-UP
* A second bias on its own supply, so that its current is the block's alone. ENABLE is low for the
* first 40 ns and rises at 40 ns; the rest of the run is the wake-up and the settled leg.
vsupplydown VDDDOWN 0 {vdd}
venable ENABLE 0 pulse(0 {vdd} 40n 100p 100p 1 2)
xbiasdown VDDDOWN 0 ENABLE PIN VBPIDOWN bias

* PIN SINK
* IBIAS is drawn as the chip draws it, by an NMOS mirror that keeps running in power-down: an ideal
* 100 uA from its own supply into a diode, and an equal output whose drain is the pin, so that the
* sink leaves saturation when the channel lets go of the pin. The output follows its drain, the pin
* at 0.39 to 0.74 V over the corners against the diode's 0.44 to 0.53 V, by -4 to +7 % even at
* L = 4 um, so the bench prints the current that the sink draws and the leg per 100 uA of it.
vsupplysink VDDSINK 0 {vdd}
isink VDDSINK SINKGATE 100u
xsinkdiode SINKGATE SINKGATE 0 0 sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
vsensepin PIN SINKDRAIN 0
xsinkout SINKDRAIN SINKGATE 0 0 sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* VBPI LOAD
* the real input buffer on its own supply, so that the tails' gates hang on VBPI as in the full
* circuit, with its inputs at the 0.15 V common mode behind 50 ohm
vsupplyinput VDDINPUT 0 {vdd}
vcommon COMMON 0 0.15
rcommonp COMMON INP 50
rcommonn COMMON INN 50
xinput VDDINPUT 0 INP INN VBPIDOWN BUFP BUFN input_buffer

* LEG REPLICA ON THE SINK
vreplicadown REPLICADOWN 0 {vdd}
einputdown DRAINDOWN 0 VBPIDOWN 0 1
vsensedown SENSEDOWN DRAINDOWN 0
xreplicadown SENSEDOWN VBPIDOWN REPLICADOWN REPLICADOWN sg13_lv_pmos w=16u l=0.2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

.control
save v(VDD) v(VBPI) v(xbias.NBIAS) v(xbias.REFERENCE) i(vsupply) i(vsenseinput)
+ v(VDDDOWN) v(VBPIDOWN) v(xbiasdown.NBIAS) v(PIN) v(ENABLE)
+ i(vsupplydown) i(vsensedown) i(vsensepin)

* a transient, because a failed operating point would pass silently
tran 10p 200n
let vbpigate = v(VDD) - v(VBPI)
let inputleg = i(vsenseinput) * 1e6
let supply = -i(vsupply) * 1e6
meas tran vbpi_vsg_v avg vbpigate from=15n to=20n
meas tran nbias_v avg v(xbias.NBIAS) from=15n to=20n
meas tran vbpi_leg_ua avg inputleg from=15n to=20n
meas tran bias_supply_ua avg supply from=15n to=20n
* the enable switch's drop, which takes source-drain from the copy
let switchdrop = (v(VDD) - v(xbias.REFERENCE)) * 1e3
meas tran switch_drop_mv avg switchdrop from=15n to=20n

* POWER-DOWN
* settled from the start, averaged over the last 20 ns before ENABLE rises
let downsupply = -i(vsupplydown) * 1e9
meas tran down_supply_na avg downsupply from=20n to=40n
let downnbias = v(xbiasdown.NBIAS) * 1e3
let downpin = v(PIN) * 1e3
meas tran down_vbpi_v avg v(VBPIDOWN) from=20n to=40n
meas tran down_nbias_mv avg downnbias from=20n to=40n
meas tran down_pin_mv avg downpin from=20n to=40n

* ENABLE HIGH, NMOS SINK
let sinkleg = i(vsensedown) * 1e6
let sinkpin = i(vsensepin) * 1e6
meas tran vbpi_leg_sink_ua avg sinkleg from=180n to=200n
meas tran sink_ua avg sinkpin from=180n to=200n
let vbpi_leg_per_100ua = vbpi_leg_sink_ua * 100 / sink_ua
print vbpi_leg_per_100ua
meas tran vbpi_final_v avg v(VBPIDOWN) from=180n to=200n

* WAKE-UP
* from ENABLE crossing half of VDD, at 40.05 ns, to the last time step at which VBPI is more than
* 1 mV from its final value
let vbpierror = abs(v(VBPIDOWN) - vbpi_final_v) * 1e3
let outside = time * (vbpierror gt 1)
let wake_ns = (vecmax(outside) - 40.05n) * 1e9
print wake_ns
.endc
.end
