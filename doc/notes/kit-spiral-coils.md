# Coils with the kit spiral's capacitance

Every row was met at seven corners with bare coils, an inductor and a series resistor for Q 8. With the coils modelled as the kit's spirals (src/coil.sp: the capacitance across the ends and from each end to the substrate of the kit spiral nearest at or above the coil, the series loss solved for Q 8 of the whole model), the landed design read S11 -1.66 dB and Sdd21 7.06 dB at tt in the sparam bench, against -20.0 dB and 12.85 dB with bare coils.

Cause: the 10 nH input coils and the 2 x 4.7 nH feed coils are above the largest kit spiral that resonates over twice the carrier. Both take the parasitics of sky130_fd_pr__ind_05_220, and a 10 nH coil then resonates at 3.51 GHz and acts as 19.2 nH at 2.45 GHz, so the input match and the output tank were far off tune. Any coil above 5.79 nH resonates under 4.9 GHz (5.8 nH with ind_05_220's parasitics reads 4.62 GHz).

Fix: every coil is at most 5.79 nH, the size of ind_05_125, which resonates at 6.51 GHz and acts as 6.70 nH at 2.45 GHz. The input match and the output tank were redesigned around such coils, from the gate and drain impedances read from simulation.

## The input match

On the extracted core the gates read about 2 kohm in parallel with 200 fF, differential, at tt (1 kohm and 400 fF a side). A 5.79 nH series coil with 12.9 ohm of effective loss steps 50 ohm up to only about 200 ohm a side at a match, so a conjugate match would need a resistor across the gates and lose gain. We tune the gates' capacitance against the coil instead and let the real part stay high: the match is a little off in the band (S11 near -9 dB at tt) and the gate swings more for the same input. A center-tapped spiral across the gates with series capacitors was weighed and not taken, because its parallel loss, 8 times the reactance of 2.9 nH a side, would load the gates to about 260 ohm a side. The input capacitor across the gates went from 2 x 32 fF to 2 x 69 fF.

## The output tank

The feed is one 5.79 nH spiral with its center tap on ct. Its 2.9 nH a side is too little inductance for the drains' capacitance with a series capacitor alone: the shunt susceptance it leaves is more than the 10 mS that an L-section into 50 ohm can use. A tuning capacitor across the drains, drawn in outnet as two halves in antiparallel, takes up the difference, and the output capacitors set the load the drains see. Larger output capacitors lower the load and the network's loss and cost gain; the row output_network_loss (outnet at most 1.85 dB) bounds them from below.

## Attempts

The first six were run on the extracted core of the landed design with the new coil model, outnet as schematic and the added capacitors ideal (sparam, lin and angle benches at every corner, one run each); the last two on the drawn cells.

| attempt | input capacitor added across gates | output capacitors | drain capacitor | gain, ss_hot (Sdd21) | worst S11 | worst lin.pout | PAE at tt | HG angle | result |
|---|---|---|---|---|---|---|---|---|---|
| 1. coils only changed to 5.79 nH | none | 20 um | none | | -5.6 dB (tt) | | | | S11 fails |
| 2. sweep at tt, gate 0 to 150 fF, drain 0 to 400 fF | 100 fF | 20 um | 200 fF | | -9.2 dB (tt) | | | | 11.2 dB at tt; gain peaks near 250 fF across the drains, mu_dm falls with it (1.09 at 8 GHz) |
| 3. | 75 fF | 19 um | 225 fF | 9.76 dB | -8.62 dB | 3.48 dBm | 15.75 % | 231.6 to 257.8 | angle at ff_hot over 255 |
| 4. | 75 fF | 20 um | 225 fF | 9.47 dB | -8.67 dB | 3.51 dBm | 15.40 % | 229.0 to 251.0 | outnet loss 2.02 dB at ff_cold (schematic), over its 1.85 dB row |
| 5. as 4, shunts 1110 or 1480 ohm for less loss | 75 fF | 20 um | 225 fF | 9.52, 9.55 dB | -8.66 dB | | | | mu_dm down to 1.061 and 1.052 (ss_hot, 8 GHz), mu_cm to 1.134 |
| 6. | 75 fF | 21 um | 225 fF | 9.17 dB | -8.69 dB | 3.50 dBm | 14.97 % | | outnet loss 1.82 dB at ff_cold (schematic); drawn |
| 7. drawn, input capacitor 2 x 10.2 x 3.2 um, drain capacitor 2 x 17.7 x 3 um | | 21 um | 225 fF | 8.58 dB (gain.hg_db) | -8.44 dB | 3.51 dBm | 14.74 % | | the gain at ss_hot peaks at 2.30 GHz: the drawn wiring adds drain capacitance |
| 8. drain capacitor 2 x 12.5 x 3 um | | 21 um | 160 fF | 8.85 dB (gain.hg_db) | -8.33 dB | 3.50 dBm | 14.74 % | 226.5 to 244.5 | kept |

The gain row at ss_hot is the one with least margin, as expected, and the lin row at ss_hot and ss_hot_passives_low has 0.5 dB. The angle window holds with today's bias, low in it at ss_cold; the low-gain angle is under the high-gain one at every corner.

On the two-core CI run of a clean clone of 83f0d73, every row of the specification is met at the seven corners with both cells extracted: gain.hg_db 8.82 dB at worst (ss_hot), the mode step 2.89 to 3.53 dB, lin.pout_dbm 3.50 dBm at worst (ss_hot_passives_low), peak Vds 1.45 V, mu 1.075 at worst (differential, low gain, ss_hot, at 8 GHz), S11 -8.33 dB at worst, HD2 -53.49 dBc at the worst of 30 samples, 7.40 mW at idle. The stretch PAE row reads 14.72 % at tt, under its 15 %, and stands in signoff/pending. The coils read 6.51 GHz and Q 8.00, the kick's response dies at 60.4 dB/ns at worst and outnet loses 1.74 dB at worst (ff_cold).
