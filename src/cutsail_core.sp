* Cutsail core

.include pair.sp
.include replica.sp
.include gainsel.sp
.include pdclamp.sp

.subckt cutsail_core gp gn dp dn vdd vss iref lg pd
xpair gp gn dp dn vbias vdd vss pair
xreplica iref vbias vss replica
xgainsel iref lg vss gainsel
xpdclamp vbias pd vss pdclamp

* supply decoupling, damped against the package coil
xcdec vdd dec sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrdec1 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrdec2 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrdec3 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrdec4 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrdec5 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrdec6 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrdec7 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrdec8 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* estimated wire loads
cwgp gp vss 20f
cwgn gn vss 20f
cwdp dp vss 40f
cwdn dn vss 40f
cwvb vbias vss 10f
.ends cutsail_core
