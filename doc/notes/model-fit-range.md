# Model fit past the linearity drive

The first model took ln G and phi as quartics in u, fitted at -30 dBm, at two drives between -20 dBm and the linearity drive and at four drives 3 to 12 dB past it. Every model row was met at every corner (0.36 dB worst, low gain at the linearity drive at ss_hot), but the records showed two faults past the linearity drive.

- Past its last fit drive the quartic turned down hard. At tt the last low-gain fit drive was 3.4 dBm, and at 4 dBm the model read -3.6 dB of gain against the extracted circuit's 4.8 dB.
- Between the last two fit drives, which lie far apart in u (0.22 and 0.48 V^2 in low gain at ff_cold with slow passives), the quartic bulged. The model's low-gain gain rose again by 0.16 dB from 2 to 3 dB past its P1dB, and its phase swung by 34 degrees over those 3 dB.

Low gain compresses about 4 dB later than high gain, so its P1dB plus 3 dB sits up to 12.1 dB past the linearity drive (ff_cold in the angle record), against 7.9 dB in high gain. The fit drives now run to 10 dB past the linearity drive in high gain and 14 dB in low gain, and the records never run the model past its highest fit drive at a corner. They print "past the fit" there instead.

The gain and phase now take the form ln G = a0 + a1 u + a2 u^2 - a3 ln(1 + c u^3) and phi = b0 + b1 u + b2 u^2 + b3 ln(1 + c u^3). The logarithm bends the curve over at the knee c and then falls slowly, as a stage limited by its drain swing does, so it neither bulges nor turns down between and past the fit drives. On the extracted sweep at tt, fitted at the bench's seven drives, the largest gain error over the whole sweep fell from 2.4 dB to 0.09 dB in low gain and the largest phase error from 15 to 1.9 degrees These figures come from fitting both forms to the seven bench drives read off a 1 dB extracted sweep at tt, outside the bench.
