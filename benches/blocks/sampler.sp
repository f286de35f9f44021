sampler block: pedestal, switch overdrive and PHI window
.include ../../circuit/track_hold.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias ibias 0 100u

* INPUT
* DC full scale for the pedestal, then the full-scale tone for the overdrive
vinp sourcep 0 dc -0.05 sin(-0.05 0 968.75meg)
vinn sourcen 0 dc 0.35 sin(0.35 0 968.75meg)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* CLOCK
* starts high, so no operating point has a floating hold node
vclock clocksource 0 pulse({vdd} 0 105p 20p 20p 105p 250p)
rclock clocksource clk 50

* LOAD
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

xdut vdd 0 vdd inp inn clk ibias outp outn track_hold

* THRESHOLD REPLICA
* the switch's size, for its threshold at the top of the swing (100 nA x W/L)
vreplicadrain replicadrain 0 dc 0.4
vreplicagate replicagate 0 dc 0.6
vreplicasource replicasource 0 dc 0.35
xreplica replicadrain replicagate replicasource 0 sg13_lv_nmos w=40u l=0.13u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

.control
save xdut.phi xdut.bufp xdut.bufn xdut.holdp xdut.holdn vdd vreplicadrain#branch

* PEDESTAL AT NEGATIVE FULL SCALE
* the input holds still, so any step at the hold edge is the pedestal
tran 1p 3n 0 2p
let half = v(vdd)[0] / 2
meas tran edge when v(xdut.phi)=half fall=8
let before = edge - 30p
let settled = edge + 60p
meas tran trackp find v(xdut.holdp) at=$&before
meas tran trackn find v(xdut.holdn) at=$&before
meas tran heldp find v(xdut.holdp) at=$&settled
meas tran heldn find v(xdut.holdn) at=$&settled
let pedestal_cm_mv = 1000 * ((heldp + heldn) - (trackp + trackn)) / 2
let pedestal_diff_mv = 1000 * ((heldp - heldn) - (trackp - trackn))
let hold_low_v = heldp
if heldn < heldp
  let hold_low_v = heldn
end
print pedestal_cm_mv pedestal_diff_mv hold_low_v

* SWITCH OVERDRIVE AT THE TOP OF THE SWING
alter vinp dc = 0.15
alter vinn dc = 0.15
alter @vinp[sin] = [ 0.15 0.2 968.75meg ]
alter @vinn[sin] = [ 0.15 -0.2 968.75meg ]
tran 1p 4n 0 1p
let half = v(vdd)[0] / 2
meas tran topp max v(xdut.bufp) from=2n to=4n
meas tran topn max v(xdut.bufn) from=2n to=4n
meas tran opens when v(xdut.phi)=half rise=10
* PHI overshoots as its predriver turns, so its level is taken mid-track
let flat_from = opens + 40p
let flat_to = opens + 90p
meas tran phi_flat avg v(xdut.phi) from=$&flat_from to=$&flat_to
let top = topp
if topn > topp
  let top = topn
end
let drain = top + 0.05
alter vreplicasource dc = $&top
alter vreplicadrain dc = $&drain
dc vreplicagate 0.3 1.3 2m
meas dc gate_on when i(vreplicadrain)=-30.77u
let swing_top_v = tran2.top
let threshold_v = gate_on - swing_top_v
let switch_overdrive_v = tran2.phi_flat - swing_top_v - threshold_v
print swing_top_v threshold_v switch_overdrive_v
let level = swing_top_v + threshold_v
set conducting = $&level
setplot tran2
meas tran window_rise when v(xdut.phi)=$conducting rise=10
meas tran window_fall when v(xdut.phi)=$conducting fall=11
let phi_window_ps = (window_fall - window_rise) * 1e12
print phi_window_ps
.endc
.end
