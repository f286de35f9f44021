Clock driver block: PHI and PHIB edges, skew, conduction window, power, power-down and wake

.include ../../circuit/track_hold.spice

* SUPPLY, CLOCK AND ENABLE
* ENABLE is high for the first run. The later runs hold it low from the start and raise it at
* enable_at through alterparam.
.param enable_start={vdd} enable_at=10n
vsupply vdd 0 {vdd}
vclock clocksource 0 dc 0 pulse(0 {vdd} 0 20p 20p 105p 250p)
rclock clocksource clk 50
venable enable 0 pwl(0 {enable_start} {enable_at} {enable_start} {enable_at+50p} {vdd})

* DRIVER INTO THE SAMPLER
* 27 ohm bench sources at the hold common mode stand in for the input buffer's outputs
vbufp bufsourcep 0 dc 0.23
vbufn bufsourcen 0 dc 0.23
rbufp bufsourcep bufp 27
rbufn bufsourcen bufn 27
xclock vdd 0 enable clk phidriver phibdriver clock_driver
xsampler 0 phi phib bufp bufn holdp holdn sampler

* ROUTE TO THE CORE
* the wires of circuit/track_hold.spice, so PHI and PHIB are read at the core's end
xwirephi phidriver phi 0 metal3_wire length=30 width=3.2
xwirephib phibdriver phib 0 metal3_wire length=30 width=1

.csparam supply={vdd}

.control
* CLKB and DISABLE are read inside the block, which holds only while the driver is simulated from
* its schematic.
save clk enable phi phib xclock.clkb xclock.disable vsupply#branch vclock#branch
tran 0.5p 3n 0 0.5p
wrdata clock_driver_waves.dat v(clk) v(xclock.clkb) v(phi) v(phib)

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
meas tran clk_fall trig v(clk) val=$&high fall=1 td=$&start targ v(clk) val=$&low fall=1 td=$&start

* INPUT STAGE
let start = clk_fall_at - 30p
meas tran clkb_rise_at when v(xclock.clkb)=$&half rise=1 td=$&start
meas tran clkb_rise trig v(xclock.clkb) val=$&low rise=1 td=$&start targ v(xclock.clkb) val=$&high rise=1 td=$&start
let start = clk_fall_at - 150p
meas tran clk_rise_at when v(clk)=$&half rise=1 td=$&start
let start = clk_rise_at - 30p
meas tran clkb_fall trig v(xclock.clkb) val=$&high fall=1 td=$&start targ v(xclock.clkb) val=$&low fall=1 td=$&start

* PHIB FALL AFTER PHI RISE
meas tran phi_rise_at when v(phi)=$&half rise=1 td=$&phi_fall_at
let start = phi_rise_at - 100p
meas tran phib_fall_at when v(phib)=$&half fall=1 td=$&start

* CONDUCTION WINDOW, POWER AND RAILS
* eight whole periods from 1 ns
let above = v(phi) gt 0.9
meas tran above_time integ above from=1n to=3n
meas tran supply_current avg vsupply#branch from=1n to=3n
* CLK's load is the charge drawn over one high phase, over the supply
meas tran clk_charge integ vclock#branch from=2n to=2.125n
meas tran phi_max max v(phi) from=1n to=3n
meas tran phi_min min v(phi) from=1n to=3n
meas tran phib_max max v(phib) from=1n to=3n
meas tran phib_min min v(phib) from=1n to=3n

let phi_fall_ps = phi_fall * 1e12
let phi_rise_ps = phi_rise * 1e12
let phib_rise_ps = phib_rise * 1e12
let phib_skew_ps = (phib_rise_at - phi_fall_at) * 1e12
let phib_fall_skew_ps = (phib_fall_at - phi_rise_at) * 1e12
let phi_high_ps = above_time / 8 * 1e12
let phi_delay_ps = (phi_fall_at - clk_fall_at) * 1e12
let clk_fall_ps = clk_fall * 1e12
let clk_load_ff = -clk_charge / supply * 1e15
let clkb_rise_ps = clkb_rise * 1e12
let clkb_fall_ps = clkb_fall * 1e12
let clkb_delay_ps = (clkb_rise_at - clk_fall_at) * 1e12
let power_mw = -supply_current * supply * 1e3
let phi_above_vdd_v = phi_max - supply
let phi_below_vss_v = -phi_min
let phib_above_vdd_v = phib_max - supply
let phib_below_vss_v = -phib_min

* FIGURES
echo "phi_fall_ps = $&phi_fall_ps"
echo "phi_rise_ps = $&phi_rise_ps"
echo "phib_rise_ps = $&phib_rise_ps"
echo "phib_skew_ps = $&phib_skew_ps"
echo "phib_fall_skew_ps = $&phib_fall_skew_ps"
echo "phi_high_ps = $&phi_high_ps"
echo "phi_delay_ps = $&phi_delay_ps"
echo "clk_fall_ps = $&clk_fall_ps"
echo "clk_load_ff = $&clk_load_ff"
echo "clkb_rise_ps = $&clkb_rise_ps"
echo "clkb_fall_ps = $&clkb_fall_ps"
echo "clkb_delay_ps = $&clkb_delay_ps"
echo "power_mw = $&power_mw"
echo "phi_above_vdd_v = $&phi_above_vdd_v"
echo "phi_below_vss_v = $&phi_below_vss_v"
echo "phib_above_vdd_v = $&phib_above_vdd_v"
echo "phib_below_vss_v = $&phib_below_vss_v"

