# Angle spread over the corners on the extracted core

With the core drawn and the input retuned, the angle bench on the extracted core read 242 degrees at tt but 262 degrees at ff_cold and 259 degrees at ff_hot, up to 22 degrees from 240 against the 15 allowed (`make angle`, extracted core, feed coils 4.3 nH).

Cause: the cascode gate sat at vdd, so M1's drain sat at vdd less the cascode's Vgs, 1.0 to 1.3 V, while the replica's drain sits at its own Vgs near 0.55 V. With L = 0.15 um the quiescent current then ran 19 % above the replica's ratio at tt and 41 % above it at ff_cold, but only 4 % above at ss_cold. The fast corners also compress softly before the drain swing limit, where the angle rises quickly with bias.

Attempts, each on the extracted core unless named:

| attempt | tt | least | most |
|---|---|---|---|
| feed coils 4.7 to 4.3 nH, lower drain load | 242.1 | 229.4 (ss_cold) | 261.7 (ff_cold) |
| L = 0.18 um on M1, M2, replica and gainsel (schematic) | 242.4 | 237.6 (ss_cold) | 287.1 (ff_hot) |
| 60 input fingers at the same density, cascode gate at 0.85 vdd (fingers widened in the extracted netlist) | 240.9 | 231.4 (ss_cold) | 267.9 (ff_hot) |
| cascode gate at vdd less a drop from a vbias mirror | 236.4 | 234.7 (ff_cold) | 280.5 (ss_hot) |
| cascode gate at 0.84 vdd from a divider, replica fingers 2.5 um | 240.3 | 232.8 (ss_cold) | 251.5 (ss_hot, passives low) |

Fix: the last row. A divider of 6 kohm and 31 kohm puts the cascode gate at 0.84 vdd, which brings M1's drain down toward the replica's at every corner, so the quiescent current follows the replica's ratio much more closely. An NMOS in the divider's foot, gated by vbias, turns the divider off in power-down, so idle.ipd_ua stays at nA. The replica's fingers went from 3 to 2.5 um (ratio 20) to set 240 degrees at tt. The mirror-drop version failed because the drop follows the resistor corner, which pushed ss_hot into triode, while the divider is ratiometric. The cost is headroom at the slow hot corners: lin.pout_dbm is 3.44 dBm at ss_hot and 3.40 dBm at ss_hot with low passives, where it was 3.94 and 3.91 dBm with the cascode gate at vdd.
