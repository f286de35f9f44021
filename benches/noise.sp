Noise estimate in track, clock static high, and a check that rppd makes thermal noise
.include ../circuit/track_hold.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias ibias 0 100u

* INPUT
* .noise refers to one source, so a single drive sets both sides through noiseless controlled
* sources. The 50 ohm source resistors stand for the driver, whose noise is not the front end's,
* so they are made noiseless. The on-chip termination keeps its noise.
vcommon common 0 0.15
vdrive drive 0 dc 0 ac 1
edrivep sourcep common drive 0 0.5
edriven sourcen common drive 0 -0.5
rsourcep sourcep inp 50 noisy=0
rsourcen sourcen inn 50 noisy=0

* CLOCK
* held high through the source resistance, so the switches track
vclock clocksource 0 {vdd}
rclock clocksource clk 50

* LOAD
xloadp outp 0 cap_cmim w=8.1u l=8.1u
xloadn outn 0 cap_cmim w=8.1u l=8.1u

xdut vdd 0 vdd inp inn clk ibias outp outn track_hold

* HOLD NODE PROBES
* Silent until the hold-mode AC. A hold node floats in hold, so the resistors then tie each one to
* its track-mode level. They are real, so the capacitance is read from the imaginary part alone.
iholdp 0 xdut.holdp dc 0 ac 0
iholdn 0 xdut.holdn dc 0 ac 0
vlevelp levelp 0 0
vleveln leveln 0 0
rlevelp levelp xdut.holdp 1e15 noisy=0
rleveln leveln xdut.holdn 1e15 noisy=0

* RPPD CHECK
* one input buffer load alone, fed by a current source that also serves as the noise input
icheck 0 check dc 100u ac 1
xcheck check 0 0 rppd w=21u l=1.9u

.control
* .noise aborts with "no data saved" unless its spectrum and total are on the save list. It leaves
* the total's plot current, so each spectrum is written from the plot before it.
save inp inn outp outn xdut.holdp xdut.holdn check onoise_spectrum onoise_total

* OUTPUT NOISE IN TRACK
* By 1 THz the density has fallen more than 30 dB below its level at 100 MHz. Above that it falls
* only slowly, held up by series resistances in the device models (the cmim's 55 mohm among them),
* and each further decade would add about 5 % to the integral.
noise v(outp,outn) vdrive dec 20 1meg 1t
setplot previous
wrdata noise_density.dat onoise_spectrum

* GAINS FROM THE PINS
ac dec 10 10meg 1g
let pins = v(inp) - v(inn)
let outputgain = mag((v(outp) - v(outn)) / pins)
let holdgain = mag((v(xdut.holdp) - v(xdut.holdn)) / pins)
wrdata noise_gain.dat outputgain holdgain

* HOLD NODE CAPACITANCE
* Each hold node's capacitance in hold, all in, from a differential AC current with PHI low. Each
* node keeps its track-mode level through 1 kohm.
op
let trackp = v(xdut.holdp)
let trackn = v(xdut.holdn)
alter vlevelp dc = $&trackp
alter vleveln dc = $&trackn
alter rlevelp = 1k
alter rleveln = 1k
alter vclock dc = 0
alter @vdrive[acmag] = 0
alter @iholdp[acmag] = 1
alter @iholdn[acmag] = 1
alter @iholdn[acphase] = 180
ac dec 10 10meg 10g
let capacitancep = imag(1 / v(xdut.holdp)) / (2 * pi * real(frequency))
let capacitancen = imag(-1 / v(xdut.holdn)) / (2 * pi * real(frequency))
wrdata hold_capacitance.dat capacitancep capacitancen

* RPPD RESISTANCE AND NOISE
dc icheck 50u 150u 50u
wrdata rppd_dc.dat v(check)
noise v(check) icheck dec 10 1meg 100meg
setplot previous
wrdata rppd_density.dat onoise_spectrum
.endc
.end
