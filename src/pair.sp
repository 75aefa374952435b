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

* input devices, 50 fingers of 3 um
xm1p cp bp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08
xm1n cn bn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08

* cascodes, same size
xm2p dp vcas cp vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08
xm2n dn vcas cn vss sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08

* Cascode gate at 0.84 vdd, from a divider that vbias switches off in
* power-down. The lower cascode gate brings M1's drain near the replica's,
* which holds the quiescent current, and the angle, over the corners.
xrcas vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=5
xrcasb vcas casb vss sky130_fd_pr__res_high_po w=0.35 l=30
xmcasb casb vbias vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends pair
