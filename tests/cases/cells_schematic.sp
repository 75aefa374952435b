* Schematic-style core for the finger search: M1 (p side) is xm1p in xpair
.subckt pair gp gn dp dn cp cn casb vbias vdd vss
xm1p cp bp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50
.ends pair
.subckt cutsail_core gp gn dp dn vdd vss iref lg pd
xpair gp gn dp dn cp cn casb vbias vdd vss pair
.ends cutsail_core
