# Mismatch, test input

Test input for tests/datasheet.test, written by hand. The numbers are made up
and no run of `make mismatch` gave them, at commit 0123456789ab.

| figure | samples | mean | sigma | worst | limit | samples that miss |
|---|---|---|---|---|---|---|
| h2.hd2_dbc | 100 | -60.00 | 5.00 | -40.00 (seed 7) | at most -30 dBc | 0 |
| gain.hg_db | 100 | 20.000 | 1.000 | 17.000 (seed 8) | at least 8 dB | 0 |
| gain.step_db | 100 | 3.000 | 0.500 | **5.000 misses** (seed 9) | 2 to 4.5 dB | 1 |
