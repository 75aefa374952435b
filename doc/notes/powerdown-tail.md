# Negative power-down current

The first idle bench asserted pd halfway through its run and read idle.ipd_ua = -0.12 uA at tt and -0.17 uA at ff_hot.

Cause: after pd the input devices turn off and the cascode nodes charge up through sub-uA leakage for a long time. The charge pushed through the cascodes' gate capacitance returns to vdd through the 10 kohm cascode gate resistor, so the vdd pin current was still a settling tail 40 ns later, not the leakage.

Fix: idle now runs a second transient held in power-down from its own operating point, and reads the pin currents there (9 nA at ff_hot). Each current is refused if it moved by more than 1 % plus 1 nA over the last 10 ns.
