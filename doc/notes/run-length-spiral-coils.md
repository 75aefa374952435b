# Run lengths after the spiral coils

With the coils modelled as the kit's spirals and the networks retuned, a clean-clone `taskset -c 0,1 bash .ci/run` was on course for over 60 minutes: its signoff/cutsail.toml rows alone took 48 minutes on two cores, before the faults. Its model bench also failed at ss_cold, where the low-gain run at the linearity drive moved 0.118 dB in the half-run settling test at 60 ns (doc/notes/time-step-spiral-coils.md).

Cause: the model bench runs 18 transients of the whole circuit a corner, and CI runs it twice at every corner, for the model rows and for the fault input_fingers. Its stop times and those of gain, lin and h2 were set on the design with bare coils.

## Readings at earlier stops

We read the finished runs again as if they had stopped earlier, each with its bench's own settling test (`tclsh scripts/settling.tcl half STOPS TABLES`). The model bench's runs are those of `signoff sim signoff/cutsail.toml model` at all seven corners, the others from that CI run. The largest change is against the run's own end.

| runs | stop (ns) | refused | largest movement (dB) | largest change of output (dB) |
|---|---|---|---|---|
| model, every run that stopped at 60 ns but the low-gain linearity drive | 40 | 0 | 0.044 (lg_past1, ff_cold_passives_high) | 0.016 |
| model, the same | 30 | 2 | 0.054 | 0.030 |
| model, low-gain linearity drive, ss_cold | 60 | 1 | 0.118 | |
| the same run on to 200 ns | 120 | 0 | 0.034 | 0.002 from 200 ns |
| gain, both modes (14) | 40 | 0 | 0.0024 | 0.0015 |
| lin, the -20 dBm run (7) | 40 | 0 | 0.0023 | 0.0011 |
| h2, first step (30 samples at tt) | 40 | 0 | 0.0117 | 0.0047 |
| h2, final run (30) | 60 | 0 | 0.0091 | 0.0022 |

The h2 final run was left at 80 ns: at 60 ns its hd2_dbc moved by up to 0.18 dB (sample 19, near -68 dBc). lin's drive run keeps 80 ns, because at 60 ns its output moved by 0.009 dB.

## Changes

- Model bench: circuit runs stop at 40 ns, the low-gain run at the linearity drive at 120 ns, -30 dBm and the low-gain -20 dBm run at 30 ns as before, and the -20 dBm high-gain run, which sets every drive, at 80 ns.
- A model bench run that its settling test refuses is run once more, twice as long, and must then pass. With the fault input_fingers planted the stage is starved, and of its runs that reach past 40 ns, 18 of 77 read again at 40 ns were refused, at tt, ss_cold and ss_hot. signoff counts a row with no value at some corner as an error, not as the fault caught, so without the rerun the fault failed CI. With it every corner gives a value and the fault reads hg_lin_err_db 1.151, 1.412 and 1.360 dB at ss_cold, ss_hot and ss_hot_passives_low.
- gain: both runs 40 ns. lin: the -20 dBm run 40 ns. h2: the first step 40 ns.

## Figures before and after

Against the CI run before these changes (the same design), every figure of gain, lin, h2, sparam, idle and func moved by 0.0013 dB or less (linearity 3.67908 to 3.68036 dBm at ff_cold, hg_gain 13.3918 to 13.3906 dB at ff_cold), hd2_dbc by 0.009 dB at most (worst sample -53.4942 to -53.491 dBc) and the kick's decay by 0.11 dB/ns. The model figures against a model bench at 60 ns (six corners, ss_cold refused there) moved by 0.026 dB at most (lg_lin_err_db at ss_hot, 0.571 to 0.597 dB).

## The fault's run on one core

With the rerun in place, the two-core CI run of a clean clone of cf64279 passed but took 61.0 min (3661 s), over the hour. Its rows took 2466 s and its faults 19 min after them.

Cause: signoff runs each fault as one job. center_tap_bypassed ended in 16 s, and input_fingers then ran the model bench at the seven corners on one core, with the starved stage's longer reruns at tt, ss_cold and ss_hot, for 1126 s while the other core stood idle.

Fix: after its first run, which sets the drives, the model bench runs the other 17 circuit runs in two ngspice processes at once, each a deck of its own, split so that each simulates about the same time (380 and 350 ns). Each run sets its drive and mode and resets, so it reads the same in either deck: at tt the bench's output was the same to the last digit as before (`signoff sim signoff/cutsail.toml model --corner tt`, 128 s against 196 s in CI beside another corner). A rerun of refused runs is split the same way. In the two-core CI run of 40fb98b the fault took 776 s, the rows 2401 s and the whole run 54.0 min (3237 s), and values.csv of each configuration was the same, value for value, as in the runs of 83f0d73 and cf64279.
