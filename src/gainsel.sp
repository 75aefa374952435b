* Low-gain replica width

.subckt gainsel iref lg sw vss

* two more of M1's fingers beside the replica halve the mirror ratio, 3.5 dB less gain
xmx iref iref sw vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* source switch, 10 um, a few mV at 100 uA
xms sw lg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends gainsel
