* Cutsail: the core, the output network and the coils

.include coil.sp
.include cutsail_core.sp
.include outnet.sp

.subckt cutsail inp inn outp outn vdd vss iref lg pd

* input match, 50 ohm per side up to the gate termination
xlinp inp gp coil l=10n
xlinn inn gn coil l=10n

xcore gp gn dp dn vdd vss iref lg pd cutsail_core

* Output match, feed coils from the center tap to the drains. 4.7 nH tunes
* out more of the extracted drain capacitance than 4.3 nH did and loses less,
* for 16 % PAE at tt. Above about 4.8 nH the angle at ff_hot leaves 255 degrees.
xlfp ct dp coil l=4.7n
xlfn ct dn coil l=4.7n
xout dp dn ct outp outn vdd vss outnet
.ends cutsail
