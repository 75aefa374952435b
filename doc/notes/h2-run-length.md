# h2 steps shortened

h2 runs three transients a mismatch sample: -20 dBm for the gain, a step to 0 dBm output from that gain, and a final step from the gain of the first step, whose second harmonic is read. Each ran 80 ns, and CI runs 30 samples, so h2 was the second longest part of the rows after the model bench.

Cause: only the final run is read. The other two set drives, and each needs only as much accuracy as the final landing can use. We read the tables of 10 samples at tt again at earlier stops (`tclsh scripts/settling.tcl half 20,30,40 .../h2_small.txt`, and the same for h2_step.txt):

| run | stop (ns) | runs refused | largest movement (dB) | largest change of output (dB) |
|---|---|---|---|---|
| -20 dBm | 20 | 0 | 0.003 | 0.005 |
| -20 dBm | 30 | 0 | 0.003 | 0.003 |
| first step | 40 | 0 | 0.016 | 0.010 |
| first step | 60 | 0 | 0.013 | 0.003 |

An error in the -20 dBm gain is taken out by the second step, because the first step lands 0.06 to 0.21 dB short of 0 dBm anyway. An error in the first step goes straight into the final drive. At 60 ns the first step reads 0.0017 to 0.0034 dB low in every sample, because its output is still rising, and the final step itself undershoots by 0.007 to 0.016 dB because the gain falls with drive. The two errors have opposite signs.

Fix: the -20 dBm run stops at 20 ns and the first step at 60 ns. The final run is unchanged at 80 ns. Over the same 10 samples at tt the final output now lands 0.0037 to 0.0141 dB under 0 dBm, against 0.0070 to 0.0158 dB before, closer in every sample, and hd2_dbc moved by 0.002 dB at most (worst sample -54.3828 to -54.3827 dBc). Two samples at ss_hot land at -0.035 and -0.040 dBm, against -0.039 and -0.043, with hd2_dbc 0.010 dB apart at most. A sample takes 43 s of CPU at tt, against 67 s.

We also tried a first drive from the small-signal Sdd21 of a one-point .sp at f0 in place of the -20 dBm run, which saves one transient. Sdd21 sits about 0.25 dB over the gain near 0 dBm out, so the first step lands up to 0.27 dB short, and the final output landed up to 0.019 dB under 0 dBm against 0.016 dB before. It was dropped for that.
