hold-mode isolation at 2 GHz, clock static high then stopped low
.include ../circuit/track_hold.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias ibias 0 100u

* INPUT
* full scale, 0.8 Vpp differential open circuit behind 50 ohm. The row runs at 2 GHz, and a
* sweep sets isolation_hz, which the isolation job reads back from SIGNOFF_ISOLATION_HZ.
.param isolation_hz=2g
vinp sourcep 0 dc 0.15 sin(0.15 0.2 {isolation_hz})
vinn sourcen 0 dc 0.15 sin(0.15 -0.2 {isolation_hz})
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* CLOCK
* high throughout for the track run. For the hold run it falls once at 0.5 ns and stays low, so
* the hold nodes keep a sampled value rather than one that leakage alone would set.
vclock clocksource 0 pwl(0 {vdd} 480p {vdd} 500p {vdd})
rclock clocksource clk 50

* LOAD
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

xdut vdd 0 vdd inp inn clk ibias outp outn track_hold

.control
save xdut.phi outp outn vdd
tran 1p 10.5n 0 1p
wrdata isolation_track.dat v(xdut.phi) v(outp) - v(outn)
let high = v(vdd)[0]
alter @vclock[pwl] = [ 0 $&high 480p $&high 500p 0 ]
tran 1p 10.5n 0 1p
wrdata isolation_hold.dat v(xdut.phi) v(outp) - v(outn)
.endc
.end