* POWER-DOWN, THEN WAKE WHILE CLK IS HIGH
* ENABLE is low from the start and rises at 3.03 ns, 10 ps into a track phase of CLK.
alterparam enable_start = 0
alterparam enable_at = 3.03n
reset
tran 0.5p 4.5n 0 0.5p
let half = supply / 2
wrdata clock_driver_wake_high.dat v(clk) v(xclock.clkb) v(xclock.disable) v(enable) v(phi) v(phib)
meas tran off_supply_current avg vsupply#branch from=1n to=3n
meas tran off_phi_min min v(phi) from=1n to=3n
meas tran off_phib_max max v(phib) from=1n to=3n
meas tran enable_at_high when v(enable)=$&half rise=1
meas tran wake_phi_fall_high when v(phi)=$&half fall=1 td=$&enable_at_high
meas tran wake_clk_fall_high when v(clk)=$&half fall=1 td=$&enable_at_high
meas tran wake_phi_rise_high when v(phi)=$&half rise=1 td=$&wake_phi_fall_high
meas tran wake_phib_rise_high when v(phib)=$&half rise=1 td=$&enable_at_high
let stop = wake_phi_rise_high + 100p
meas tran wake_phi_min_high min v(phi) from=$&wake_phi_fall_high to=$&wake_phi_rise_high
meas tran wake_phi_max_high max v(phi) from=$&wake_phi_rise_high to=$&stop
meas tran wake_phib_max_high max v(phib) from=$&wake_phi_fall_high to=$&wake_phi_rise_high

let off_supply_ua = -off_supply_current * 1e6
let wake_delay_high_ps = (wake_phi_fall_high - wake_clk_fall_high) * 1e12
let wake_low_high_ps = (wake_phi_rise_high - wake_phi_fall_high) * 1e12
let wake_phib_skew_high_ps = (wake_phib_rise_high - wake_phi_fall_high) * 1e12
echo "off_supply_ua = $&off_supply_ua"
echo "off_phi_min_v = $&off_phi_min"
echo "off_phib_max_v = $&off_phib_max"
echo "wake_delay_high_ps = $&wake_delay_high_ps"
echo "wake_low_high_ps = $&wake_low_high_ps"
echo "wake_phib_skew_high_ps = $&wake_phib_skew_high_ps"
echo "wake_phi_min_high_v = $&wake_phi_min_high"
echo "wake_phi_max_high_v = $&wake_phi_max_high"
echo "wake_phib_max_high_v = $&wake_phib_max_high"

* WAKE WHILE CLK IS LOW
* ENABLE rises at 3.16 ns, 15 ps into a hold phase. Where DISABLE falls before CLK rises again
* (fast_1p32V_85C), CLKB rises with it and the first hold phase is cut short.
alterparam enable_at = 3.16n
reset
tran 0.5p 4.5n 0 0.5p
let half = supply / 2
wrdata clock_driver_wake_low.dat v(clk) v(xclock.clkb) v(xclock.disable) v(enable) v(phi) v(phib)
meas tran enable_at_low when v(enable)=$&half rise=1
meas tran wake_phi_fall_low when v(phi)=$&half fall=1 td=$&enable_at_low
meas tran wake_phi_rise_low when v(phi)=$&half rise=1 td=$&wake_phi_fall_low
meas tran wake_phib_rise_low when v(phib)=$&half rise=1 td=$&enable_at_low
let stop = wake_phi_rise_low + 100p
meas tran wake_phi_min_low min v(phi) from=$&wake_phi_fall_low to=$&wake_phi_rise_low
meas tran wake_phi_max_low max v(phi) from=$&wake_phi_rise_low to=$&stop
meas tran wake_phib_max_low max v(phib) from=$&wake_phi_fall_low to=$&wake_phi_rise_low

let wake_enable_delay_ps = (wake_phi_fall_low - enable_at_low) * 1e12
let wake_low_low_ps = (wake_phi_rise_low - wake_phi_fall_low) * 1e12
let wake_phib_skew_low_ps = (wake_phib_rise_low - wake_phi_fall_low) * 1e12
echo "wake_enable_delay_ps = $&wake_enable_delay_ps"
echo "wake_low_low_ps = $&wake_low_low_ps"
echo "wake_phib_skew_low_ps = $&wake_phib_skew_low_ps"
echo "wake_phi_min_low_v = $&wake_phi_min_low"
echo "wake_phi_max_low_v = $&wake_phi_max_low"
echo "wake_phib_max_low_v = $&wake_phib_max_low"
.endc
.end
