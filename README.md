# Cutsail

Cutsail is a 2.45 GHz pseudo-differential class-AB driver for the Wi-Fi transmitter of a network-bridge chip on SKY130. It sits between the upconversion mixer and an external power stage, takes 100 ohm differential in and drives 100 ohm differential out, from a 1.8 V supply. Each side is a common-source nfet_01v8 of 50 fingers under a cascode of the same size, with no tail. A diode replica of the input device, three fingers of 2.6 um fed from a 100 uA reference, sets the gate bias at a mirror ratio of 19.2, about 2.0 mA a side. The ratio is sized so that the input device conducts for 240 degrees at the high-gain P1dB drive, and because the replica tracks the input device's threshold, the angle follows process and temperature. Every angle quoted here is the share of the period in which the input device's drain current is above 1 % of its peak, the definition the bias is sized to; doc/angle.md also gives the share above 5 % and the angle of the clipped sinusoid with the same ratio of fundamental to DC current, which read differently. The cascode gates sit at 0.84 vdd, from a divider that vbias switches off in power-down, which keeps the input device's drain near the replica's and so holds the current to the replica's ratio over the corners. lg switches two more fingers in beside the replica, for a smaller angle and 2.9 to 3.5 dB less gain. pd clamps the bias line to ground.

```
          off-core, lumped               cutsail_core (drawn)                          outnet (drawn), coils lumped
inp ──5.79 nH── gp ──┬──1.8p──┬──50Ω── M1p ── M2p ── dp ──┬──────┬──0.89p──┬── outp
                   138f       2.4k      |  vcas: 6k from vdd, 31k to ground    │      160f       740Ω
inn ──5.79 nH── gn ──┴──1.8p──┼──50Ω── M1n ── M2n ── dn ──┼──────┴──0.89p──┼── outn
                              │          (divider foot switched by vbias)  feed spiral 5.79 nH
                            vbias                                          center tap ct ── 34Ω ── vdd
iref ── replica (3 x 2.6 um) ── 3k ──┤ 3.2p
lg ──── gainsel (+2 x 3.12 um, switched in its source)
pd ──── pdclamp (vbias to vss)
vdd ── on-core decoupling, 9.4 pF with 12 Ω in series ── vss
```

Only the coils are outside the drawn cells: the two input coils and the center-tapped feed spiral. Each is a lumped model in src/coil.sp that takes the capacitances and resistances of the kit spiral nearest at or above its inductance (sky130_fd_pr__ind_03_90, ind_05_125 or ind_05_220), with its series loss set so that the whole model reads a Q of 8 at 2.45 GHz, and each resonates at or above 4.9 GHz (next section). The 138 fF input capacitor across the gates is drawn in cutsail_core. outnet is the drawn part of the output network, a leaf cell beside cutsail_core. It holds the two 0.89 pF output capacitors, the 160 fF drain tuning capacitor across the drains, the two 740 ohm shunts and the 34 ohm center-tap resistor from vdd to ct, the center tap of the feed spiral that supplies both drains. The benches simulate both cells extracted. Only nfet_01v8, cap_mim_m3_1 and res_high_po are used.

## Coils

Magic extracts no inductance, so each coil is a lumped model in src/coil.sp, with the design's inductance and the parasitics of the kit spiral nearest at or above it: sky130_fd_pr__ind_03_90 (two 0.76 nH halves), ind_05_125 (two 2.9 nH halves) or ind_05_220 (two 4.96 nH halves), from the kit's spice library. The model copies the kit's topology: the capacitance across the ends with its series resistance, and a capacitance from each end to vss through the substrate resistance. The series loss is then solved so that the whole model, one end grounded, reads a Q of 8 at 2.45 GHz, as the specification asks. For a 5.79 nH coil that is 7.2 ohm, about 0.64 of a bare coil's, because the parasitics already add loss. The feed is one spiral with a center tap (coilct), modelled from the pair's total inductance with half the loss in each half and no coupling between the halves, as in the kit's models.

