# Input match moved by the layout

The first extracted core read sparam.s11_max_db = -9.5 dB at tt, against -22.4 dB on the schematic, and the gain fell by 1.6 dB.

Cause: the layout adds capacitance at the gates, about 80 fF a side from the coupling MIMs' bottom plates and the wiring, so the input network's best match moved from 2.45 to about 2.25 GHz.

Fix: the input coils went from 12 to 10 nH. On the extracted core at tt, S11 is then -20.2 dB and the gain 13.1 dB (before the later bias changes). 9 nH and 11 nH gave -12.0 and -14.0 dB.
