Design review
=============

The plan of freshtrim was read against its specification by readers who had no
part in it. They worked concrete cases by hand (headroom, range, stability and
start-up at the worst corner, the logic's sequences, the run time) and reported
only the faults they could show. A second reading of the plan added cases 8 to
10. Each row names the test or run that covers the case. The result column
gives the figures of the latest sign-off run (see the README), all from the
schematic, and says so where the item is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - 1
     - Only vop and von were reset between decisions. The charge on Cc survived
       and the first-stage outputs sat at their limit, so a decision inherited
       the previous one (Vos = +5 mV ended at code +32 with -3 mV left).
     - high
     - orst also ties s1p to s1n. Both ends of each Cc are equalised.
     - ``decision`` bench and row ``decision_flip`` at every corner; the
       planted fault ``tests/faults/no_s1_reset.patch`` must fail it; row
       ``offset`` at its worst seeds.
     - Flips at every corner. The planted fault fails the row. Offset after trim 0.11 mV or less at the worst seeds.

   * - 2
     - A transmission gate at 0.9 V with 1.62 V at ss and -20 C has almost no
       gate drive. Its Ron reached about 13 kOhm, above Rin, and moved with
       the signal.
     - high
     - Signal switches are pfet_01v8_lvt (L of at least 0.35 um) in an n-well
       tied to vcm, gate 0 to dvdd. Shunt switches hold every switch terminal
       at vcm in calibration.
     - ``sw`` bench, rows ``switch_ron`` and ``switch_ratio`` at tt and
       ss_cold; rows ``thd`` and ``function`` at ss_cold.
     - Ron_i 359 Ohm (tt) and 466 Ohm (ss_cold), ratio 2.002 and 2.009. THD -86.2 dBc and gain 2.000 at ss_cold.

   * - 3
     - The noise budget used 24 MHz of noise bandwidth where a 20 MHz
       crossover gives 34 to 37 MHz, so the dynamic range fell to 63.4 dB at
       ff_hot.
     - medium
     - Crossover lowered to 14 MHz, Rin and Rf to 7.5 and 15 kOhm, first-stage
       sinks at L of at least 4 um.
     - ``noise`` bench at every corner, with each device's share printed.
     - Dynamic range 65.5 dB at ff_hot (299 uVrms) to 67.3 dB at ss_cold.

   * - 4
     - The screening runs and the calibration transients used different
       netlists, so seed K drew another circuit and the worst case was lost.
     - medium
     - One netlist for both decks, in a fixed order, with only DC sources or
       the logic after it.
     - ``cal`` bench: it compares one drawn parameter of the input pair
       between the two decks and fails on a difference, and fails when the
       forty offsets show no spread.
     - Both checks pass at every corner; the spread check caught a screening deck that ran at 0 V supply.

   * - 5
     - Keeping a bit while the latch agrees truncates, so up to a whole step
       was left (0.45 to 0.53 mV at the worst corner).
     - medium
     - A half-step cell, on during the six magnitude decisions and steered
       against the magnitude current, makes the search round.
     - row ``offset`` at every corner; the logic's Icarus bench with an
       offset of k + 0.9 steps expects at most half a step left.
     - Offset after trim 0.11 mV or less at every corner. The Icarus bench with +0.9 steps leaves at most half a step.

   * - 6
     - cal_us printed as an absolute value, so a done that was high out of
       reset passed.
     - low
     - cal_us is signed from the release of reset. done must be low at the
       release, and a run whose done never rises prints no cal_us.
     - ``tests/test_measure.py``: done high from the start and done missing
       both fail.
     - Both tests pass (tests/test_measure.py).

   * - 7
     - The common-mode loop has a feedback factor near 1 and one more pole.
       With its crossover equal to the differential one its margin was about
       42 degrees.
     - medium
     - Common-mode crossover near half the differential one, error amplifier
       pole at least 2.5 times above it.
     - ``stb`` bench, row ``pm_cm`` at every corner with the crossover printed.
     - Common-mode margin 64.0 deg (ff_hot, 7.5 MHz) to 70.8 deg; differential crossover 11.2 to 14.7 MHz.

   * - 8
     - A vop-von reset switch that only settles leaves a static error. At
       ss_cold a 15 kOhm switch with 7 mV of second-stage mismatch held 70 mV
       between the outputs, a 0.54 mV decision error that the search trims
       into the offset.
     - medium
     - The vop-von and s1p-s1n reset gates are sized for about 2 kOhm or less
       at ss_cold.
     - ``sw`` bench prints the reset gate's resistance; ``decision`` bench.
     - Reset gate 1.7 kOhm at ss_cold. With 7 mV of second-stage mismatch the reset leaves 9.5 mV at ss_cold and the decisions still flip.

   * - 9
     - Bandwidth and both phase margins are required on the extracted layout,
       but a configuration of kind models runs them on the schematic. 200 fF
       of shield and routing at gp costs about 5 degrees.
     - medium
     - ftr_amp gets a configuration of kind analog that runs ``ac`` and
       ``stb`` on its extracted netlist at every corner, once it is drawn.
     - Not built yet: the layout is listed in ``signoff/pending``.
     - Open: listed in signoff/pending until ftr_amp is drawn.

   * - 10
     - Dumping the off bits of the trim DAC makes its common-mode load depend
       on the code, so a full code moved the output common mode by up to
       47 mV and cut the load's headroom at 1.62 V.
     - medium
     - Each off bit's current is split equally between fp and fn, so the
       DAC's total load on the folded nodes does not depend on the code.
     - ``thd_trim`` bench, rows ``thd_trimmed_pos`` and ``thd_trimmed_neg``
       at ss_cold with the code at +63 and -63.
     - -79.5 dBc at both codes, output common mode 0.902 V in both.
