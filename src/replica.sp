* Replica bias

.subckt replica iref vbias vss

* Diode copy of M1, 3 fingers of 2.6 um, ratio 19.2. The narrower fingers set
* M1's current density for 240 degrees at P1dB with the 4.7 nH feed coils.
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7.8 nf=3 ad=1.51 as=1.51 pd=11.56 ps=11.56

* Filter, 3 kohm and 3.2 pF in two MIMs under the generator's 30 um limit. It
* also charges the coupling MIMs through the gate bias resistors, and 5 kohm
* left a 60 ns tail on waking at ss_hot.
xrf iref vbias vss sky130_fd_pr__res_high_po w=0.35 l=2
xcf1 vbias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcf2 vbias vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
.ends replica
