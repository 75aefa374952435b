# mu after the re-bias

With the input devices at 50 fingers and about 2 mA a side, sparam read mu_cm_hg = 1.067 at ff_cold (least near 4.5 GHz) and mu_dm_hg = 1.097 at ss_hot (at 0.5 GHz), both above the 1.05 limit but under the 1.10 we keep for extraction (schematic, `signoff sim signoff/cutsail.toml sparam --schematic` at the five corners).

Cause: the wider pair has more gm in common mode too, and the loop through the package ground coil is less damped by the 20 ohm center-tap resistor. At 0.5 GHz the output is a nearly lossless series capacitor into the feed coil, and at ss the 1 kohm shunts are at their highest.

Fix: the center-tap resistor went from 20 to 34 ohm (three of the 100 ohm units in place of five) and the output shunts from 1 kohm to 740 ohm. On the schematic mu_cm_hg is then 1.147 at ff_cold and mu_dm_hg 1.131 at ss_hot. The gain fell by 0.06 dB and lin.pout_dbm by 0.07 dB at ff_cold, the corner of least output.
