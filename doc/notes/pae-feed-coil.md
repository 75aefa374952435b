# PAE at the linearity drive and the feed coils

The landed design read 14.97 % PAE at the linearity drive at tt (extracted core, the CI run of f750c6c), against the 15 % stretch limit. The row's drive pins the output near 4 dBm, so the PAE moves with the DC current at that output and, much less, with the input power. The supply gave 15.1 mW for 2.26 mW added. The center-tap resistor saves nothing if removed (the drain current is set by the mirror and the drive), and the gain's share is small: 1 dB more gain lowers the input power by 0.03 mW, worth about 0.2 % PAE.

Two things set the DC current at that output. The quiescent current is fixed by the angle, 240 degrees at the high-gain P1dB drive. The rise with drive follows the fundamental current that the load asks for. Both fall if the drains see a higher resistance, because P1dB is set by the drain swing: less current reaches it, and less current is needed for the same angle. The output network also lost 1.50 dB between the drains and the 100 ohm load at tt (the outnet bench), most of it in the 4.3 nH feed coils at Q 8.

## Sweep on the schematic

A first sweep ran the angle, lin and gain benches at tt on the schematic core (`signoff sim ... --schematic`, tree of aacdb5e, each value changed alone). It showed the feed coil as the one strong lever.

| change | angle at P1dB (deg) | lin.pae_pct (%) | gain.hg_db (dB) |
|---|---|---|---|
| none (4.3 nH, replica 3 x 2.5 um) | 241.7 | 14.08 | 13.19 |
| replica 3 x 2.3 um | 248.8 | 13.71 | 13.68 |
| replica 3 x 2.7 um | 237.1 | 14.45 | 12.73 |
| output MIMs 22 x 22 um | 240.2 | 14.16 | 13.20 |
| output MIMs 18 x 18 um | 241.2 | 12.89 | 12.46 |
| shunts 1480 ohm | 241.8 | 14.13 | 13.23 |
| feed coils 5.0 nH | 250.1 | 15.89 | 14.31 |
| feed coils 5.5 nH, replica 3 x 3.1 um | 238.3 | 18.01 | 13.45 |
| feed coils 6.0 nH, replica 3 x 3.1 um | 239.5 | 18.42 | 13.68 |

The shunts at twice their value also cost mu_dm_hg 0.06, which is set at 0.5 GHz. On the extracted core 4.3 nH sits well below the drain's resonance: the extraction adds capacitance at the drains, and a larger coil both tunes it out and loses less (its parallel loss resistance is Q times its reactance).

## Attempts, extracted

Each attempt widens the replica to bring the angle at tt back to 240 degrees, and the gainsel fingers with it (1.2 times the replica's finger width, as before), so that the mode step stays near 3 dB. Every figure is from `signoff sim signoff/cutsail.toml` on the extracted core.

1. Feed coils 5.5 nH, replica 3 x 2.7 um (tree of aacdb5e, output network and input capacitor still schematic). PAE 17.07 % at tt, and every row met at every corner (worst: linearity 3.65 dBm at ss_hot_passives_low, mu_cm_hg 1.100 at ff_cold_passives_high). The angle at P1dB was 241.6 degrees at tt but 262.9 at ff_hot and 253.9 at ff_cold, outside 240 within 15. Rejected.
2. Feed coils 5.0 nH, replica 3 x 2.65 um (main with outnet and the input capacitor drawn, the capacitor halves 4.6 x 3.2 um). PAE 16.52 % at tt, angle 238.7 at tt, 229.8 at ss_cold, 248.6 at ff_cold and 255.8 at ff_hot. Rejected on ff_hot. 4.85 nH with a 2.62 um replica gave 16.29 % and 255.2 degrees at ff_hot, also out.
3. Feed coils 4.7 nH, replica 3 x 2.6 um, gainsel 2 x 3.12 um, on the same tree. PAE 16.05 % at tt. Angle 239.6 at tt and 230.5 to 254.0 over the seven corners (ff_hot highest), the low-gain angle under the high-gain one at every corner. Every row met at every corner: gain.hg_db 10.60 dB at worst (ss_hot), step 2.83 to 3.45 dB, linearity 3.57 dBm at worst (ss_hot_passives_low, 0.17 dB better than before), peak Vds 1.50 V (ff_cold), least mu 1.112 (mu_cm_hg, ff_cold_passives_high), S11 -14.0 dB at worst, 7.39 mW at idle. Kept.

The limit on the coil is the angle's spread, not a row. A larger coil raises the load that the drains see, most at the fast corners, where the output MIMs are at their low corner and the mirror gives its most current: the gain there rises, P1dB comes at a smaller gate swing, and the angle grows faster than at tt. With 4.7 nH ff_hot sits 1 degree inside the window. A coil that gave more PAE would need a mirror that drifts less over the corners (architecture, Budgets: a longer L on M1 and the replica, or a replica that copies M1's drain voltage).
