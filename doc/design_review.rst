Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, and who worked concrete cases by hand. The plan
was fixed before the first circuit. This table keeps each finding with the
test or run that now covers it. Figures are from the whole circuit with
cutsail_core extracted from its layout, at the corner named, unless a row
says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The envelope model is singular at zero drive: with v and ddt(v) both
       zero, g(r)/r is 0/0 and the slope of sqrt(u) is infinite, so every
       model run fails at its operating point.
     - high
     - Write the model in u = v^2 + (ddt(v)/w0)^2, with gain and phase smooth
       in u, no square root and no division.
     - tests/model.test (zero-1.1) runs the compiled model at zero drive in
       ngspice: the operating point solves and both outputs read exactly 0 V.
       Every run of the model bench starts from that operating point.
   * - R2
     - S-parameter ports terminated twice: with 50 ohm resistors beside the
       ports, 150 ohm per side (true Sdd11 -6.0 dB) reads -16.9 dB, and an
       output with a negative real part reads as passive.
     - high
     - The fixture's four ngspice port sources are the only RF terminations,
       in transients and in .sp alike.
     - tests/mixed.test reads 150 ohm per side as Sdd11 = -6.02 dB;
       tests/deck.test runs the sparam deck with a 150 ohm stand-in for the
       circuit. At tt the sparam bench gives Sdd21 = 12.62 dB at 2.45 GHz
       against gain.hg_db = 12.57 dB, 0.05 dB apart (limit 0.3 dB).
   * - R3
     - The model's -20 dBm rows cannot fail when the model is fitted at
       -20 dBm, and a signed error passes by being negative.
     - medium
     - Fit gain and step at -30 dBm and compression between the checked
       drives; print errors as magnitudes.
     - The model bench fits at -30 dBm, at two drives between -20 dBm and the
       linearity drive and at four past the linearity drive, never within
       0.5 dB of a checked drive, and prints them. tests/model.test (r3-1.1)
       plants a copy of the model without its expansion term: with
       ln G = 1.45 + 10 u the output at -20 dBm falls by 0.174 dB, so the
       -20 dBm rows read the expansion.
   * - R4
     - The power-down current counts the reference: about 115 uA at ff_hot
       with only vdd measured, against the 20 uA stretch limit.
     - medium
     - The fixture turns the reference and its 100 kohm off while pd is
       high. idle prints the vdd and iref pin currents apart and
       idle.ipd_ua is their sum.
     - idle at ff_hot: 0.016 uA into vdd, 0 into iref. The cascode gate
       divider added later is switched off by vbias in power-down, so it
       draws nothing there.
   * - R5
     - Mirror drift: the replica sits at one Vgs while M1 sits near 0.65 to
       1.3 V, so the quiescent current moves with corner and supply, the gain
       at ss_hot falls toward 8 dB and the angle moves.
     - high
     - Size the mirror ratio at ss_hot with margin. Print each side's
       current in idle at every corner, and record the angle.
     - gain.hg_db = 10.54 dB at ss_hot (2.5 dB to spare). idle prints
       1.68 mA (ss_cold) to 2.49 mA (ff_hot) per side. With the cascode
       gate at vdd the drift was -4 % to +41 % of the mirror ratio and the
       angle spanned 229 to 262 degrees; the cascode gate now comes from a
       divider at 0.84 vdd, and `make angle` gives 232.8 to 251.5 degrees.
       `make crossings` runs tt at 1.62 V and 1.98 V and the other
       crossings (doc/crossings.md).
   * - R6
     - CI time undercounted: about 220 runs, 105 minutes on 2 cores.
     - medium
     - func runs 470 ns. The model bench's circuit runs after its first
       and h2's first step stop at 60 ns, and h2's -20 dBm run at 20 ns.
       Every other transient runs 80 ns at T/64.
     - The whole CI run and each bench's run time at tt on the extracted
       core are in the README.
   * - R7
     - The settling test compared adjacent windows and missed an 85 ns bias
       tail still 1 dB short.
     - medium
     - Compare the last window with one at least 100 ns earlier in func and
       half the run earlier elsewhere, refusing 0.05 dB.
     - tests/tone.test refuses a tone with a 100 ns tail 1 dB short (0.55 dB
       between the windows, where adjacent windows see 0.045 dB).
       `make wake`: func at ss_cold and ss_hot is within 0.0003 dB of a
       1.5 us run.
   * - R8
     - The PAE target sits on the 15 % stretch limit.
     - low
     - State the target as 14 to 16 % and keep 240 degrees.
     - lin at tt: 14.97 % at 3.80 dBm output, 0.03 % short of the stretch
       limit, after the re-bias for 240 degrees at P1dB.
   * - R9
     - Inner nodes cannot be probed under a layout fault, so a fault aimed at
       lin would void the run and look caught.
     - low
     - Label the cascode and gate nodes in the core's top cell, and aim the
       layout fault at a bench that reads only ports.
     - The layout labels cp, cn, sw, casb and vbias (nets of the core's
       top cell, which lin probes) and the gate nodes xpair_ap, xpair_an,
       xpair_bp and xpair_bn. The layout fault (the cascode row's poly
       strap left out) is caught by lvs in signoff/cutsail_core.toml.

