* Tailless cascode pair

.subckt pair gp gn dp dn vbias vdd vss

* coupling, 1.8 pF, a few ohms at 2.45 GHz
xccp gp ap sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccn gn an sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate bias, 2.3 kohm, sets most of the gate termination
xrbp ap vbias vss sky130_fd_pr__res_high_po w=0.69 l=4
xrbn an vbias vss sky130_fd_pr__res_high_po w=0.69 l=4

* gate stability, two 100 ohm in parallel
* Below about 50 ohm the common mode loses its margin at 4 to 5 GHz.
xrsp1 ap bp vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsp2 ap bp vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsn1 an bn vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsn2 an bn vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* input devices, 34 fingers of 3 um: about 11 mA peak at the linearity drive
xm1p cp bp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=102 nf=34 ad=14.79 as=15.66 pd=111.86 ps=118.44
xm1n cn bn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=102 nf=34 ad=14.79 as=15.66 pd=111.86 ps=118.44

* cascodes, same size, so their Vgs leaves M1 about 0.9 V at tt
xm2p dp vcas cp vss sky130_fd_pr__nfet_01v8 l=0.15 w=102 nf=34 ad=14.79 as=15.66 pd=111.86 ps=118.44
xm2n dn vcas cn vss sky130_fd_pr__nfet_01v8 l=0.15 w=102 nf=34 ad=14.79 as=15.66 pd=111.86 ps=118.44

* cascode gate, 10 kohm from vdd and 1.8 pF
xrcas vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=10
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads
cwap ap vss 10f
cwan an vss 10f
cwbp bp vss 15f
cwbn bn vss 15f
cwcp cp vss 15f
cwcn cn vss 15f
.ends pair
