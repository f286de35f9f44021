* PMOS differential input buffer with capacitively bypassed degeneration

.subckt input_buffer VDD VSS INP INN VBPI BUFP BUFN

* TERMINATION
* 50 ohm a side, w=6u keeps the contact heads to a quarter of it
xtermp INP CENTRE VSS rppd w=6u l=0.88u
xtermn CENTRE INN VSS rppd w=6u l=0.88u
* AC ground only, the driver sets the 0.15 V common mode
xcentre CENTRE VSS cap_cmim w=20u l=20u

* HALF TAILS
* 95 fingers of VBPI's 8 um by 0.2 um, 8.7 mA each at 0.31 V source-drain (11 uA/um, gm/ID 7).
* The tails and the bias diode share one finger width, because PSP scales the threshold with it
* (design review finding 24), and 760 : 16 um sets the ratio. With an odd count the 96 diffusions
* alternate, so drain and source take 48 each, one of them outer, and neither an extra one.
xtailp SOURCEP VBPI VDD VDD sg13_lv_pmos w=760u l=0.2u ng=95 ad=145.6p as=145.6p pd=804.4u ps=804.4u
xtailn SOURCEN VBPI VDD VDD sg13_lv_pmos w=760u l=0.2u ng=95 ad=145.6p as=145.6p pd=804.4u ps=804.4u

* DEGENERATION
* 42 ohm sets the gain to 0.7, where HD3 reaches -52 dBc
xdegeneration SOURCEP SOURCEN VSS rppd w=10u l=1.33u
* About 0.66 pF across the degeneration sets the track bandwidth for 0.6 dB of SFDR. The drawn wiring
* adds about 0.2 pF of it (90 fF between the sources and 250 fF from each to VDD), so the cmim is
* 18 um rather than the schematic's first 21 um. Each further 0.1 pF adds about 0.25 GHz and peaks
* the response at typical by about 0.25 dB.
xbypass SOURCEP SOURCEN cap_cmim w=18u l=18u

* INPUT PAIR
* Each half sits in its own n-well on its source node. The models carry no well junction and LVS
* refuses a drawn block's ideal capacitor, so the junction is not here: layout/input_buffer.py
* computes it from the drawn well (235 um2, 83 um of edge, 45 fF at 0.84 V with the kit's
* isolation-box well diode) and layout/merge.py adds it to the extracted netlist.
* 27 uA/um, gm/ID 5.8 at L = 0.13 um: wider adds input and Miller capacitance faster than it
* buys linearity, narrower takes the tails' headroom at slow_1p08V_m40C
* INP drives BUFN, so the buffer does not invert
xpairp BUFN INP SOURCEP SOURCEP sg13_lv_pmos w=320u l=0.13u ng=64 ad=60.8p as=62.3p pd=344.3u ps=354.9u
xpairn BUFP INN SOURCEN SOURCEN sg13_lv_pmos w=320u l=0.13u ng=64 ad=60.8p as=62.3p pd=344.3u ps=354.9u

* LOADS
* 28.2 ohm, 0.245 V hold common mode at 8.7 mA
xloadp BUFP VSS VSS rppd w=20u l=1.9u
xloadn BUFN VSS VSS rppd w=20u l=1.9u

.ends input_buffer
