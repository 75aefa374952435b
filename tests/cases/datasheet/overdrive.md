# Absolute maximum input, test input

Test input for tests/datasheet.test, written by hand. The numbers are made up
and no run of `make overdrive` gave them, at commit 0123456789ab. The least
safe input is at ff_cold, tt is still safe at the ceiling, and ss_hot falls
short of the aim.

| corner | highest safe input (dBm) | output there (dBm) | worst device | its peak Vds (V) | high-gain input P1dB (dBm) | past P1dB (dB) | 3 dB aim | runs |
|---|---|---|---|---|---|---|---|---|
| tt | above 15 | 9.14 | M2 (n side) | 1.766 | -10.00 | over 25.00 | met | 9 |
| ss_cold | -2.00 | 7.00 | M2 (p side) | 1.975 | -9.00 | 7.00 | met | 12 |
| ss_hot | -6.50 | 4.10 | M2 (p side) | 1.975 | -8.00 | 1.50 | **short by 1.50 dB** | 12 |
| ff_cold | -8.00 | 8.20 | M2 (n side) | 1.970 | -12.00 | 4.00 | met | 11 |
| ff_hot | -4.00 | 8.50 | M2 (n side) | 1.978 | -11.00 | 7.00 | met | 10 |
| ss_hot_passives_low | -3.00 | 4.00 | M2 (p side) | 1.971 | -7.00 | 4.00 | met | 10 |
| ff_cold_passives_high | -7.00 | 8.80 | M2 (p side) | 1.979 | -13.00 | 6.00 | met | 11 |

The text under the table is not read.
