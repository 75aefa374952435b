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

The figures under the table are not read. In the table below the 5 % share
is 20 degrees under the 1 % share, the clipped sinusoid 10 degrees under and
the drive angle 30 degrees under.

| corner | mode | above 1 % of peak (deg) | above 5 % of peak (deg) | clipped sinusoid of equal I1/I0 (deg) | drive angle 2 acos(-Vov/A) (deg) | fundamental I1 (mA) | DC I0 (mA) | Vth (V) | Vov (V) | gate amplitude A (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | HG | 200.0 | 180.0 | 190.0 | 170.0 | 8.00 | 6.00 | 0.730 | 0.060 | 0.400 |
| tt | LG | 190.0 | 170.0 | 180.0 | 160.0 | 8.00 | 6.00 | 0.730 | 0.020 | 0.650 |
| ss_cold | HG | 205.0 | 185.0 | 195.0 | 175.0 | 8.10 | 6.10 | 0.730 | 0.060 | 0.400 |
| ss_cold | LG | 185.0 | 165.0 | 175.0 | 155.0 | 8.10 | 6.10 | 0.730 | 0.020 | 0.650 |
| ss_hot | HG | 210.0 | 190.0 | 200.0 | 180.0 | 8.20 | 6.20 | 0.730 | 0.060 | 0.400 |
| ss_hot | LG | 180.0 | 160.0 | 170.0 | 150.0 | 8.20 | 6.20 | 0.730 | 0.020 | 0.650 |
| ff_cold | HG | 195.0 | 175.0 | 185.0 | 165.0 | 8.30 | 6.30 | 0.730 | 0.060 | 0.400 |
| ff_cold | LG | 195.0 | 175.0 | 185.0 | 165.0 | 8.30 | 6.30 | 0.730 | 0.020 | 0.650 |
| ff_hot | HG | 220.0 | 200.0 | 210.0 | 190.0 | 8.40 | 6.40 | 0.730 | 0.060 | 0.400 |
| ff_hot | LG | 200.0 | 180.0 | 190.0 | 170.0 | 8.40 | 6.40 | 0.730 | 0.020 | 0.650 |
| ss_hot_passives_low | HG | 215.0 | 195.0 | 205.0 | 185.0 | 8.50 | 6.50 | 0.730 | 0.060 | 0.400 |
| ss_hot_passives_low | LG | 175.0 | 155.0 | 165.0 | 145.0 | 8.50 | 6.50 | 0.730 | 0.020 | 0.650 |
| ff_cold_passives_high | HG | 190.0 | 170.0 | 180.0 | 160.0 | 8.60 | 6.60 | 0.730 | 0.060 | 0.400 |
| ff_cold_passives_high | LG | 170.0 | 150.0 | 160.0 | 140.0 | 8.60 | 6.60 | 0.730 | 0.020 | 0.650 |
