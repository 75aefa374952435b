# Two tones, test input

Test input for tests/datasheet.test, written by hand. The numbers are made up
and no run of `make twotone` gave them, at commit 0123456789ab. The lowest
drive is not the first row.

| mode | drive per tone (dBm) | output per tone (dBm) | IM3 (dBc) | OIP3 (dBm) |
|---|---|---|---|---|
| HG | -20 | 0.00 | -40.00 | 20.00 |
| HG | -30 | -10.00 | -60.00 | 20.00 |
| LG | -30 | -13.00 | -70.00 | 22.00 |
| LG | -20 | -3.00 | -50.00 | 22.00 |
