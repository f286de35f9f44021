* dobber-track track-and-hold front end, one channel

.include bias.spice
.include input_buffer.spice
.include clock_driver.spice
.include sampler.spice
.include output_buffer.spice

.subckt track_hold VDD VSS ENABLE INP INN CLK IBIAS OUTP OUTN
xbias VDD VSS ENABLE IBIAS VBPI bias
xinput VDD VSS INP INN VBPI BUFP_DRIVER BUFN_DRIVER input_buffer
xclock VDD VSS ENABLE CLK PHI_DRIVER PHIB_DRIVER clock_driver
xsampler VSS PHI PHIB BUFP BUFN HOLDP HOLDN sampler
xoutput VDD VSS ENABLE HOLDP_FOLLOWER HOLDN_FOLLOWER OUTP_FOLLOWER OUTN_FOLLOWER output_buffer

* WIRES BETWEEN BLOCKS
* Metal3 at the floorplan's lengths, each as half its capacitance at either end of its
* resistance. R is the kit's 88 mohm a square at target, and C is Magic's Metal3 figures for this
* kit, 12.0 aF/um2 to the substrate and 31.4 aF/um along each edge. The net names of the blocks
* that probes read (BUF, PHI and HOLD) stay at the sampler core's pins, and OUT at the next stage.
* Widths against the mean current magnitude at fast_1p32V_85C (sfdr deck at 63/128 on the
* schematic) and the 2 mA/um limit:
*   BUF, 20 um  0.34 mA, 0.2 um would do; 2 um keeps it under 1 ohm beside the switch's 40
*   PHI, 30 um  1.22 mA, 0.6 um would do; 3.2 um for the 1 ohm route budget at the maximum figures
*   PHIB, 30 um 0.65 mA, 0.33 um would do; 1 um
*   HOLD, 10 um under 0.25 mA into the follower gates; 0.3 um, since only its capacitance counts
*   OUT, 50 um  about 0.1 mA into the 100 fF load; 1 um, 4.4 ohm against that load
xwirebufp BUFP_DRIVER BUFP Rparasitic r=0.88
xwirebufn BUFN_DRIVER BUFN Rparasitic r=0.88
xloadbufpdriver BUFP_DRIVER VSS cparasitic c=0.87f
xloadbufp BUFP VSS cparasitic c=0.87f
xloadbufndriver BUFN_DRIVER VSS cparasitic c=0.87f
xloadbufn BUFN VSS cparasitic c=0.87f
xwirephi PHI_DRIVER PHI Rparasitic r=0.825
xwirephib PHIB_DRIVER PHIB Rparasitic r=2.64
xloadphidriver PHI_DRIVER VSS cparasitic c=1.52f
xloadphi PHI VSS cparasitic c=1.52f
xloadphibdriver PHIB_DRIVER VSS cparasitic c=1.12f
xloadphib PHIB VSS cparasitic c=1.12f
xwireholdp HOLDP HOLDP_FOLLOWER Rparasitic r=2.93
xwireholdn HOLDN HOLDN_FOLLOWER Rparasitic r=2.93
xloadholdp HOLDP VSS cparasitic c=0.33f
xloadholdpfollower HOLDP_FOLLOWER VSS cparasitic c=0.33f
xloadholdn HOLDN VSS cparasitic c=0.33f
xloadholdnfollower HOLDN_FOLLOWER VSS cparasitic c=0.33f
xwireoutp OUTP_FOLLOWER OUTP Rparasitic r=4.4
xwireoutn OUTN_FOLLOWER OUTN Rparasitic r=4.4
xloadoutpfollower OUTP_FOLLOWER VSS cparasitic c=1.87f
xloadoutp OUTP VSS cparasitic c=1.87f
xloadoutnfollower OUTN_FOLLOWER VSS cparasitic c=1.87f
xloadoutn OUTN VSS cparasitic c=1.87f
.ends track_hold