The self-resonance is where the whole model's reactance crosses zero with one end grounded. The substrate capacitors sit behind kilohms, so grounding them directly would put it far too low. With ind_05_220's parasitics any coil above 5.79 nH resonates under 4.9 GHz, twice the carrier, so no coil of Cutsail is larger than ind_05_125's 5.79 nH. The coils bench (benches/coils.sp) prints every coil's self-resonance and Q, and two rows of signoff/cutsail.toml hold them: coil_self_resonance at 4.9 GHz or more, coil_q within 7.99 to 8.01.

| coil | file | inductance | kit parasitics | self-resonance | Q at 2.45 GHz | acts as, at 2.45 GHz |
|---|---|---|---|---|---|---|
| input coils, inp to gp and inn to gn | src/cutsail.sp | 5.79 nH each | ind_05_125 | 6.51 GHz | 8.00 | 6.70 nH |
| feed spiral, dp to dn, center tap ct | src/cutsail.sp | 5.79 nH in all | ind_05_125 | 6.51 GHz | 8.00 | 6.70 nH |

The self-resonance and Q are from the coils bench (`signoff sim signoff/cutsail.toml coils --corner tt`), the effective inductance from the same model's reactance. The coils are ideal in temperature and process, so every corner reads the same.

## Layout

![cutsail_core layout](doc/layout.png)

layout/cutsail_core.tcl draws cutsail_core in Magic from the kit's device generators. It takes 27,537 um2, the figure cutsail_core.area_um2 of the LVS check in `signoff run signoff/cutsail_core.toml --only drc,lvs,pex,lef` on commit dc260af (2026-12-22), and the same in the two-core CI run of 83f0d73 with the larger input capacitor. The input devices sit in one row, interdigitated p n n p outwards from the middle and mirrored, so both sides share a centroid, with dummies at both ends; the replica and the gainsel fingers sit at that centroid in the same row. The cascodes take the same slots in the row above. The coupling MIMs, bias and gate resistors, the cascode gate divider and its MIM, the replica filter, the clamp, the switch and the supply decoupling surround them, with substrate taps. The nine ports are pins on metal, each made a port in the subcircuit's order, and the nets that benches probe (cp, cn, sw, casb, vbias) and the gate nodes are labelled in the top cell. Drain, source and vss wires are sized for 20 mA of peak drain current a side as if it were DC, the largest peak at P1dB in doc/angle.md. `make layout` writes the GDS and the LEF abstract (build/layout/cutsail_core.lef, nine PINs and the rest as obstruction) under build/, and doc/layout.png is written from the GDS by layout/png.py (`make layout-png`).

