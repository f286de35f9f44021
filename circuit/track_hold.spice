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

* ESTIMATED WIRES BETWEEN BLOCKS
* Metal3 at the floorplan's lengths. The net names that probes read (BUF, PHI and HOLD) stay at the
* sampler core's pins, and OUT at the next stage. Widths against the mean current magnitude at
* fast_1p32V_85C (sfdr deck at 63/128 on the schematic) and the 2 mA/um limit:
*   BUF, 20 um  0.34 mA, 0.2 um would do; 2 um keeps it at 0.9 ohm against the switch's 23 ohm
*   PHI, 30 um  1.22 mA, 0.6 um would do; 3.2 um for the 1 ohm route budget at the maximum figures
*   PHIB, 30 um 0.65 mA, 0.33 um would do; 1 um
*   HOLD, 10 um under 0.25 mA into the follower gates; 0.3 um, since only its capacitance counts
*   OUT, 50 um  about 0.1 mA into the 100 fF load; 1 um, 4.4 ohm against that load
xwirebufp BUFP_DRIVER BUFP VSS metal3_wire length=20 width=2
xwirebufn BUFN_DRIVER BUFN VSS metal3_wire length=20 width=2
xwirephi PHI_DRIVER PHI VSS metal3_wire length=30 width=3.2
xwirephib PHIB_DRIVER PHIB VSS metal3_wire length=30 width=1
xwireholdp HOLDP HOLDP_FOLLOWER VSS metal3_wire length=10 width=0.3
xwireholdn HOLDN HOLDN_FOLLOWER VSS metal3_wire length=10 width=0.3
xwireoutp OUTP_FOLLOWER OUTP VSS metal3_wire length=50 width=1
xwireoutn OUTN_FOLLOWER OUTN VSS metal3_wire length=50 width=1
.ends track_hold

* ESTIMATED METAL3 WIRE
* A pi of the kit's Rparasitic and cparasitic, with lengths and widths in um. R is the kit's
* 88 mohm a square at target, and C is Magic's Metal3 figures for this kit, 12.0 aF/um2 to the
* substrate and 31.4 aF/um along each edge, half at either end.
.subckt metal3_wire DRIVER LOAD VSS length=1 width=1
xresistance DRIVER LOAD Rparasitic r={0.088 * length / width}
xdriver DRIVER VSS cparasitic c={(12.0e-18 * length * width + 2 * 31.4e-18 * length) / 2}
xload LOAD VSS cparasitic c={(12.0e-18 * length * width + 2 * 31.4e-18 * length) / 2}
.ends metal3_wire
