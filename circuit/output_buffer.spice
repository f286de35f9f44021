* PMOS source-follower output buffer

.subckt output_buffer VDD VSS ENABLE HOLDP HOLDN OUTP OUTN

* FOLLOWERS
* 96 um at L = 0.13 um in twelve 8 um fingers, the footers' fingers, so that each follower's drain
* stripes run straight on into its footer's in the layout. Wider followers gain little and add about
* 5 fF to the hold node for every 10 um. The drain takes the inner diffusions because its junction
* hangs on the output.
xfollowerp DRAINP HOLDP OUTP OUTP sg13_lv_pmos w=96u l=0.13u ng=12 ad=18.24p as=20.64p pd=100.56u ps=117.16u
xfollowern DRAINN HOLDN OUTN OUTN sg13_lv_pmos w=96u l=0.13u ng=12 ad=18.24p as=20.64p pd=100.56u ps=117.16u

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
* 1.08 V and -40 C, and its 110 fF of drain holds the output pole near 9 GHz. About 139 ohm sets
* 2.26 mA at typical, and 8 um keeps the poly at 0.45 mA/um at fast_1p32V_85C. With the drawn well
* and the follower's stripe coupling, 4.4 um loads left the block at 14.99 GHz at slow_1p08V_85C
* against its 15 GHz row, so the loads are 4.0 um (doc/notes/output_buffer-drawn-bandwidth.md).
xloadp VDD OUTP VSS rppd w=8u l=4.0u b=0
xloadn VDD OUTN VSS rppd w=8u l=4.0u b=0

* WELLS
* Each follower's well sits on its output, and neither the models nor the extraction carry its
* junction to the substrate. A drawn block's schematic can hold no wire load, so the junction is
* computed from the drawn well in layout/output_buffer.py (66.6 um2 and 32.7 um of edge, 19.0 fF at
* 0.886 V with the kit's isolation-box well diode) and added to the merged netlist on each output.
.ends output_buffer
