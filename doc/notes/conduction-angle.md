# Conduction angle far above 240 degrees

The first cut was biased for small-signal gain, at 2.3 mA a side, and conducted for 276 degrees at the linearity drive (the drain current above 1 % of its peak).

Cause: the drive at the linearity point is 4 dBm less the small-signal gain, so the gate swing there is the one that would give 4 dBm with the small-signal gm. The angle therefore depends on the bias point and the device's I-V curve, and a higher bias for more gain only widens it. Lowering the bias alone brought the angle to 231 degrees but the gain down to 7.2 dB, and a wider device at the same angle gave no more gain.

Fix: the bias was set for the angle (1.36 mA a side at tt, mirror ratio 11.3) and the gain was won back at the terminations, which do not move the angle: 2.3 kohm gate bias resistors with 50 ohm gate resistors, 12 nH input coils, and 0.8 pF output capacitors for a higher drain load. The result is 11.7 dB at tt and 244 degrees.
