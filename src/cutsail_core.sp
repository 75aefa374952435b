* Cutsail core

.include pair.sp
.include replica.sp
.include gainsel.sp
.include pdclamp.sp

.subckt cutsail_core gp gn dp dn vdd vss iref lg pd
xpair gp gn dp dn cp cn casb vbias vdd vss pair
xreplica iref vbias vss replica
xgainsel iref lg sw vss gainsel
xpdclamp vbias pd vss pdclamp

* Input capacitor across the gates, with the series coils the input match.
* It sits across the pair rather than from each gate to vss, so the common
* mode does not see the chip ground through it. Two halves in antiparallel
* give each gate one top and one bottom plate. 80 fF each, sized on the
* extracted gates of the 42-finger pair for the 5.79 nH coils.
xcin1 gp gn sky130_fd_pr__cap_mim_m3_1 w=11.8 l=3.2
xcin2 gn gp sky130_fd_pr__cap_mim_m3_1 w=11.8 l=3.2

* supply decoupling, 9.4 pF in six MIMs, damped against the package coil
xcdec1 vdd dec sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcdec2 vdd dec sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcdec3 vdd dec sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcdec4 vdd dec sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcdec5 vdd dec sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcdec6 vdd dec sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xrdec1 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec2 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec3 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec4 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec5 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec6 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec7 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrdec8 dec vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
.ends cutsail_core
