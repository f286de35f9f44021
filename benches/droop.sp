differential droop in hold, negative then positive full-scale input
.include ../circuit/track_hold.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias ibias 0 100u

* INPUT
* negative full scale, -0.2 V differential at the terminated pins
vinp sourcep 0 dc -0.05
vinn sourcen 0 dc 0.35
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* CLOCK
* eight periods from track to settle, then stopped low for the hold
vclock clocksource 0 pwl(0 {vdd} 105p {vdd} 125p 0 230p 0 250p {vdd} 355p {vdd} 375p 0 480p 0
+ 500p {vdd} 605p {vdd} 625p 0 730p 0 750p {vdd} 855p {vdd} 875p 0 980p 0 1000p {vdd} 1105p {vdd}
+ 1125p 0 1230p 0 1250p {vdd} 1355p {vdd} 1375p 0 1480p 0 1500p {vdd} 1605p {vdd} 1625p 0 1730p 0
+ 1750p {vdd} 1855p {vdd} 1875p 0)
rclock clocksource clk 50

* LOAD
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

xdut vdd 0 vdd inp inn clk ibias outp outn track_hold

.control
save xdut.phi outp outn
tran 1p 12n 0 5p
wrdata droop_negative.dat v(xdut.phi) v(outp)-v(outn)
alter vinp dc = 0.35
alter vinn dc = -0.05
tran 1p 12n 0 5p
wrdata droop_positive.dat v(xdut.phi) v(outp)-v(outn)
.endc
.end
