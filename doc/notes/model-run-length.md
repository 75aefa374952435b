# Model bench circuit runs at 60 ns

The model bench ran each of its 18 circuit transients for 80 ns, the length of the short benches. That made it the longest bench by far, and CI runs it twice at every corner, once for the model rows and once for the fault input_fingers.

Cause: the 80 ns was taken over from the short benches, never measured for these drives. We read the 126 circuit tables of a model run at all seven corners again as if each run had stopped earlier, each with the bench's own settling test (half the run) and against its own reading at 80 ns:

```
signoff sim signoff/cutsail.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_passives_low,ff_cold_passives_high -j 2 --out build/model_before
tclsh scripts/settling.tcl half 20,25,30,35,40,45,50,55,60,70 build/model_before/spec/model/*/circuit_*.txt
```

| stop (ns) | runs refused | largest movement (dB) | largest change of output (dB) | largest change of phase (deg) |
|---|---|---|---|---|
| 20 | 6 | 0.055 | 0.075 | 0.41 |
| 30 | 0 | 0.047 | 0.049 | 0.22 |
| 40 | 0 | 0.044 | 0.031 | 0.13 |
| 50 | 0 | 0.042 | 0.019 | 0.07 |
| 55 | 0 | 0.040 | 0.015 | 0.05 |
| 60 | 0 | 0.039 | 0.011 | 0.04 |
| 70 | 0 | 0.035 | 0.005 | 0.02 |

The settling test passes every run from 30 ns on, so the reading decides. The slowest runs are all at ff_cold with slow passives, worst in low gain at the linearity drive, where the output still falls with a time constant near 30 ns as the bias settles under drive. At every other corner the largest change at 60 ns is 0.008 dB (ss_cold). The -20 dBm high-gain run, whose gain sets the linearity drive, moves 0.0007 dB at 60 ns, which was enough to move the printed linearity drive by 0.001 dB.

Fix: the circuit runs stop at 60 ns, where the worst run reads 0.011 dB from its 80 ns value and moves 0.039 dB against the 0.05 dB limit. The -20 dBm high-gain run keeps its 80 ns, so the linearity drive and every fit drive stay exactly where they were. The model's own 18 runs also stay at 80 ns: they take under 3 s together.

A model run at all seven corners before and after (`signoff sim signoff/cutsail.toml model`, the same corners) prints every drive as before. The circuit's outputs moved by 0.011 dB at most, and 21 of the 28 model figures by under 0.001 dB. The largest change is hg_lin_err_db at ff_cold, 0.0707 to 0.0536 dB: readings that moved by 0.004 dB at most put the knee c one step of its grid lower (7.9e5 to 7.1e5), which moves the model's output at the linearity drive by 0.020 dB. Every other figure moved by 0.0072 dB at most. With the fault input_fingers planted, the bench at ss_hot still reads hg_lin_err_db = 2.691 dB against the 1 dB limit (2.690 dB before). The bench took 299 s at tt and 273 s at ss_hot, against 414 s and 373 s, and 178 s against 227 s at ss_hot with the fault.
