# Compression, test input

Test input for tests/datasheet.test, written by hand. The numbers are made up
and no run of `make compression` gave them. The low-gain rows are out of
order on purpose, and the model is not given at the highest high-gain drive.
The supply current and the PAE do not follow from the powers.

| mode | drive (dBm) | extracted output (dBm) | extracted gain (dB) | extracted phase (deg) | supply current (mA) | PAE (%) | model output (dBm) | model gain (dB) | model phase (deg) |
|---|---|---|---|---|---|---|---|---|---|
| HG | -30 | -10.00 | 20.00 | 170.0 | 10.00 | 0.01 | -10.00 | 20.00 | 175.0 |
| HG | -20 | 0.00 | 20.00 | 175.0 | 10.10 | 0.10 | 0.00 | 20.00 | 178.0 |
| HG | -10 | 9.00 | 19.00 | -175.0 | 11.00 | 1.00 | 9.50 | 19.50 | -178.0 |
| HG | 0 | 15.00 | 15.00 | -170.0 | 20.00 | 10.00 | 15.50 | 15.50 | -172.0 |
| HG | 4 | 16.00 | 12.00 | -160.0 | 25.00 | 12.00 | past the fit | | |
| LG | -10 | 7.00 | 17.00 | 10.0 | 9.00 | 0.50 | 7.00 | 17.00 | 12.0 |
| LG | -30 | -13.00 | 17.00 | 0.0 | 8.00 | 0.01 | -13.00 | 17.00 | 0.0 |
| LG | -20 | -3.00 | 17.00 | 5.0 | 8.10 | 0.05 | -3.00 | 17.00 | 6.0 |
| LG | 0 | 14.00 | 14.00 | 20.0 | 18.00 | 9.00 | 14.50 | 14.50 | 24.0 |

| mode | extracted input P1dB (dBm) | extracted output P1dB (dBm) | model input P1dB (dBm) | model output P1dB (dBm) |
|---|---|---|---|---|
| HG | -10.00 | 9.00 | -9.00 | 10.00 |
| LG | -5.00 | 11.00 | -4.00 | 12.00 |
