# Conduction angle short of 240 degrees at P1dB

The first cut was biased for 240 degrees at the linearity drive (4 dBm less the gain). Run at the high-gain P1dB drive with the search in the angle bench, it compressed by 1 dB at -2.5 dBm in and 8.3 dBm out at tt, where M1 conducted for only 225 degrees (schematic without wire loads, `signoff sim signoff/cutsail.toml angle --corner tt --schematic`).

Cause: the linearity drive sits several dB below P1dB, where the stage is still flat or expanding. P1dB is set by the drain swing, so the fundamental current there is fixed, and a larger gate swing at a low bias conducts for a smaller share of the period.

Raising the current density through a smaller replica alone did not work. With 34 input fingers and a replica of 2 fingers (1.94 mA a side) the angle read 254 degrees, but the gain then sagged gradually from -20 dBm and the search found 1 dB of compression at 5.0 dBm out, well before the drain swing limit. With 29 fingers and 2 replica fingers (1.66 mA) it read 251 degrees at 4.0 dBm out, and lin.pout_dbm fell to 3.1 dBm. At the higher overdrive the device works closer to its velocity-saturated region, where gm compresses, and loses the square-law expansion that held the gain flat.

Fix, on the schematic: keep the replica's current density and widen M1 and M2 to 50 fingers. The wider device needs a smaller gate swing for the same drain current, so it conducts longer at P1dB while the gain stays flat up to the drain-swing limit. 44 fingers read 233 degrees and 56 fingers 246 degrees at tt; 50 fingers read 239 degrees, and 230 to 250 degrees over the five corners. The extracted core moved this again; see the note on the angle over the corners.
