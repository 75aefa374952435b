* On-chip spiral coils, Q of 8 at 2.45 GHz with the kit spiral's capacitance

* A coil of the design's inductance with the parasitics of the kit spiral
* nearest at or above it. Above 9.92 nH no kit spiral is larger, and the
* values of ind_05_220 are then only a floor.
.subckt coil a b vss l=1n
xspiral a b tap vss coilct l={l}
.ends coil

* One spiral with a center tap, l the total of its two halves. The halves
* are not coupled, as in the kit's models.
.subckt coilct a b ct vss l=2n
.param spiral = {l <= 1.5211n ? 1 : (l <= 5.7901n ? 2 : 3)}

* across the ends, and from each end to the substrate, from the kit's
* sky130_fd_pr__ind_03_90 (2 x 0.76 nH), ind_05_125 (2 x 2.9 nH) and
* ind_05_220 (2 x 4.96 nH) model files
.param cacross = {spiral == 1 ? 8.337f : (spiral == 2 ? 103.1f : 205f)}
.param racross = {spiral == 1 ? 50.11 : (spiral == 2 ? 9.312 : 9.064)}
.param csub = {spiral == 1 ? 53.8f : (spiral == 2 ? 357f : 223.7f)}
.param rsub = {spiral == 1 ? 21.56 : (spiral == 2 ? 3.67k : 5.358k)}

* Series loss for Q = 8 of the whole model, b grounded. With Y = G + jB of
* the two capacitive branches at a and K = B + 8 G, the series R + jX obeys
* K R^2 + 8 R + K X^2 - X = 0.
.param omega = {2*3.141592653590*2.45e9}
.param xacross = {1/(omega*cacross)}
.param xsub = {1/(omega*csub)}
.param gshunt = {racross/(racross**2 + xacross**2) + rsub/(rsub**2 + xsub**2)}
.param bshunt = {xacross/(racross**2 + xacross**2) + xsub/(rsub**2 + xsub**2)}
.param k = {bshunt + 8*gshunt}
.param x = {omega*l}
.param rseries = {(sqrt(64 - 4*k*(k*x**2 - x)) - 8)/(2*k)}

la a mida {l/2}
ra mida ct {rseries/2}
lb ct midb {l/2}
rb midb b {rseries/2}
ca a across {cacross}
rac across b {racross}
csa a suba {csub}
rsa suba vss {rsub}
csb b subb {csub}
rsb subb vss {rsub}
.ends coilct
