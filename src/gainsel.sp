* Low-gain replica width

.subckt gainsel iref lg sw vss

* two more fingers beside the replica, 1.2 times its finger width: about 3 dB less gain
xmx iref iref sw vss sky130_fd_pr__nfet_01v8 l=0.15 w=6.24 nf=2 ad=0.9 as=1.81 pd=6.82 ps=13.64

* source switch, 10 um, a few mV at 100 uA
xms sw lg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends gainsel
