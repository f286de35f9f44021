wake-up from power-down, and the nets beyond the rails in both transitions
.include ../circuit/track_hold.spice

* SUPPLY
vsupply vdd 0 {vdd}

* ENABLE
* low through the operating point, rising at 2 ns, and falling again at 114 ns once the wake-up
* record is complete, so both transitions are in one run
venable enable 0 pwl(0 0 2n 0 2.02n {vdd} 114n {vdd} 114.02n 0)

* BIAS SINK
* the powerdown bench's sink, because an ideal source leaves the pin with no DC path in power-down
vbench bench 0 {vdd}
ireference bench sinkgate 100u
xsinkdiode sinkgate sinkgate 0 0 sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xsinkoutput ibias sinkgate 0 0 sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* INPUT
* DC at three quarters of full scale, 0.15 V differential at the terminated pins
vinp sourcep 0 dc 0.3
vinn sourcen 0 dc 0
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* CLOCK
vclock clocksource 0 pulse({vdd} 0 105p 20p 20p 105p 250p)
rclock clocksource clk 50

* LOAD
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

xdut vdd 0 enable inp inn clk ibias outp outn track_hold

.control
* every net is kept for the rail check, which reads the raw file
set filetype=binary
tran 1p 118n 0 2p
write wake.raw
wrdata wake.dat v(enable) v(xdut.phi) v(outp)-v(outn)
.endc
.end
