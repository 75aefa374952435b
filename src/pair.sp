* Tailless cascode pair

.subckt pair gp gn dp dn cp cn casb vbias vdd vss

* coupling, 1.8 pF, a few ohms at 2.45 GHz
xccp gp ap sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn gn an sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate bias, 2.3 kohm, sets most of the gate termination
xrbp ap vbias vss sky130_fd_pr__res_high_po w=0.69 l=4
xrbn an vbias vss sky130_fd_pr__res_high_po w=0.69 l=4

* gate stability, two 100 ohm in parallel
* Below about 50 ohm the common mode loses its margin at 4 to 5 GHz.
xrsp1 ap bp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrsp2 ap bp vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrsn1 an bn vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrsn2 an bn vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* Input devices, 42 fingers of 3 um, a mirror ratio of 21 on the two-finger
* replica. The count sets 240 degrees at the high-gain P1dB drive at tt.
xm1p cp bp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=126 nf=42 ad=18.27 as=19.14 pd=138.18 ps=144.76
xm1n cn bn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=126 nf=42 ad=18.27 as=19.14 pd=138.18 ps=144.76

* Cascodes, 60 fingers. Wider than M1, they need less Vgs at the peak
* current and leave M1 more drain voltage: at ss_hot with passives low the
* output P1dB is about 1 dB higher than with 50.
xm2p dp vcas cp vss sky130_fd_pr__nfet_01v8 l=0.15 w=180 nf=60 ad=26.10 as=26.97 pd=197.40 ps=203.98
xm2n dn vcas cn vss sky130_fd_pr__nfet_01v8 l=0.15 w=180 nf=60 ad=26.10 as=26.97 pd=197.40 ps=203.98

* Cascode gate at 0.9 vdd, from a divider that vbias switches off in
* power-down. A lower gate brings M1's drain nearer the replica's and holds
* the quiescent current closer over the corners, but at 0.84 vdd the output
* P1dB at ss_hot fell to 3 dBm and the angle there rose to 267 degrees.
xrcas vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xrcasb vcas casb vss sky130_fd_pr__res_high_po w=0.35 l=30
xmcasb casb vbias vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends pair