Second review, after the first cut
----------------------------------

The plan was read again after the first cut, and the angle bench was run at
higher drives on the first cut. A later reading of the plan against the
specification found the same fault as R10 from the budget's arithmetic
alone, listed here as C1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R10
     - The angle was budgeted at the linearity drive, where the stage still
       expands. At its real P1dB (-2.5 dBm in, 8.3 dBm out at tt) the first
       cut conducted for about 221 degrees, and every row still passed.
     - high
     - Set and record the angle at each corner's own P1dB drive, found by a
       search, in both modes.
     - The angle bench searches for 1 dB of compression against the
       -20 dBm gain in at most 10 runs and measures M1's current summed
       over its fingers there. `make angle` (doc/angle.md): 240.3 degrees
       at tt, 232.8 to 251.5 over the seven corners, the low-gain angle
       smaller at each.
   * - R11
     - Twice the first cut's current overshoots 240 degrees.
     - high
     - Start near 2.2 mA a side and iterate to 240 degrees at tt, holding
       every corner within 15 degrees as an absolute figure.
     - 2.06 mA a side at tt (idle). The iteration is in
       doc/notes/angle-at-p1db.md and doc/notes/angle-over-corners.md.
   * - R12
     - The mode step shrinks as the bias rises.
     - medium
     - Size the gainsel width from a sweep of gain against current at
       ff_hot and ss_hot.
     - doc/notes/gainsel-width.md holds the sweep. With the cascode divider
       the step grew instead, and the gainsel device went from three
       fingers to two: gain.step_db is 2.78 to 3.45 dB over the corners.
   * - R13
     - The extracted core breaks the CPU budget.
     - medium
     - Time func and lin on the first extracted core; merge the extraction
       if CI would pass 30 minutes on 8 cores.
     - On the first extracted core (244 devices against 35) func took
       123 s and lin 37 s at tt, against 7 s and 3 s on the schematic.
       The whole CI stays inside its budget without merging (README).
       Magic's own merged netlist was tried and not used: it writes each
       pair device as 50 copies of one finger with the whole node's
       junction area on each, which read the gain as -1.35 dB, and the
       copies share one mismatch draw.
   * - C1
     - The specification asks for 240 degrees at the high-gain P1dB drive,
       but the plan budgeted it at 4 dBm less the gain. At tt that drive
       gives 4.5 dBm out with the gain still 0.5 dB expanded, and a P1dB
       above 4.5 dBm means at least 1.5 dB more drive, where a clipped
       sinusoid at fixed bias conducts for 230 degrees or less. At
       ss_cold the same drive was already 0.7 dB compressed, so the record
       compared different states across corners.
     - high
     - As R10: each corner's P1dB drive is found by the search and the
       angle measured there.
     - As R10. The record gives each corner's input and output P1dB and
       the -20 dBm gain they are taken against.
