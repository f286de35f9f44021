sampler feedthrough in hold at 2 GHz, with and without the dummies' cancellation
.include ../../circuit/track_hold.spice

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK STAND-IN
* an ideal PHI at 0 and PHIB at vdd stand in for the clock driver, so the gate path is an AC ground
* and one driven side alone shows the uncancelled switch
vphi phi 0 dc 0
vphib phib 0 dc {vdd}

* BUFFER STAND-IN
* 27 ohm bench sources at the hold common mode stand in for the input buffer's loads
vbufp bufsourcep 0 dc 0.23 ac 0.5
vbufn bufsourcen 0 dc 0.23 ac 0.5 180
rbufp bufsourcep bufp 27
rbufn bufsourcen bufn 27
vsingle singlesource 0 dc 0.23 ac 1
vquiet quietsource 0 dc 0.23
rsinglep singlesource singlep 27
rsinglen quietsource singlen 27

* SAMPLERS
* differential drive, and one side alone
xpair 0 phi phib bufp bufn holdp holdn sampler
xpairout vdd 0 vdd holdp holdn pairoutp pairoutn output_buffer
xpairloadp pairoutp 0 cap_cmim w=8.1u l=8.1u
xpairloadn pairoutn 0 cap_cmim w=8.1u l=8.1u
xsingle 0 phi phib singlep singlen singleholdp singleholdn sampler
xsingleout vdd 0 vdd singleholdp singleholdn singleoutp singleoutn output_buffer
xsingleloadp singleoutp 0 cap_cmim w=8.1u l=8.1u
xsingleloadn singleoutn 0 cap_cmim w=8.1u l=8.1u

.control
save holdp holdn bufp bufn singleholdp singlep
ac lin 1 2g 2g
let feedthrough_db = db((v(holdp) - v(holdn)) / (v(bufp) - v(bufn)))
let feedthrough_without_dummies_db = db(v(singleholdp) / v(singlep))
let cancellation_db = feedthrough_without_dummies_db - feedthrough_db
print feedthrough_db feedthrough_without_dummies_db cancellation_db
.endc
.end
