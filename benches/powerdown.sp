supply current in power-down, with the clock, the input and the bias sink still running
.include ../circuit/track_hold.spice

* SUPPLY
vsupply vdd 0 {vdd}
venable enable 0 0

* BIAS SINK
* The chip's bias generator keeps its 100 uA sink on the pin for the other channels. Its mirror
* output is a real NMOS, so it leaves saturation once the channel lets go of the pin, where an
* ideal source would leave the pin with no DC path.
vbench bench 0 {vdd}
ireference bench sinkgate 100u
xsinkdiode sinkgate sinkgate 0 0 sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xsinkoutput ibias sinkgate 0 0 sg13_lv_nmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* INPUT
* full scale at 31/128 of the clock, 0.8 Vpp differential open circuit behind 50 ohm
vinp sourcep 0 dc 0.15 sin(0.15 0.2 968.75meg)
vinn sourcen 0 dc 0.15 sin(0.15 -0.2 968.75meg)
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
save vsupply#branch xdut.holdp xdut.holdn outp outn ibias
tran 1p 5.1n 0 5p

* SUPPLY CURRENT
* In uA, averaged from 3 ns over two input periods (2.065 ns), a whole number of clock edges too,
* so that the displacement current of the moving input and clock through the junctions to VDD
* averages out. Over 2 ns exactly it leaves up to -0.7 uA at slow_1p08V_m40C.
let supply = -i(vsupply) * 1e6
meas tran powerdown_current_ua avg supply from=3n to=5.064516n

* LEVELS
* the hold nodes sit on the buffer outputs at VSS, and the outputs at VDD
meas tran holdp_max max v(xdut.holdp) from=3n to=5.064516n
meas tran holdn_max max v(xdut.holdn) from=3n to=5.064516n
meas tran outp_min min v(outp) from=3n to=5.064516n
meas tran outn_min min v(outn) from=3n to=5.064516n
meas tran ibias_pin_v avg v(ibias) from=3n to=5.064516n
let hold_max_v = (holdp_max + holdn_max + abs(holdp_max - holdn_max)) / 2
let output_min_v = (outp_min + outn_min - abs(outp_min - outn_min)) / 2
print hold_max_v output_min_v
.endc
.end
