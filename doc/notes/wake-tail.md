# Slow wake-up after the re-bias

After the cascode divider and the narrower replica went in, func refused its own run at ss_hot and at ff_cold with slow passives: the gain still moved 0.055 dB between 450 and 550 ns (extracted core, `signoff sim signoff/cutsail.toml func`).

Cause: on waking, the replica charges not only the 3.2 pF filter capacitor but also both coupling MIMs, 1.8 pF each, through the gate bias resistors. With the 5 kohm filter resistor and the replica's own 1/gm this is a time constant near 50 ns, and the narrower replica at ss_hot has the largest 1/gm. The tail was already there on the schematic (0.035 dB between 450 and 550 ns).

Fix: the filter resistor went from 5 to 3 kohm. func at ss_hot then moves 0.003 dB between the two windows, and `make wake` finds func within 0.0003 dB of a 1.5 us run at ss_cold and ss_hot.
