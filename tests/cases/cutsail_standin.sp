* Stand-in for cutsail with known S-parameters and no PDK models: the design review, finding R2
* 150 ohm per input reads 300 ohm differential against 100 ohm, Sdd11 = 0.5 or -6.02 dB

.param vdd=1.8

.subckt cutsail inp inn outp outn vdd vss iref lg pd
rinp inp vss 150
rinn inn vss 150
routp outp vss 50
routn outn vss 50
.ends cutsail
