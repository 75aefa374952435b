* Replica bias

.subckt replica iref vbias vss

* Diode copy of M1 on two of its 3 um fingers, so the mirror ratio is M1's
* finger count over two. Every w here and in pair and gainsel is its nf times
* 3 um, which ngspice bins by w/nf into nfet_01v8's bin for 3 to 5 um; the idle
* bench prints M1's and this device's threshold at the same bias.
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* Filter, 3 kohm and 3.2 pF in two MIMs under the generator's 30 um limit. It
* also charges the coupling MIMs through the gate bias resistors, and 5 kohm
* left a 60 ns tail on waking at ss_hot.
xrf iref vbias vss sky130_fd_pr__res_high_po w=0.35 l=2
xcf1 vbias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcf2 vbias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
.ends replica
