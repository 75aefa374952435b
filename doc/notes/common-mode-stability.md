# Common-mode mu under 1 through the package ground

The first cut read sparam.mu_cm_hg = 0.84 at 2.6 GHz at tt, with the differential mu at 1.02.

Cause: in common mode the two sides' currents add in the 0.5 nH package ground coil, and the input network's shunt capacitors (one per side, to the chip's vss) and the gate capacitance referred the input port to that moving ground. The input and output loops shared the coil, and the common-mode reverse gain |S12| reached 0.1. Setting the coil to zero in a trial run gave mu_cm 1.12, which confirmed the path.

Fix: one capacitor across the pair in place of the two shunt capacitors (the differential mode sees the same match, the common mode no longer sees the chip's ground through it), and a resistor between the feed coils' center tap and vdd, which only common-mode current crosses. 10 ohm gave 1.08 at tt and 0.98 at ff_cold, so it is 20 ohm. It drops about 55 mV at idle and 160 mV at the linearity drive, and lin.pout_dbm moved by 0.02 dB at tt.
