* Power-down clamp

.subckt pdclamp vbias pd vss
* 5 um, discharges the 3.2 pF filter in a few ns
xmc vbias pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends pdclamp
