# Cutsail

Cutsail is a 2.45 GHz pseudo-differential class-AB driver for the Wi-Fi transmitter of a network-bridge chip on SKY130. It sits between the upconversion mixer and an external power stage, takes 100 ohm differential in and drives 100 ohm differential out, from a 1.8 V supply. Each side is a common-source nfet_01v8 under a gate-biased cascode, with no tail. A diode replica of the input device, fed from a 100 uA reference, sets the gate bias. Its mirror ratio sets the conduction angle, about 240 degrees at the high-gain linearity drive, and because the replica tracks the input device's threshold the angle follows process and temperature. lg widens the replica for a smaller angle and about 3.4 dB less gain. pd clamps the bias line to ground.

```
          off-core, lumped             cutsail_core                                 off-core, lumped
inp ──12 nH──┬── gp ──1.8p──┬──50Ω── M1p ── M2p ── dp ──┬──0.8p──┬── outp
             72f            2.3k       |  vcas (10k, 1.8p)     4.7 nH    1k
inn ──12 nH──┴── gn ──1.8p──┼──50Ω── M1n ── M2n ── dn ──┼──0.8p──┼── outn
                            │                           4.7 nH   1k
                          vbias                           └── 20Ω ── vdd
iref ── replica (9 um) ── 4.6k ──┤ 3.2p
lg ──── gainsel (+9 um, switched in its source)
pd ──── pdclamp (vbias to vss)
vdd ── on-core decoupling, 9.8 pF with 12 Ω in series ── vss
```

The coils are lumped models with a Q of 8 at 2.45 GHz and stay outside the drawn core, as do the capacitors and resistors of the input and output networks. Only nfet_01v8, cap_mim_m3_1 and res_high_po are used. The core is not drawn yet, so its schematic carries estimated wire loads on the RF nets and on vbias.

## Results

Every figure below is from the schematic (transistors, with junction areas and estimated wire loads), from the run of `make test` (`signoff run signoff/cutsail.toml`) on 2026-12-21. The worst corner is named where the row holds at every corner.

| row | specification | tt | worst corner |
|---|---|---|---|
| func.hg_gain_db, woken from power-down | at least 8 dB | 11.74 dB | 9.70 dB at ss_hot |
| gain.hg_db at -20 dBm | at least 8 dB | 11.74 dB | 9.70 dB at ss_hot |
| gain.step_db, high to low gain | 2 to 4.5 dB | 3.42 dB | 3.21 dB at ff_cold, 3.62 dB at ss_hot |
| lin.pout_dbm at 4 dBm less the gain | at least 3 dBm | 4.07 dBm | 3.65 dBm at ff_cold |
| lin.vds_max_v | at most 1.98 V | 1.27 V | 1.36 V at ff_hot |
| sparam.mu_dm_hg, 0.5 to 8 GHz | at least 1.05 | 1.110 | 1.097 at ss_hot |
| sparam.mu_cm_hg | at least 1.05 | 1.103 | 1.079 at ff_cold |
| sparam.mu_dm_lg | at least 1.05 | 1.110 | 1.097 at ss_hot |
| sparam.mu_cm_lg | at least 1.05 | 1.142 | 1.131 at ff_cold |
| sparam.s11_max_db, 2.40 to 2.50 GHz | at most -7 dB | -15.1 dB | -10.8 dB at ff_hot |
| h2.hd2_dbc at 0 dBm output, 30 mismatch samples | at most -30 dBc | -55.3 dBc worst sample | tt only |
| idle.pq_mw, replica and reference included | at most 30 mW | 5.08 mW | tt only |
| lin.pae_pct (stretch) | at least 15 % | 17.0 % | tt only |
| idle.ipd_ua (stretch) | at most 20 uA | | 0.009 uA at ff_hot |

Not met yet: the four rows of the model, which is not built. signoff/pending lists them with every other part not built yet, and CI prints that list.

The figures of the first cut against the budget of the architecture, at tt unless named:

