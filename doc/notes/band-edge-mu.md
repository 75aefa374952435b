# mu at the band edges

With the common mode damped, the differential mu still read 1.016 at 0.5 GHz and 1.05 at 8 GHz.

Cause: far from 2.45 GHz the output network is a series capacitor into a low-impedance feed coil, nearly lossless, so |Sdd22| was 0.985 at 0.5 GHz. For a nearly unilateral amplifier mu is about 1/|S22|.

Fix: 1 kohm from each output to ground. It costs about 0.15 dB of gain in the band and brings |Sdd22| to about 0.9 at 0.5 GHz, for a mu of 1.11.
