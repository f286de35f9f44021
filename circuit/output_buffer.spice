* PMOS source-follower output buffer

.subckt output_buffer VDD VSS ENABLE HOLDP HOLDN OUTP OUTN

* FOLLOWERS
* 100 um at L = 0.13 um runs at 20 uA/um with VSG about 0.63 V at typical, which keeps the positive
* peak of the output near 0.93 V. Wider followers gain little and add about 5 fF to the hold node for
* every 10 um. At 80 um the track bandwidth rises by only 0.05 GHz and the held amplitude falls by 4 %.
* The drain takes the inner diffusions because its junction hangs on the output.
xfollowerp DRAINP HOLDP OUTP OUTP sg13_lv_pmos w=100u l=0.13u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
xfollowern DRAINN HOLDN OUTN OUTN sg13_lv_pmos w=100u l=0.13u ng=10 ad=19p as=22p pd=103.8u ps=124.4u

* POWER-DOWN FOOTERS
* With ENABLE low the footers open, so each output rises to VDD through its load and draws nothing.
* A footer's resistance degenerates the follower's drain and lifts its drain junction off VSS, which
* costs the output pole, so each is held to 10 ohm or less. At the minimum length, 96 um gives
* 8.7 ohm at slow_1p08V_85C, the worst corner, in block_output_buffer. 80 um gave 10.5 ohm there
* in a scratch deck. Twelve fingers of 8 um put the drain on the six inner diffusions (0.38 um
* long, the outer ones 0.34 um, as in the followers), which keeps the follower's drain node small.
xfooterp DRAINP ENABLE VSS VSS sg13_lv_nmos w=96u l=0.13u ng=12 ad=18.24p as=20.64p pd=100.56u ps=117.16u
xfootern DRAINN ENABLE VSS VSS sg13_lv_nmos w=96u l=0.13u ng=12 ad=18.24p as=20.64p pd=100.56u ps=117.16u

* LOAD RESISTORS
* rppd to VDD in place of a PMOS mirror leg. The leg is left with 0.10 V at the positive peak at
* 1.08 V and -40 C, and its 110 fF of drain holds the output pole near 9 GHz. About 170 ohm sets
* 2 mA at typical, and 8 um keeps the poly at 0.25 mA/um.
xloadp VDD OUTP VSS rppd w=8u l=4.9u b=0
xloadn VDD OUTN VSS rppd w=8u l=4.9u b=0

* ESTIMATED WELL AND WIRE LOADS
* The models carry no n-well to substrate junction, and each follower's well sits on its output.
* About 90 um2 with 39 um of edge, 17 fF at 0.86 V from the kit's isolation-box well diode figures.
xwellp OUTP VSS cparasitic c=17f
xwelln OUTN VSS cparasitic c=17f
* 50 um of Metal2 to the next stage
xwireoutp OUTP VSS cparasitic c=5f
xwireoutn OUTN VSS cparasitic c=5f
* hold node, run from the sampler core to the follower gates, estimated
xwireholdp HOLDP VSS cparasitic c=2f
xwireholdn HOLDN VSS cparasitic c=2f
.ends output_buffer
