* dobber-track track-and-hold front end, one channel

.include bias.spice
.include input_buffer.spice
.include clock_driver.spice
.include sampler.spice
.include output_buffer.spice

.subckt track_hold VDD VSS ENABLE INP INN CLK IBIAS OUTP OUTN
xbias VDD VSS ENABLE IBIAS VBPI bias
xinput VDD VSS INP INN VBPI BUFP BUFN input_buffer
xclock VDD VSS ENABLE CLK PHI PHIB clock_driver
xsampler VSS PHI PHIB BUFP BUFN HOLDP HOLDN sampler
xoutput VDD VSS ENABLE HOLDP HOLDN OUTP OUTN output_buffer
.ends track_hold
