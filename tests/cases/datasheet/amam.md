# Model P1dB, test input

Test input for tests/datasheet.test, written by hand. The numbers are made up
and no run of `make amam` gave them.

| corner | mode | model input P1dB (dBm) | model output P1dB (dBm) | extracted input P1dB (dBm) | extracted output P1dB (dBm) |
|---|---|---|---|---|---|
| tt | HG | -10.50 | 8.50 | -10.00 | 9.00 |
| tt | LG | -5.50 | 10.50 | -5.00 | 11.00 |
| ss_cold | HG | -9.50 | 7.50 | -9.00 | 8.00 |
| ss_cold | LG | -4.50 | 9.50 | -4.00 | 10.00 |
| ss_hot | HG | -8.50 | 5.50 | -8.00 | 6.00 |
| ss_hot | LG | -3.50 | 7.50 | -3.00 | 8.00 |
| ff_cold | HG | -12.50 | 11.50 | -12.00 | 12.00 |
| ff_cold | LG | -7.50 | 13.50 | -7.00 | 14.00 |
| ff_hot | HG | -11.50 | 9.50 | -11.00 | 10.00 |
| ff_hot | LG | -6.50 | 11.50 | -6.00 | 12.00 |
| ss_hot_passives_low | HG | -7.50 | 7.50 | -7.00 | 8.00 |
| ss_hot_passives_low | LG | -2.50 | 9.50 | -2.00 | 10.00 |
| ff_cold_passives_high | HG | -13.50 | 9.50 | -13.00 | 10.00 |
| ff_cold_passives_high | LG | -8.50 | 11.50 | -8.00 | 12.00 |
