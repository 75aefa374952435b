# Short resistors fail Magic's poly rule

The first layout of the core failed Magic's full rules with twelve errors of P+ poly.1a (xhrpoly resistor width under 0.35 um) on the 100 ohm units, while KLayout's deck passed them.

Cause: the gate stability and decoupling resistors were 5.73 um wide and 0.5 um long. Magic's generator draws the resistor body 0.16 um shorter than its l, so 0.34 um remained, under the 0.35 um minimum.

Fix: those twelve resistors are 0.51 um long in the schematic and the layout, 96.5 ohm each instead of 95.9 ohm.
