# func read at 470 ns

func wakes the circuit from power-down at 50 ns and read its gain at 550 ns, against the window 100 ns earlier. At about 2 CPU-minutes a run it is the second longest bench, and CI runs it at the seven corners of signoff/cutsail.toml and the five of signoff/cutsail_core.toml.

Cause: 550 ns was chosen before the wake-up tail was known (doc/notes/wake-tail.md). We ran func at every corner with its record starting at 100 ns instead of 400 ns (a scratch copy, the deck otherwise the same) and read each run again at earlier stops with func's own settling test, the window 100 ns earlier:

```
signoff sim signoff/cutsail.toml func --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_passives_low,ff_cold_passives_high --out build/func_long
tclsh scripts/settling.tcl 100 400,420,440,450,460,470,480,500 build/func_long/spec/func/*/func.txt
```

| stop (ns) | runs refused | largest movement (dB) | largest change of gain (dB) |
|---|---|---|---|
| 400 | 3 | 0.123 | 0.011 |
| 420 | 3 | 0.074 | 0.006 |
| 440 | 0 | 0.045 | 0.004 |
| 450 | 0 | 0.035 | 0.003 |
| 460 | 0 | 0.027 | 0.002 |
| 470 | 0 | 0.021 | 0.002 |
| 480 | 0 | 0.017 | 0.001 |
| 500 | 0 | 0.010 | 0.001 |

Here the settling test decides, not the reading: the gain is within 0.011 dB of its 550 ns value already at 400 ns, where three corners still fail the test. The slow corners are the ones with slow passives (ss_hot, ss_cold and ff_cold with slow passives), where the movement falls by about e every 40 ns. At tt, ff_cold, ff_hot and ss_hot with fast passives the output moves under 0.007 dB at 450 ns.

Fix: func reads at 470 ns and still compares with the window 100 ns earlier. We kept 20 ns over the 450 ns at which every corner would pass, so that the worst movement (0.021 dB at ss_hot) stays under half the limit. func's post step now prints its movement, and `make wake` shows it beside each read. The record now covers tt, ss_cold, ss_hot, ff_cold and ff_cold with slow passives, and finds func at 470 ns within 0.0020 dB of a 1.5 us run (ss_hot). func read 12.5693 dB at tt and 10.5430 dB at ss_hot, against 12.5694 and 10.5447 dB at 550 ns, and took 124 s and 123 s against 142 s and 159 s.
