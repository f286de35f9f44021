* PMOS differential input buffer with capacitively bypassed degeneration

.subckt input_buffer VDD VSS INP INN VBPI BUFP BUFN

* TERMINATION
* 50 ohm a side, w=6u keeps the contact heads to a quarter of it
xtermp INP CENTRE VSS rppd w=6u l=0.88u
xtermn CENTRE INN VSS rppd w=6u l=0.88u
* AC ground only, the driver sets the 0.15 V common mode
xcentre CENTRE VSS cap_cmim w=20u l=20u

* HALF TAILS
* 103 fingers of VBPI's 8 um by 0.2 um, 9.1 mA each at 0.31 V source-drain at typical (11 uA/um,
* gm/ID 7.2). The tails and the bias diode share one finger width, because PSP scales the threshold
* with it (design review finding 24), and 824 : 16 um sets the ratio. Tails and loads are set
* together: this current on the 26.9 ohm loads keeps the hold common mode at 0.191 V at
* slow_1p08V_m40C (0.19 V at least) and the front end at 33.7 mW at typical (34 mW at most).
* Junctions as drawn in two interdigitated rows.
xtailp SOURCEP VBPI VDD VDD sg13_lv_pmos w=824u l=0.2u ng=103 ad=156.56p as=156.56p pd=863.14u ps=863.14u
xtailn SOURCEN VBPI VDD VDD sg13_lv_pmos w=824u l=0.2u ng=103 ad=156.56p as=156.56p pd=863.14u ps=863.14u

* DEGENERATION
* 48.6 ohm sets the gain to 0.62 at typical, with HD3 at -52.5 dBc at BUF. The higher degeneration
* lowers the bypass zero, so the band edge is lifted without a larger bypass.
xdegeneration SOURCEP SOURCEN VSS rppd w=10u l=1.6u
* The cmim's 0.49 pF and about 0.23 pF of drawn wiring (97 fF between the sources and 272 fF from
* each to VDD) sit across the degeneration. Each further 0.1 pF adds about 0.15 GHz of track
* bandwidth at slow_1p08V_85C and about 0.27 dB of peaking at typical.
xbypass SOURCEP SOURCEN cap_cmim w=18u l=18u

* INPUT PAIR
* Each half sits in its own n-well on its source node. The models carry no well junction and LVS
* refuses a drawn block's ideal capacitor, so the junction is not here: layout/input_buffer.py
* computes it from the drawn well (201 um2, 81 um of edge, 42 fF at 0.89 V with the kit's
* isolation-box well diode) and layout/merge.py adds it to the extracted netlist.
* 4 um fingers, because with the kit's gate-contact allowance the pair's gate capacitance sets the
* input pole against the 50 ohm source and the termination: 17.2 GHz at slow_1p08V_85C, 14.1 GHz
* with 5 um fingers. 36 uA/um, gm/ID 5.8 at typical. Narrower takes the tails' headroom at
* slow_1p08V_m40C.
* INP drives BUFN, so the buffer does not invert
xpairp BUFN INP SOURCEP SOURCEP sg13_lv_pmos w=256u l=0.13u ng=64 ad=48.64p as=48.64p pd=280.32u ps=280.32u
xpairn BUFP INN SOURCEN SOURCEN sg13_lv_pmos w=256u l=0.13u ng=64 ad=48.64p as=48.64p pd=280.32u ps=280.32u

* LOADS
* 26.9 ohm, 0.245 V hold common mode at 9.1 mA at typical
xloadp BUFP VSS VSS rppd w=21u l=1.9u
xloadn BUFN VSS VSS rppd w=21u l=1.9u

.ends input_buffer
