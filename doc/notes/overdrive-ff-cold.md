# Absolute maximum input short of the aim at ff_cold

The first run of the absolute-maximum search, at tt and ff_cold (`make overdrive CORNERS_OVERDRIVE=tt,ff_cold`, extracted core and outnet), found ff_cold safe up to -3.96 dBm in high gain. That is 1.85 dB past the corner's input P1dB of -5.81 dBm in doc/angle.md, against the aim of 3 dB. tt stays under 1.98 V up to the 15 dBm ceiling, where M2 peaks at 1.77 V.

Cause: at -3.87 dBm the drain of M2 (p side) swings up to 2.87 V on the feed coil, 0.89 V above the 1.98 V supply, while its source, cp, reaches only 0.89 V, because it can rise no higher than the cascode gate (0.84 vdd, 1.66 V) less M2's threshold. M1 takes only 0.99 V at the same drive. ff_cold has the highest gain (14.8 dB at -20 dBm) and the highest supply, so its drains swing furthest for a given drive, and the center-tap drop that holds tt at 1.77 V does not hold ff_cold.

Fix: the cascode gate went to 0.9 vdd, which was taken to give M1 drain voltage at the slow hot corners once the replica moved to M1's finger (doc/notes/true-replica.md). It lifts M2's source with it and shares the stress between the two devices: ff_cold is now safe up to 1.59 dBm, 7.84 dB past its P1dB of -6.25 dBm, and every other corner stays under 1.98 V up to the 15 dBm ceiling (`make overdrive` at 08b1eaa, extracted, doc/overdrive.md).
