* Replica bias

.subckt replica iref vbias vss

* Diode copy of M1, 3 of its 3 um fingers. The ratio of 11.3 was sized at ss_hot,
* the corner of least gain, where it leaves 9.7 dB against the 8 dB limit.
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=9 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16

* filter, 4.6 kohm and 3.2 pF, 15 ns
xrf iref vbias vss sky130_fd_pr__res_high_po w=0.35 l=4
xcf vbias vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends replica
