* PMOS source-follower output buffer

.subckt output_buffer VDD VSS ENABLE HOLDP HOLDN OUTP OUTN

* FOLLOWERS
* 100 um at L = 0.13 um runs at 20 uA/um with VSG about 0.63 V at typical, which keeps the positive
* peak of the output near 0.93 V. Wider followers gain little and add about 5 fF to the hold node for
* every 10 um. At 80 um the track bandwidth rises by only 0.05 GHz and the held amplitude falls by 4 %.
* The drain (VSS) takes the inner diffusions because its junction hangs on the output.
xfollowerp VSS HOLDP OUTP OUTP sg13_lv_pmos w=100u l=0.13u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
xfollowern VSS HOLDN OUTN OUTN sg13_lv_pmos w=100u l=0.13u ng=10 ad=19p as=22p pd=103.8u ps=124.4u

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