The input capacitor is drawn as two halves of 10.2 x 3.2 um (69 fF each) in antiparallel, stacked on the axis above the cascode row so that each gate has one top plate and one bottom plate. gp and gn reach them on metal5 bridges that are mirror images of each other. Each bridge rises from its coupling MIM's top plate, crosses its own side's drain bus and runs in to the capacitor 2.6 um above the dn bus. At that height the dn bus couples 0.56 fF into gp and dp 0.06 fF into gn (Magic's extraction of the drawn core). The wiring adds about 7.7 fF between the gates and 12 to 13 fF from each gate to ground, which the capacitor's size takes into account.

signoff/cutsail_core.toml (kind analog) holds the core to zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match in netgen, a LEF that signoff's lef check finds true of the layout, and function_extracted at every corner. 
layout/outnet.tcl draws outnet (2,722 um2, outnet.area_um2 of its LVS check) from the same generators, mirrored about the pair's axis. The dp output capacitor is placed on the left and the dn one on the right, each with its top plate on the drain and its bottom plate on the output, which runs down on metal3 with the shunt beside it. The drain tuning capacitor sits on the axis under them, as two halves of 12.5 x 3 um in antiparallel like the core's input capacitor, each side reaching its top plate and the other half's bottom plate on one metal4 spine that rises into its output capacitor's top plate. The halves are wide and low because the kit wants 1.2 um between MIM bottom plates and from a bottom plate to other metal3, and square halves left no room above the vss pad. The three center-tap resistors sit on the axis above the capacitors, with vdd on their upper pads and ct on their lower pads, and ct runs down between the capacitors on metal4. A substrate tap strip under the shunts carries vss. The drain and output lines are 4 um wide for the 20 mA peak, and so is the center-tap lead, which carries the DC of both sides (about 8 mA at the linearity drive). The script writes the GDS and the LEF abstract, build/layout/outnet.lef, in which every port is a pin.

| outnet pin | layer | place |
|---|---|---|
| dp, dn | metal4 | left and right edges, on the capacitors' top plates |
| ct | metal4 | on the axis, between the capacitors |
| outp, outn | metal3 | bottom edge, under each capacitor |
| vdd | metal4 | top, over the center-tap resistors |
| vss | metal3 | bottom edge, on the axis |

signoff/cutsail_core.toml (kind analog) holds the core to zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match in netgen, and function_extracted at every corner. signoff/outnet.toml holds outnet to the same DRC and LVS, signoff's LEF check, and the row output_network_loss at every corner: the loss from the drains into the 100 ohm differential load at 2.45 GHz, with the feed spiral, which reads 1.30 to 1.74 dB extracted (worst at ff_cold). signoff/cutsail.toml runs every row of the whole circuit with both cells extracted from these layouts.

## Model

model/cutsail.va is a narrowband envelope model of the whole circuit in Verilog-A, for system work at one corner. It takes the input's squared envelope from the input voltage v and its quadrature, u = v^2 + (dv/dt / w0)^2 with w0 at 2.45 GHz, and drives the output with G(u) (v cos phi(u) + dv/dt / w0 sin phi(u)), a copy of the carrier scaled by the gain G and advanced by the AM-PM phi. Both are smooth in u:

```
ln G(u) = a0 + a1 u + a2 u^2 - a3 ln(1 + c u^3)
phi(u)  = b0 + b1 u + b2 u^2 + b3 ln(1 + c u^3)
```

The u and u^2 terms carry the expansion of class AB and the logarithm the compression, which bends over at the knee c. With no square root and no division by a signal, the model is regular at zero drive, where ngspice finds its operating point. Each mode has its own nine parameters, and lg and pd switch between them as they switch the circuit, at half the supply. The input is 100 ohm differential and the output is the voltage into a matched 100 ohm load, from twice that behind 100 ohm. `make model` compiles it with OpenVAF to build/model/cutsail.osdi, which ngspice loads with `osdi` in its .spiceinit.

The model bench (`measure/model.tcl`, a command bench of signoff/cutsail.toml) fits the model at each corner to the whole circuit with cutsail_core and outnet extracted from their layouts. A command bench's $SIGNOFF_NETLIST holds only the cells in its `cell` key, so the bench lists both, and it stops if either is missing. It first runs the circuit at -20 dBm in high gain, which sets the linearity drive (4 dBm less that gain). It then runs both modes at -30 dBm, which fixes the gain and the mode step, at two drives between -20 dBm and the linearity drive, and at four drives past the linearity drive (2.5 to 10 dB past it in high gain, 3.5 to 14 dB in low gain, because low gain compresses about 4 dB later). No fit drive lies within 0.5 dB of either checked drive, and the bench prints them. The -30 dBm point is weighted ten to one, the knee c is taken from a grid of 20 a decade, and the other coefficients by least squares. The bench then runs the fitted model at every drive and prints the model's output error at -20 dBm and at the linearity drive in both modes, as magnitudes. Its 18 transients of the whole circuit take about 2 minutes a corner alone on two cores (128 s at tt, `signoff sim signoff/cutsail.toml model --corner tt` on 40fb98b) and about 4 in CI, where two corners share the two cores: the first, at -20 dBm, runs 80 ns, and the other 17 then run in two ngspice processes at once, split so that each simulates about the same time; the low-gain run at the linearity drive runs 120 ns, because its bias creeps for about 100 ns at ss_cold, and the others 30 or 40 ns, each passing the bench's settling test (doc/notes/run-length-spiral-coils.md).

Outside its fit drives the model is not trusted, and the records never run it past its highest fit drive. It has no memory at the envelope, so two-tone products hold only as far as the circuit has none at the beat frequency. It carries no harmonics, noise or supply current, and its input is an exact 100 ohm, where the circuit's S11 is -8.3 dB at worst.

## Results

Every figure below is from the whole circuit with cutsail_core and outnet extracted from their layouts (capacitance only) and the coils as the lumped spiral models above, or from the model fitted to it. They come from the run of `taskset -c 0,1 bash .ci/run` on a clean clone of commit 40fb98b on 2026-12-22, in which all three configurations read SIGNOFF PASS (signoff/cutsail.toml spec 20 of 20 and both faults caught; signoff/cutsail_core.toml and signoff/outnet.toml). Its values.csv of each configuration is the same, value for value, as those of the two-core CI runs of 83f0d73 and cf64279 on the same design, and of fe0d8a5, after a tidying of the model bench's code. The worst corner is named where the row holds at every corner; the seven corners are the five locked ones and the two passives crossings of signoff/cutsail.toml (ss_hot_passives_low, ff_cold_passives_high). [doc/datasheet.md](doc/datasheet.md) has not been rerun since the coils were modelled as spirals and still gives the design with bare coils (signoff/pending).

| row | specification | tt | worst corner |
|---|---|---|---|
| func.hg_gain_db, woken from power-down | at least 8 dB | 11.05 dB | 8.82 dB at ss_hot |
| gain.hg_db at -20 dBm | at least 8 dB | 11.04 dB | 8.82 dB at ss_hot |
| gain.step_db, high to low gain | 2 to 4.5 dB | 3.20 dB | 2.89 dB at ff_cold_passives_high, 3.53 dB at ss_cold |
| lin.pout_dbm at 4 dBm less the gain | at least 3 dBm | 3.89 dBm | 3.50 dBm at ss_hot_passives_low |
| lin.vds_max_v | at most 1.98 V | 1.31 V | 1.45 V at ff_cold |
| sparam.mu_dm_hg, 0.5 to 8 GHz | at least 1.05 | 1.096 | 1.076 at ss_hot |
| sparam.mu_cm_hg | at least 1.05 | 1.211 | 1.211 at tt |
| sparam.mu_dm_lg | at least 1.05 | 1.094 | 1.075 at ss_hot |
| sparam.mu_cm_lg | at least 1.05 | 1.212 | 1.212 at tt |
| sparam.s11_max_db, 2.40 to 2.50 GHz | at most -7 dB | -9.31 dB | -8.33 dB at ss_hot_passives_low |
| h2.hd2_dbc at 0 dBm output, 30 mismatch samples | at most -30 dBc | -53.49 dBc worst sample (sample 20) | tt only |
| idle.pq_mw, replica and reference included | at most 30 mW | 7.40 mW | tt only |
| lin.pae_pct (stretch) | at least 15 % | 14.72 %, not met | tt only |
| idle.ipd_ua (stretch) | at most 20 uA | | 0.016 uA at ff_hot |
| model.hg_small_err_db, model against extracted | at most 1 dB | 0.029 dB | 0.029 dB at tt |
| model.hg_lin_err_db | at most 1 dB | 0.182 dB | 0.182 dB at tt |
| model.lg_small_err_db | at most 1 dB | 0.006 dB | 0.017 dB at ff_cold |
| model.lg_lin_err_db | at most 1 dB | 0.117 dB | 0.597 dB at ss_hot |
| coils.srf_ghz, every coil (project's own) | at least 4.9 GHz | 6.51 GHz | 6.51 GHz, every corner |
| coils.q, every coil (project's own) | 7.99 to 8.01 | 8.00 | 8.00, every corner |
| lin.kick_decay_db_ns, common-mode kick under drive (project's own) | at least 20 dB/ns | 81.7 dB/ns | 60.4 dB/ns at ss_hot |
| cutsail_core func.hg_gain_db (function_extracted) | at least 8 dB | 11.07 dB | 8.90 dB at ss_hot |
| outnet.loss_db (outnet, project's own) | at most 1.85 dB | 1.49 dB | 1.74 dB at ff_cold |

The common mode rings at no frequency after the kick at any corner: the response at ct dies as an exponential, 60 to 104 dB/ns, so the row holds it far from a ring at 2.6 GHz with a Q of 3.5, which would read 20 dB/ns. Not met: the stretch row pae, 0.28 % short at tt, which is printed, gates nothing and stands in signoff/pending. The coils cost about 1.8 dB of gain at tt against the bare coils of the landed design (12.80 dB), because a 5.79 nH series coil steps the source up less than the 10 nH one did, and the smaller feed spiral loses more. The gain row at ss_hot keeps 0.82 dB and the linearity row 0.50 dB.

Every large-signal figure here is from transients at a 64th of a period. With the spiral coils' parasitics these readings move with the step (lin.pout_dbm at tt 3.87 dBm at T/64, 4.03 dBm at T/256), finer steps reading higher, so the output rows are judged on the low side (doc/notes/time-step-spiral-coils.md).

The figures against the budget of the architecture, at tt unless named:

| quantity | budget | now | |
|---|---|---|---|
| quiescent current, each side, high gain | about 2.2 mA | 1.98 mA, 2.40 mA at ff_hot (idle) | met |
| high-gain gain at -20 dBm | 10.8 dB, 8.5 dB at ss_hot | 11.04 dB, 8.82 dB at ss_hot | met |
| mode step | 3.0 dB, 2.5 to 4.0 dB | 3.20 dB, 2.89 to 3.53 dB | met |
| output at the linearity drive | 4.5 dBm, 3.3 dBm at ss_cold | 3.89 dBm, 3.50 dBm at ss_hot_passives_low | short of 4.5 dBm at tt |
| peak Vds | 1.6 V, 1.85 V at ff_cold | 1.31 V, 1.45 V at ff_cold | met |
| least mu | 1.3, 1.1 worst | 1.094, 1.075 at ss_hot (differential) | short of 1.3 at tt and of 1.1 at ss_hot |
| S11 | -12 dB, -8 dB worst | -9.31 dB, -8.33 dB worst | short of -12 dB at tt |
| HD2, worst sample | -35 dBc | -53.49 dBc | met |
| quiescent power | 10 mW | 7.40 mW | met |
| PAE | 14 to 16 % | 14.72 % | met |
| power-down current | 1 uA at ff_hot | 0.016 uA | met |
| wake-up | 300 ns, 400 ns at ss | doc/wake.md is from the design with bare coils and not rerun (signoff/pending) | not rerun |
| conduction angle at the high-gain P1dB drive, 1 % share | 240 degrees, within 15 | 232.0 degrees at tt, 226.5 to 244.5 over the corners (`make angle`, doc/angle.md, extracted) | met |
| conduction angle at the low-gain P1dB drive, 1 % share | under the high-gain angle | 210.5 to 217.8 degrees, under it at every corner | met |
| CI run time | under 30 min on 8 cores, under 120 min on 2 | 54.0 min (3237 s) for the whole `bash .ci/run` pinned to 2 cores on a clean clone of 40fb98b, 55.9 min (3351 s) on fe0d8a5 | met |

The output at the linearity drive stays under the budget because the stage there is flat rather than expanding. The least mu is now set by the differential mode at 8 GHz, where the drain tuning capacitor leaves the output port nearly lossless, and the input match is held a little off (-9.3 dB at tt) on purpose, because a 5.79 nH coil into the gates' high real part gives more gain unmatched than matched (doc/notes/kit-spiral-coils.md). The common mode, which the 0.5 nH package ground coil used to limit, now reads 1.21 at worst. doc/notes/ keeps the design failures met on the way, with their causes and fixes, and doc/design_review.rst the review of the plan with the run that covers each finding.

Bench run times at tt, read from the run folders of the same two-core CI run (`make times`; h2 is one mismatch sample). They are wall times with the three configurations sharing the two cores, so a bench that ran beside another reads up to twice its CPU time (func ran beside the core's own func).

| bench | run time (s) |
|---|---|
| coils | 0 |
| func | 291 |
| gain | 48 |
| lin | 31 |
| sparam | 3 |
| h2 | 34 |
| idle | 13 |
| model | 226 |

Magic extracts each finger as its own device, 218 transistors in the core against the schematic's 35, which sets these times. The model bench runs 18 transients of the whole circuit a corner, and the fault that it catches runs it again at every corner. On the design with bare coils the whole run took 84.5 min pinned to two cores, and three cuts in run length brought it to about 66 min (an estimate, doc/notes/model-run-length.md, doc/notes/func-run-length.md, doc/notes/h2-run-length.md). With the spiral coils a run was on course for over 60 min, and a fourth cut (doc/notes/run-length-spiral-coils.md) shortened the model bench's circuit runs to 40 ns with one rerun, twice as long, of any run still settling, and gain's runs, lin's -20 dBm run and h2's first step to 40 ns. Every figure moved by 0.0013 dB or less, hd2_dbc by 0.009 dB and the model figures by 0.026 dB at most. The whole run then took 53.1 min on two cores (83f0d73). The next, with the model bench's rerun, took 61.0 min, 19 of them in the faults, where signoff runs each fault as one job and the fault input_fingers ran the model bench at the seven corners on one core for 1126 s. The model bench now runs its circuit runs in two ngspice processes at once, which cut that fault to 776 s and the whole run to 54.0 min (40fb98b), every figure the same (doc/notes/run-length-spiral-coils.md). ngspice's KLU solver was tried earlier and not taken (doc/notes/klu-solver.md).

## Records

| record | command | netlist | content |
|---|---|---|---|
| doc/angle.md | `make angle` | extracted core | P1dB drive, output P1dB and M1's conduction angle at every corner, both modes, as the share above 1 % of the peak, the share above 5 % and the clipped sinusoid of equal I1/I0 |
| doc/overdrive.md | `make overdrive` | extracted core | the absolute maximum input: at every corner the highest high-gain input at which every device's peak Vds stays at or under 1.98 V, with its margin past the P1dB of doc/angle.md against an aim of 3 dB |
| doc/wake.md | `make wake` | extracted core | func's 470 ns gain and its own settling movement against a 1.5 us run at tt, ss_cold, ss_hot, ff_cold and ff_cold_passives_high |
| doc/crossings.md | `make crossings` | extracted core | gain, lin, sparam and idle at the supply crossings (ss at 1.98 V, ff at 1.62 V, tt at both) and the passives crossings |
| doc/mismatch.md | `make mismatch` | schematic | 200 mismatch samples at tt of h2 and of gain, with mean, sigma and worst |
| doc/amam.md | `make amam` | model, fitted to the extracted core | the model's AM-AM and AM-PM at every corner in both modes, from 30 dB under its P1dB to 3 dB past it, its P1dB beside the extracted one of doc/angle.md, and the model bench's figures |
| doc/twotone.md | `make twotone` | model, fitted at tt | IM3 and OIP3 in both modes, tones at 2.445 and 2.455 GHz |
| doc/compression.md | `make compression` | extracted core and model at tt | the whole circuit from -30 to 4 dBm in 1 dB steps, both modes, with the supply current and PAE at each drive, beside the model at the same drives |
| doc/datasheet.md | `make datasheet` | all of the above | every figure with its minimum, typical and maximum over the corners, from the last signoff run and the records, with plots |

Of these only doc/angle.md has been run again since the coils were modelled as the kit's spirals. The others, and the datasheet, still describe the design with bare coils, and signoff/pending lists them.

The angle, absolute-maximum and compression records name their run by its commit and corners. `make angle` and `make overdrive` take their corners from CORNERS_ANGLE and CORNERS_OVERDRIVE (all seven unless given, for example `make overdrive CORNERS_OVERDRIVE=tt,ff_cold JOBS=2`), and a record of fewer corners says that it is partial. The datasheet refuses a record that lacks a corner.

The absolute-maximum search starts at the linearity drive, steps the input up 3 dB a run until some device's peak Vds over the whole run passes 1.98 V, and then halves the bracket until it is under 0.1 dB, in at most 16 runs. A corner still safe at 15 dBm is given as above 15 dBm. A search that ends without a bracket, or a run that fails, fails the bench. The record reads each corner's P1dB from doc/angle.md, so `make angle` is run first, and it says so when the angle record is from another commit.

The mismatch record runs on the schematic, where each input device is one instance of 50 fingers, because 200 samples on the extracted core would take about 40 minutes on 8 cores. The 30 samples of the second_harmonic row in CI run on the extracted core, where each finger has its own mismatch draw.

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | input | RF input, 100 ohm differential, AC-coupled on the core |
| outp, outn | output | RF output into 100 ohm differential, through the output network |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | reaches the board through the package return |
| iref | input | reference into the replica, 100 uA in parallel with 100 kohm from the supply as the fixture models it (about 112 uA at tt), off while pd is high |
| lg | input | low gain when high, 1.8 V CMOS, drives an NMOS gate |
| pd | input | power-down when high, overrides lg |

## Commands

```
make sim         # func and gain at tt, with a small table of results
make test        # tcltest, the layout, then signoff run on every configuration in signoff/
make layout      # the GDS and LEF of cutsail_core and outnet, from layout/
make layout-png  # doc/layout.png from the GDS
make angle       # doc/angle.md
make wake        # doc/wake.md
make crossings   # doc/crossings.md
make mismatch    # doc/mismatch.md
make model       # build/model/cutsail.osdi from model/cutsail.va
make amam        # doc/amam.md
make twotone     # doc/twotone.md
make compression # doc/compression.md
make overdrive   # doc/overdrive.md
make datasheet   # doc/datasheet.md and its plots, from the last signoff run and the records
make times       # each bench's run time at tt from the last signoff run
```

CI runs `.ci/run`, which installs make and Tcl from Debian's packages, checks that ngspice, Magic, OpenVAF, signoff and the sky130A kit are on the machine, and runs `make test`, which compiles the model and draws the layout before the sign-off. The records are make targets outside CI. `make datasheet` also needs gnuplot (Debian's gnuplot-nox), which CI does not install because no test uses it.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine. It simulates every bench of signoff/cutsail.toml at the seven corners (tt, ss_cold, ss_hot, ff_cold and ff_hot of the locked limits, and the two passives crossings), runs the 30-sample mismatch run where the specification asks for one, checks DRC, LVS and the extracted function of the drawn core with signoff/cutsail_core.toml, and DRC, LVS, the LEF and the loss of outnet with signoff/outnet.toml, plants the faults in tests/faults/ in copies of the project, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which holds every row not met yet and every part of the specification not built yet.

| fault | slip | caught by |
|---|---|---|
| tests/faults/center_tap_bypassed.patch | the output feed coils wired straight to vdd, leaving the center-tap resistor out | mu_common_hg |
| tests/faults/cascode_poly_strap.patch | the cascode row drawn without its poly strap, so one finger of each unit floats | lvs of cutsail_core |
| tests/faults/input_fingers.patch | the input devices netlisted and drawn with 6 fingers instead of 50, so the mirror ratio is 2.4 | model_hg_linear (the model misses the saturated output at ss_hot) |

## Logic

Cutsail has no logic. lg and pd drive NMOS gates directly (the gainsel switch and the bias clamp), so there is no RTL, no Icarus testbench, no OpenROAD flow and no logic fault.

## Layout of the project

| folder | contents |
|---|---|
| src | one subcircuit a file: coil, pair, replica, gainsel, pdclamp, cutsail_core, outnet, cutsail |
| layout | the Magic scripts of cutsail_core and outnet, and the generator of the core's picture |
| benches | the fixture and the decks: func, gain, lin, sparam, h2, idle, outnet's loss, and angle, wake, compression and overdrive for the make targets |
| model | the Verilog-A envelope model |
| measure | Tcl: the DFT over whole periods with its settling test, the mixed-mode S-parameters and mu, the P1dB and absolute-maximum searches, each bench's figures, compression points and two-tone products, and the model bench with its fit |
| scripts | the generators of the records in doc/, and the settling scan that reads finished runs again at earlier stops |
| tests | tcltest, with inputs in tests/cases and the planted faults in tests/faults |
| signoff | the configurations, the locked limits, outnet's own limits and the pending list |
| doc | the design review table, the records, the layout picture and notes on design failures |
