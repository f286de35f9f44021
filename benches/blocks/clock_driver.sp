Clock driver block: PHI and PHIB edges, skew, conduction window and power

.include ../../circuit/track_hold.spice

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclock clocksource 0 dc 0 pulse(0 {vdd} 0 20p 20p 105p 250p)
rclock clocksource clk 50

* DRIVER INTO THE SAMPLER
* 27 ohm bench sources at the hold common mode stand in for the input buffer's outputs
vbufp bufsourcep 0 dc 0.23
vbufn bufsourcen 0 dc 0.23
rbufp bufsourcep bufp 27
rbufn bufsourcen bufn 27
xclock vdd 0 vdd clk phi phib clock_driver
xsampler 0 phi phib bufp bufn holdp holdn sampler

.csparam supply={vdd}

.control
save clk phi phib vsupply#branch
tran 0.5p 3n 0 0.5p
wrdata clock_driver_waves.dat v(clk) v(phi) v(phib)

* EDGES
* The sixth fall of PHI is past the start-up periods at every corner. Each PHIB and CLK search
* starts from it, because the chain's delay exceeds half a period at the slow corners.
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
meas tran phi_fall_at when v(phi)=$&half fall=6
meas tran phi_fall trig v(phi) val=$&high fall=6 targ v(phi) val=$&low fall=6
meas tran phi_rise trig v(phi) val=$&low rise=6 targ v(phi) val=$&high rise=6
let start = phi_fall_at - 100p
meas tran phib_rise_at when v(phib)=$&half rise=1 td=$&start
meas tran phib_rise trig v(phib) val=$&low rise=1 td=$&start targ v(phib) val=$&high rise=1 td=$&start
let start = phi_fall_at - 250p
meas tran clk_fall_at when v(clk)=$&half fall=1 td=$&start

* CONDUCTION WINDOW AND POWER
* eight whole periods from 1 ns
let above = v(phi) gt 0.9
meas tran above_time integ above from=1n to=3n
meas tran supply_current avg vsupply#branch from=1n to=3n

* FIGURES
let phi_fall_ps = phi_fall * 1e12
let phi_rise_ps = phi_rise * 1e12
let phib_rise_ps = phib_rise * 1e12
let phib_skew_ps = (phib_rise_at - phi_fall_at) * 1e12
let phi_high_ps = above_time / 8 * 1e12
let phi_delay_ps = (phi_fall_at - clk_fall_at) * 1e12
let power_mw = -supply_current * supply * 1e3
echo "phi_fall_ps = $&phi_fall_ps"
echo "phi_rise_ps = $&phi_rise_ps"
echo "phib_rise_ps = $&phib_rise_ps"
echo "phib_skew_ps = $&phib_skew_ps"
echo "phi_high_ps = $&phi_high_ps"
echo "phi_delay_ps = $&phi_delay_ps"
echo "power_mw = $&power_mw"
.endc
.end
