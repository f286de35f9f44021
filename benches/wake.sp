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

* SAVED NETS
* the rail check's nets of measure/wake.py alone, because every node of the models made a raw file of
* about 140 MB a corner
.save v(enable) v(inp) v(inn) v(clk) v(ibias) v(outp) v(outn) v(xdut.vbpi) v(xdut.bufp_driver)
+ v(xdut.bufn_driver) v(xdut.bufp) v(xdut.bufn) v(xdut.phi_driver) v(xdut.phib_driver) v(xdut.phi)
+ v(xdut.phib) v(xdut.holdp) v(xdut.holdn) v(xdut.holdp_follower) v(xdut.holdn_follower)
+ v(xdut.outp_follower) v(xdut.outn_follower) v(xdut.xbias.enableb) v(xdut.xbias.reference)
+ v(xdut.xbias.nbias) v(xdut.xinput.centre) v(xdut.xinput.sourcep) v(xdut.xinput.sourcen)
+ v(xdut.xclock.disable) v(xdut.xclock.clkb) v(xdut.xclock.stack) v(xdut.xclock.phione)
+ v(xdut.xclock.phitwo) v(xdut.xclock.phibpass) v(xdut.xclock.phibone) v(xdut.xoutput.drainp)
+ v(xdut.xoutput.drainn)

.control
set filetype=binary
tran 1p 118n 0 2p
write wake.raw
wrdata wake.dat v(enable) v(xdut.phi) v(outp)-v(outn)
.endc
.end
