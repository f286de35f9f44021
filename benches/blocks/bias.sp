Bias block bench: leg currents and bias voltages

.include ../../circuit/track_hold.spice

* SUPPLY AND REFERENCE
vsupply VDD 0 {vdd}
ibias IBIAS 0 100u
xbias VDD 0 VDD IBIAS VBPI bias

* LEG REPLICA
* The replica copies the leg's diode with the drain forced to the diode's own voltage, so that its
* current is the leg current without a sense source inside the block.
vreplica REPLICA 0 {vdd}
einput DRAININPUT 0 VBPI 0 1
vsenseinput SENSEINPUT DRAININPUT 0
xreplicainput SENSEINPUT VBPI REPLICA REPLICA sg13_lv_pmos w=16u l=0.2u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u

.control
save v(VDD) v(VBPI) v(xbias.NBIAS) i(vsupply) i(vsenseinput)

* a transient, because a failed operating point would pass silently
tran 10p 20n
let vbpigate = v(VDD) - v(VBPI)
let inputleg = i(vsenseinput) * 1e6
let supply = -i(vsupply) * 1e6
meas tran vbpi_vsg_v avg vbpigate from=15n to=20n
meas tran nbias_v avg v(xbias.NBIAS) from=15n to=20n
meas tran vbpi_leg_ua avg inputleg from=15n to=20n
meas tran bias_supply_ua avg supply from=15n to=20n
.endc
.end
