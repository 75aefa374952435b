* Linear stand-in for cutsail with no PDK models
* Matched inputs; each output is k (v(inp) - v(inn)) behind 50 ohm, so the
* transducer gain is 20 log10(k): k = 4 (12.04 dB) with lg low, 2 (6.02 dB) with lg high

.param vdd=1.8

.subckt cutsail inp inn outp outn vdd vss iref lg pd
rinp inp vss 50
rinn inn vss 50
bdrivep drivep vss v = (4 - 2 * v(lg, vss) / 1.8) * v(inp, inn)
bdriven driven vss v = -(4 - 2 * v(lg, vss) / 1.8) * v(inp, inn)
routp drivep outp 50
routn driven outn 50
.ends cutsail
