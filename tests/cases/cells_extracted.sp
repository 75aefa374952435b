* Extracted-style core for the finger search: M1 (p side) is X0, X3 and X7,
* the replica X8 and X9, and X10 is a gainsel finger
.subckt cutsail_core gp gn dp dn vdd vss iref lg pd
X0 cp xpair_bp vss vss sky130_fd_pr__nfet_01v8 ad=0.93 pd=6.62 as=0.495 ps=3.33 w=3 l=0.15
X1 vss xpair_bn cn vss sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.93 ps=6.62 w=3 l=0.15
X2 dp xpair_vcas cp vss sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.93 ps=6.62 w=3 l=0.15
X3 vss xpair_bp cp vss sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.93 ps=6.62 w=3 l=0.15
X4 dec vss vss sky130_fd_pr__res_high_po_5p73 l=0.51
X7 cp xpair_bp vss vss sky130_fd_pr__nfet_01v8 ad=0.93 pd=6.62 as=0.495 ps=3.33 w=3 l=0.15
X8 iref iref vss vss sky130_fd_pr__nfet_01v8 ad=0.93 pd=6.62 as=0.495 ps=3.33 w=2.5 l=0.15
X9 vss iref iref vss sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.93 ps=6.62 w=2.5 l=0.15
X10 iref iref sw vss sky130_fd_pr__nfet_01v8 ad=0.93 pd=6.62 as=0.495 ps=3.33 w=3.12 l=0.15
Cw1 cp cn 1e-14
.ends
