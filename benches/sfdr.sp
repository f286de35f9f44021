SFDR of 128 held samples at 31/128 of 4 GS/s, and power
.include ../circuit/track_hold.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias ibias 0 100u

* INPUT
* 0.8 Vpp differential open circuit behind 50 ohm, 0.4 Vpp at the terminated pins, at 31/128 of
* the clock. The model bench also runs this deck at 63/128 through the tone parameter.
.param tone = 968.75meg
vinp sourcep 0 dc 0.15 sin(0.15 0.2 {tone})
vinn sourcen 0 dc 0.15 sin(0.15 -0.2 {tone})
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* CLOCK
* 4 GHz, 20 ps edges, high for track. It starts high, so the operating point has no floating
* hold node.
vclock clocksource 0 pulse({vdd} 0 105p 20p 20p 105p 250p)
rclock clocksource clk 50

* LOAD
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

xdut vdd 0 vdd inp inn clk ibias outp outn track_hold

.control
save xdut.phi outp outn vsupply#branch
tran 0.5p 35.6n 0 1p
wrdata sfdr.dat v(xdut.phi) v(outp)-v(outn) i(vsupply)
.endc
.end
