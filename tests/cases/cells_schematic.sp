* Schematic-style core for the finger search: M1 (p side) is xm1p in xpair,
* the replica xmr in xreplica
.subckt pair gp gn dp dn cp cn casb vbias vdd vss
xm1p cp bp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50
.ends pair
.subckt replica iref vbias vss
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.8 nf=3
.ends replica
.subckt cutsail_core gp gn dp dn vdd vss iref lg pd
xpair gp gn dp dn cp cn casb vbias vdd vss pair
xreplica iref vbias vss replica
.ends cutsail_core
