# Gain-select width against the mode step

The mode step shrinks as the high-gain bias rises, so the gainsel width was swept after the first re-bias to 50 input fingers. The sweep varied the fingers of the switched replica device (3 um each) and ran the gain bench and the idle bench in low gain at ff_hot and ss_hot (schematic, `signoff sim signoff/cutsail.toml gain idle --corner ff_hot,ss_hot --schematic`, with lg held high in a copy of the idle bench). The replica was then 3 fingers of 3 um.

| gainsel fingers | step at ff_hot (dB) | low-gain current a side at ff_hot (mA) | step at ss_hot (dB) | low-gain current a side at ss_hot (mA) |
|---|---|---|---|---|
| 1 | 1.46 | 1.82 | 1.43 | 1.39 |
| 2 | 2.55 | 1.54 | 2.62 | 1.15 |
| 3 | 3.45 | 1.33 | 3.60 | 0.99 |
| 4 | 4.24 | 1.19 | 4.45 | 0.87 |
| 5 | 4.89 | 1.08 | 5.18 | 0.78 |
| 6 | 5.56 | 0.98 | 5.87 | 0.71 |

The high-gain current was 2.33 mA a side at ff_hot and 1.78 mA at ss_hot, and three fingers put the step at least 0.9 dB inside the 2 to 4.5 dB window.

The divider on the cascode gate then made the step larger, because the low-gain current falls further below the knee where M1 leaves saturation. With the replica at 2.5 um fingers, three gainsel fingers gave 4.4 dB at tt and 4.7 dB at ss_hot, and two gave 2.8 to 3.5 dB over the corners (extracted core). The gainsel device is now two fingers of 3 um. gain.step_db on the extracted core is 2.78 dB at ff_cold with slow passives to 3.45 dB at ss_cold.
