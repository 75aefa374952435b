# Conduction angle, test input

Test input for tests/datasheet.test, written by hand. The numbers are made up
and no run of `make angle` gave them.

| corner | mode | gain at -20 dBm (dB) | input P1dB (dBm) | output P1dB (dBm) | angle (deg) | peak current (mA) | runs |
|---|---|---|---|---|---|---|---|
| tt | HG | 20.00 | -10.00 | 9.00 | 200.0 | 10.00 | 1 |
| tt | LG | 17.00 | -5.00 | 11.00 | 190.0 | 12.00 | 1 |
| ss_cold | HG | 18.00 | -9.00 | 8.00 | 205.0 | 9.00 | 1 |
| ss_cold | LG | 15.00 | -4.00 | 10.00 | 185.0 | 11.00 | 1 |
| ss_hot | HG | 15.00 | -8.00 | 6.00 | 210.0 | 8.00 | 1 |
| ss_hot | LG | 12.00 | -3.00 | 8.00 | 180.0 | 10.00 | 1 |
| ff_cold | HG | 25.00 | -12.00 | 12.00 | 195.0 | 14.00 | 1 |
| ff_cold | LG | 22.00 | -7.00 | 14.00 | 195.0 | 16.00 | 1 |
| ff_hot | HG | 22.00 | -11.00 | 10.00 | 220.0 | 13.00 | 1 |
| ff_hot | LG | 19.00 | -6.00 | 12.00 | 200.0 | 15.00 | 1 |
| ss_hot_passives_low | HG | 16.00 | -7.00 | 8.00 | 215.0 | 7.00 | 1 |
| ss_hot_passives_low | LG | 13.00 | -2.00 | 10.00 | 175.0 | 9.00 | 1 |
| ff_cold_passives_high | HG | 24.00 | -13.00 | 10.00 | 190.0 | 15.00 | 1 |
| ff_cold_passives_high | LG | 21.00 | -8.00 | 12.00 | 170.0 | 17.00 | 1 |

The figures under the table are not read.
