* Low-gain replica width

.subckt gainsel iref lg vss

* three more M1 fingers, doubling the replica: about 3.4 dB less gain
xmx iref iref sw vss sky130_fd_pr__nfet_01v8 l=0.15 w=9 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16

* source switch, 10 um, a few mV at 100 uA
xms sw lg vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends gainsel
