* A finger on M1's gate that does not run between cp and vss
.subckt cutsail_core gp gn dp dn vdd vss iref lg pd
X0 cp xpair_bp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X5 cn xpair_bp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends
