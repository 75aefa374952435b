# KLU is no faster here

ngspice 45 is built with KLU but uses Sparse 1.3 unless `.option klu` is given, which signoff's `[spice] options` would put in every deck. We tried it on every bench at tt and ss_hot.

Cause: with 244 extracted devices, loading the BSIM4 models takes about 70 % of a transient and the matrix factor and solve about 20 %. In a 60 ns model bench run at tt (`rusage all`), KLU cut factor and solve from 3.7 to 3.0 s of 16.6 s. The benches where KLU was the only change (gain, lin, idle, sparam) printed the same figures to the last digit but one, ipd_ua at ss_hot in its sixth. With the fault input_fingers planted, though, three of the 17 model bench runs at ss_hot took two to four and a half times as long: low gain at 1.8 dBm needed 629 rejected timepoints and 149,000 iterations under KLU against none and 27,000 under Sparse. The fault's runs at ss_hot took 198 s under KLU and 151 s under Sparse.

Fix: none. The benches keep Sparse.
