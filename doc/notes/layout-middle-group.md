# Replica group width in the layout script

The layout script takes the replica's and the gainsel's finger counts as variables, but their middle group only fits the bias row below it up to about eight fingers. With the replica at 12 or 30 fingers, Magic's extraction joins vss, iref and vbias into one net, and with 6 fingers it extracts cleanly. The switch and clamp of the bias row sit at fixed places (0.2 um and 3.2 um from the middle) and the iref strap runs down from the whole group to the filter resistor, so a wider group lands on the bias row's wiring. We did not trace which shape makes the short.

The design uses five fingers (three of replica, two of gainsel), so nothing was changed. A planted bias slip could not be a wider replica for this reason; the second circuit fault in tests/faults/ shrinks the input devices instead, which the script draws cleanly.
