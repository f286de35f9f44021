sampler core alone: hold isolation at 2 GHz and hold-node couplings
.include ../circuit/track_hold.spice

* SUPPLY
vsupply vdd 0 {vdd}

* BUFFER OUTPUTS
* 28 ohm sources at the hold common mode stand in for the input buffer's loads, full scale at 2 GHz
vbufp bufsourcep 0 dc 0.245 sin(0.245 0.1 2g)
vbufn bufsourcen 0 dc 0.245 sin(0.245 -0.1 2g)
rbufp bufsourcep bufp 28
rbufn bufsourcen bufn 28

* CLOCK
* PHI and PHIB through 15 ohm, about the clock driver's last stage. High throughout for the track
* run; for the hold run PHI falls once at 0.5 ns and PHIB rises 5 ps later.
vphi phisource 0 pwl(0 {vdd} 480p {vdd} 500p {vdd})
vphib phibsource 0 pwl(0 0 485p 0 505p 0)
rphi phisource phi 15
rphib phibsource phib 15

* CORE AND FOLLOWERS
xcore 0 phi phib bufp bufn holdp holdn sampler
xfollowers vdd 0 vdd holdp holdn outp outn output_buffer
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

* COUPLING PROBE
* a second core in hold with every port held, so the current into a hold node is its coupling
xprobe 0 0 probephib probebufp probebufn probeholdp probeholdn sampler
vprobephib probephib 0 {vdd}
vprobebufp probebufp 0 dc 0.245 ac 1
vprobebufn probebufn 0 dc 0.245 ac 0
vprobeholdp probeholdp 0 dc 0.245
vprobeholdn probeholdn 0 dc 0.245

.control
save phi holdp holdn vdd vprobeholdp#branch vprobeholdn#branch

* COUPLINGS IN FF
* each hold node to BUFP, then to BUFN, and the residual that the dummies leave
ac lin 1 2g 2g
let holdp_bufp_ff = imag(i(vprobeholdp)) / (2 * pi * 2e9) * 1e15
let holdn_bufp_ff = imag(i(vprobeholdn)) / (2 * pi * 2e9) * 1e15
alter @vprobebufp[acmag] = 0
alter @vprobebufn[acmag] = 1
ac lin 1 2g 2g
let holdp_bufn_ff = imag(i(vprobeholdp)) / (2 * pi * 2e9) * 1e15
let holdn_bufn_ff = imag(i(vprobeholdn)) / (2 * pi * 2e9) * 1e15
let holdp_bufp_ff = ac1.holdp_bufp_ff
let holdn_bufp_ff = ac1.holdn_bufp_ff
let holdp_residual_ff = holdp_bufp_ff - holdp_bufn_ff
let holdn_residual_ff = holdn_bufn_ff - holdn_bufp_ff
print holdp_bufp_ff holdp_bufn_ff holdp_residual_ff holdn_bufn_ff holdn_bufp_ff holdn_residual_ff

* ISOLATION
tran 1p 10.5n 0 1p
wrdata isolation_track.dat v(phi) v(holdp) - v(holdn)
let high = v(vdd)[0]
alter @vphi[pwl] = [ 0 $&high 480p $&high 500p 0 ]
alter @vphib[pwl] = [ 0 0 485p 0 505p $&high ]
tran 1p 10.5n 0 1p
wrdata isolation_hold.dat v(phi) v(holdp) - v(holdn)
.endc
.end
