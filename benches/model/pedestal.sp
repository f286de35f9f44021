Pedestal for the model: held level against track level, for a staircase of DC inputs
.include ../../circuit/track_hold.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias ibias 0 100u

* INPUT
* Eleven differential levels from -0.25 to 0.25 V at the pins, stepped every three clock periods
* from 590 ps, after two periods at zero. The clock driver's delay moves PHI's falling edge from
* about 225 ps into each period at typical to about 25 ps at the slow corners, so the measured
* sample is chosen from the edges rather than fixed here.
vsourcep sourcep 0 pwl(
+ 0 0.15 590p 0.150 610p -0.100 1340p -0.100 1360p -0.050 2090p -0.050 2110p 0.000 2840p 0.000
+ 2860p 0.050 3590p 0.050 3610p 0.100 4340p 0.100 4360p 0.150 5090p 0.150 5110p 0.200
+ 5840p 0.200 5860p 0.250 6590p 0.250 6610p 0.300 7340p 0.300 7360p 0.350 8090p 0.350
+ 8110p 0.400)
esourcen mirror 0 sourcep 0 -1
vcommon sourcen mirror dc 0.3
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* CLOCK
* as in the sfdr bench, 4 GHz with 20 ps edges through 50 ohm, starting high
vclock clocksource 0 pulse({vdd} 0 105p 20p 20p 105p 250p)
rclock clocksource clk 50

* LOAD
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

xdut vdd 0 vdd inp inn clk ibias outp outn track_hold

.control
save xdut.phi xdut.bufp xdut.bufn xdut.holdp xdut.holdn
tran 0.5p 9n 0 0.5p
wrdata pedestal.dat v(xdut.phi) v(xdut.bufp) v(xdut.bufn) v(xdut.holdp) v(xdut.holdn)
.endc
.end
