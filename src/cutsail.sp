* Cutsail: the core, the output network and the coils

.include coil.sp
.include cutsail_core.sp
.include outnet.sp

* Coil sizes, also read by the coil bench. 5.79 nH is the most that keeps a
* coil's self-resonance at twice the carrier: above it the model takes
* ind_05_220's capacitance and resonates at 4.6 GHz.
.param l_input = 5.79n
.param l_feed = 5.79n

.subckt cutsail inp inn outp outn vdd vss iref lg pd

* input match, series coils up to the gates
xlinp inp gp vss coil l={l_input}
xlinn inn gn vss coil l={l_input}

xcore gp gn dp dn vdd vss iref lg pd cutsail_core

* feed, one spiral across the drains, its center tap the supply feed
xlfeed dp dn ct vss coilct l={l_feed}
xout dp dn ct outp outn vdd vss outnet
.ends cutsail