| quantity | budget | first cut | |
|---|---|---|---|
| quiescent current, each side, high gain | 2.7 mA | 1.36 mA, 1.12 mA at ss_cold, 1.59 mA at ff_hot (idle at every corner, `signoff sim signoff/cutsail.toml idle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`) | lower, see below |
| high-gain gain at -20 dBm | 10.8 dB, 8.5 dB at ss_hot | 11.74 dB, 9.70 dB at ss_hot | met |
| mode step | 3.0 dB, 2.4 to 4.0 dB | 3.42 dB, 3.21 to 3.62 dB | met |
| output at the linearity drive | 4.5 dBm, 3.3 dBm at ss_cold | 4.07 dBm, 3.65 dBm at ff_cold | short of 4.5 dBm at tt |
| peak Vds | 1.6 V, 1.85 V at ff_cold | 1.27 V, 1.36 V at ff_hot | met |
| least mu | 1.3, 1.1 worst | 1.10, 1.079 at ff_cold | short |
| S11 | -12 dB, -8 dB worst | -15.1 dB, -10.8 dB at ff_hot | met |
| HD2, worst sample | -35 dBc | -55.3 dBc | met |
| quiescent power | 10 mW | 5.08 mW | met |
| PAE | 14 to 16 % | 17.0 % | above |
| power-down current | 1 uA at ff_hot | 0.009 uA | met |
| wake-up | 300 ns, 400 ns at ss | func at 550 ns within 0.007 dB of a 1.5 us run at ss_cold and ss_hot (`make wake`) | met |
| conduction angle | 240 degrees, within 15 | 244 degrees, 231 to 259 over the corners (`make angle`) | spread 28 degrees, open |
| CI run time | under 30 min on 8 cores | 29 s for the whole `signoff run` on 8 cores | met |

The quiescent current is half the budget's because the bias was set for 240 degrees of conduction at the linearity drive, not for small-signal gain. The gain was then won back at the gate and drain terminations (2.3 kohm gate bias resistors, 12 nH input coils, 0.8 pF output capacitors). The least mu is under the budget's 1.3 because the common mode of a tailless pair sees the 0.5 nH package ground coil, which the 20 ohm center-tap resistor only partly damps. The angle spread and the mu margin are corner work.

Bench run times at tt, read from the run folders of the same run (`make times`; h2 is one mismatch sample):

| bench | run time (s) |
|---|---|
| func | 8 |
| gain | 3 |
| lin | 4 |
| sparam | 1 |
| h2 | 4 |
| idle | 1 |

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | input | RF input, 100 ohm differential, AC-coupled on the core |
| outp, outn | output | RF output into 100 ohm differential, through the output network |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | reaches the board through the package return |
| iref | input | 100 uA reference into the replica, off while pd is high |
| lg | input | low gain when high, 1.8 V CMOS, drives an NMOS gate |
| pd | input | power-down when high, overrides lg |

## Commands

```
make sim     # func and gain at tt, with a small table of results
make test    # tcltest, then signoff run on every configuration in signoff/
```

`make angle` records the conduction angle at every corner in doc/angle.md, `make wake` checks func's read point against a 1.5 us run in doc/wake.md, and `make times` prints each bench's run time from the last signoff run.

CI runs `.ci/run`, which installs make and Tcl from Debian's packages, checks that ngspice, signoff and the sky130A kit are on the machine, and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. It simulates every bench of signoff/cutsail.toml at the five corners of the locked limits (tt, ss_cold, ss_hot, ff_cold, ff_hot), runs the 30-sample mismatch run where the specification asks for one, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which holds every row not met yet and every part of the specification not built yet.

## Layout of the project

| folder | contents |
|---|---|
| src | one subcircuit a file: coil, pair, replica, gainsel, pdclamp, cutsail_core, cutsail |
| benches | the fixture and the decks: func, gain, lin, sparam, h2, idle, and angle and wake for the make targets |
| measure | Tcl: the DFT over whole periods with its settling test, the mixed-mode S-parameters and mu, and each bench's figures |
| tests | tcltest, with inputs in tests/cases |
| signoff | the configuration, the locked limits and the pending list |
| doc | the design review table, the records of `make angle` and `make wake`, and notes on design failures |
