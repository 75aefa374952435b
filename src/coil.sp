* Lumped on-chip coil, Q of 8 at 2.45 GHz

.subckt coil a b l=1n
l1 a mid {l}
* series loss for Q = 8 at 2.45 GHz
r1 mid b {2*3.14159265*2.45e9*l/8}
.ends coil
