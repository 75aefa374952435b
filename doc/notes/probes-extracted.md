# Inner probes lost on the extracted core

With the layout key set, every lin run on the extracted core stopped with `no such vector xdut.xcore.xpair.cp`, so linearity, device_stress and pae would have been void.

Cause: the extracted core is flat, and its inner nets are named after the schematic's path with underscores (xpair_cp). signoff renames a probe such as v(xdut.xpair.cp) where the deck instantiates the drawn cell itself, but the benches reach the core through cutsail, one level up, and that name was left as written.

Fix: the nets that lin probes (the cascode nodes cp and cn, the gainsel switch node sw and the divider foot casb) are nets of cutsail_core itself, ports of the subcircuits below it, and are labelled in the layout's top cell. v(xdut.xcore.cp) then names the same net in the schematic and in the extracted core.
