Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, and who worked concrete cases by hand. The plan
was fixed before the first circuit. This table keeps each finding with the
test or run that now covers it. Figures are from the schematic at the corner
named.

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
     - Comes with the model, which is not built yet (listed in
       signoff/pending): a model deck at zero drive must find its operating
       point and print zero output.
   * - R2
     - S-parameter ports terminated twice: with 50 ohm resistors beside the
       ports, 150 ohm per side (true Sdd11 -6.0 dB) reads -16.9 dB, and an
       output with a negative real part reads as passive.
     - high
     - The fixture's four ngspice port sources are the only RF terminations,
       in transients and in .sp alike.
     - tests/mixed.test reads 150 ohm per side as Sdd11 = -6.02 dB;
       tests/deck.test runs the sparam deck with a 150 ohm stand-in for the
       circuit. At tt the sparam bench gives Sdd21 = 11.76 dB at 2.45 GHz
       against gain.hg_db = 11.74 dB, 0.03 dB apart (limit 0.3 dB).
   * - R3
     - The model's -20 dBm rows cannot fail when the model is fitted at
       -20 dBm, and a signed error passes by being negative.
     - medium
     - Fit gain and step at -30 dBm and compression between the checked
       drives; print errors as magnitudes.
     - Comes with the model (signoff/pending): the model bench lists its fit
       drives, and a planted change of the expansion term must move
       model.hg_small_err_db.
   * - R4
     - The power-down current counts the reference: about 115 uA at ff_hot
       with only vdd measured, against the 20 uA stretch limit.
     - medium
     - The fixture turns the reference and its 100 kohm off while pd is
       high. idle prints the vdd and iref pin currents apart and
       idle.ipd_ua is their sum.
     - idle at ff_hot: 0.009 uA into vdd, 0 into iref.
   * - R5
     - Mirror drift: the replica sits at one Vgs while M1 sits near 0.65 to
       1.3 V, so the quiescent current moves with corner and supply, the gain
       at ss_hot falls toward 8 dB and the angle moves.
     - high
     - Size the mirror ratio at ss_hot with margin. Print each side's
       current in idle at every corner, and record the angle.
     - gain.hg_db = 9.70 dB at ss_hot (1.7 dB to spare). idle prints
       1.12 mA (ss_cold) to 1.59 mA (ff_hot) per side. `make angle` gives
       231 to 259 degrees, a spread of 28 degrees against 15, which stays in
       signoff/pending for the corner work. The tt crossing at 1.62 V and
       1.98 V is not run yet (signoff/pending).
   * - R6
     - CI time undercounted: about 220 runs, 105 minutes on 2 cores.
     - medium
     - func alone runs 550 ns; every other transient runs 80 ns at T/64.
     - The whole `signoff run` took 29 s on 8 cores; each bench's run time at
       tt is in the README.
   * - R7
     - The settling test compared adjacent windows and missed an 85 ns bias
       tail still 1 dB short.
     - medium
     - Compare the last window with one at least 100 ns earlier in func and
       half the run earlier elsewhere, refusing 0.05 dB.
     - tests/tone.test refuses a tone with a 100 ns tail 1 dB short (0.55 dB
       between the windows, where adjacent windows see 0.045 dB).
       `make wake`: func at ss_cold and ss_hot is within 0.007 dB of a 1.5 us
       run.
   * - R8
     - The PAE target sits on the 15 % stretch limit.
     - low
     - State the target as 14 to 16 % and keep 240 degrees.
     - lin at tt: 17.0 % at 4.07 dBm output.
   * - R9
     - Inner nodes cannot be probed under a layout fault, so a fault aimed at
       lin would void the run and look caught.
     - low
     - Label the cascode and gate nodes in the core's top cell, and aim the
       layout fault at a bench that reads only ports.
     - Comes with the layout, which is not drawn yet (signoff/pending).
