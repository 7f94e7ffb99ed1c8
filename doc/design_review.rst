Design review
=============

The plan of freshtrim was read against its specification by readers who had no
part in it. They worked concrete cases by hand (headroom, range, stability and
start-up at the worst corner, the logic's sequences, the run time) and reported
only the faults they could show (cases 1 to 7). A second reading of the plan
added cases S1 to S3. The first whole circuit was then reviewed from
simulations outside the sign-off run (cases 8 to 14), and the plan for the
layout, the model, the logic bench and the flow was reviewed next (cases 15
to 18). The plan for the second gain setting, the column bank and the drawn
blocks was reviewed next (cases 19 to 32), and gain 4 as built was reviewed
next (cases 33 to 42), and the column bank as built was reviewed last
against its cases (21 to 24, 27, 29 and 30). The cases of the drawn blocks
(20 and 31) are covered by work that is not built yet.

Each row names the test or run that covers the case. The result column of
cases 1 to 18 gives the figures of the sign-off run of commit e6a7eeb, the
last before the second gain setting, that of cases 19 to 32 the figures
of the run of commit 4278073, and that of cases 33 to 42 the figures of the
run of commit a4e8f0d (see the README, which also gives the current figures
of every row). In both runs ftr_amp is simulated from its extracted
layout (capacitance only) and every other cell from its schematic, unless the
row says otherwise. Row 13 also names the datasheet runs of
``make datasheet``, which CI does not run.

Review of the plan
------------------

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
     - Flips at every corner. The planted fault fails the row. Offset after
       trim 0.13 mV or less at the worst seeds.

   * - 2
     - A transmission gate at 0.9 V with 1.62 V at ss and -20 C has almost no
       gate drive. Its Ron reached about 13 kOhm, above Rin, and moved with
       the signal.
     - high
     - Signal switches are pfet_01v8_lvt (L of at least 0.35 um) in an n-well
       tied to vcm, gate 0 to dvdd. Shunt switches hold every switch terminal
       at vcm in calibration. For the input common-mode range of case 9 each
       signal switch became a transmission gate, with a small nfet_01v8_lvt
       beside the PMOS.
     - ``sw`` bench, rows ``switch_ron`` and ``switch_ratio`` at tt and
       ss_cold, and at sf_cold since case 10; rows ``thd`` and ``function``
       at every corner.
     - Ron_i 255 Ohm (tt), 461 Ohm (ss_cold) and 460 Ohm (sf_cold), ratio
       2.000, 2.005 and 1.996. THD -87.7 dBc and gain 1.999 at ss_cold.

   * - 3
     - The noise budget used 24 MHz of noise bandwidth where a 20 MHz
       crossover gives 34 to 37 MHz, so the dynamic range fell to 63.4 dB at
       ff_hot.
     - medium
     - Crossover lowered to 14 MHz, Rin and Rf to 7.5 and 15 kOhm, first-stage
       sinks at L of at least 4 um.
     - ``noise`` bench at every corner, with each device's share printed.
     - Dynamic range 65.7 dB at ff_hot (294 uVrms) to 67.4 dB at ss_cold. The
       shares of the extracted fingers are summed by schematic device.

   * - 4
     - The screening runs and the calibration transients used different
       netlists, so seed K drew another circuit and the worst case was lost.
     - medium
     - One netlist for both decks, in a fixed order, with only DC sources or
       the logic after it.
     - ``cal`` bench: it compares one drawn parameter of the input pair
       between the two decks and fails on a difference, and fails when the
       forty offsets show no spread.
     - Both checks pass at every corner; the spread check caught a screening
       deck that ran at 0 V supply. Since case 15 the drawn parameter is read
       from a latch device, which the extraction of ftr_amp leaves alone.

   * - 5
     - Keeping a bit while the latch agrees truncates, so up to a whole step
       was left (0.45 to 0.53 mV at the worst corner).
     - medium
     - A half-step cell, on during the six magnitude decisions and steered
       against the magnitude current, makes the search round.
     - row ``offset`` at every corner; the logic's Icarus bench with an
       offset of k + 0.9 steps expects at most half a step left; since
       case 11 the bench around the model (``tb/ftr_sar_tb.sv``) runs k +
       0.1, 0.5 and 0.9 steps.
     - Offset after trim 0.13 mV or less at every corner. The logic bench
       leaves at most half a step at k + 0.1, 0.5 and 0.9 steps.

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
     - Common-mode margin 62.8 deg (ff_hot, 6.8 MHz) to 69.3 deg;
       differential crossover 10.7 to 14.0 MHz.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result

   * - S1
     - A vop-von reset switch that only settles leaves a static error. At
       ss_cold a 15 kOhm switch with 7 mV of second-stage mismatch held 70 mV
       between the outputs, a 0.54 mV decision error that the search trims
       into the offset.
     - medium
     - The vop-von and s1p-s1n reset gates are sized for about 2 kOhm or less
       at ss_cold.
     - ``sw`` bench prints the reset gate's resistance; ``decision`` bench.
     - Output reset gate at 0.9 V: 304 Ohm at tt, 1.59 kOhm at ss_cold and
       890 Ohm at sf_cold. First-stage gate, worst over 0.4 to 1.0 V: 461
       Ohm at tt, 1.59 kOhm at ss_cold (0.9 V), 1.19 kOhm at sf_cold
       (1.0 V), from ``signoff sim`` of the sw bench at each corner. With 7 mV of second-stage mismatch the reset leaves at most
       9.8 mV (ss_cold) and the decisions still flip.

   * - S2
     - Bandwidth and both phase margins are required on the extracted layout,
       but a configuration of kind models runs them on the schematic. 200 fF
       of shield and routing at gp costs about 5 degrees.
     - medium
     - ftr_amp gets a configuration of kind analog that runs ``ac`` and
       ``stb`` on its extracted netlist at every corner, once it is drawn.
     - ``signoff/ftr_amp.toml`` (kind analog): DRC, LVS, extraction and row
       ``pm_dm_drawn`` at the five corners; ``signoff/freshtrim.toml`` runs
       every bench with ftr_amp extracted.
     - ``ftr_amp.toml``: SIGNOFF PASS, pm_dm_drawn 61.7 to 64.7 deg. On the
       extracted core, freshtrim's bandwidth is 18.2 MHz, pm_dm 61.7 deg and
       pm_cm 62.8 deg at worst, against 18.8 MHz, 62.7 and 64.0 deg on the
       schematic with estimated wire loads.

   * - S3
     - Dumping the off bits of the trim DAC makes its common-mode load depend
       on the code, so a full code moved the output common mode by up to
       47 mV and cut the load's headroom at 1.62 V.
     - medium
     - Each off bit's current is split equally between fp and fn, so the
       DAC's total load on the folded nodes does not depend on the code.
     - ``thd_trim`` bench, rows ``thd_trimmed_pos`` and ``thd_trimmed_neg``
       at ss_cold with the code at +63 and -63.
     - -84.5 dBc at ss_cold and -79.8 dBc at sf_cold at both codes, with
       0.815 V of output fundamental in each.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result

   * - 8
     - The THD drive gave 0.790 V peak at the output, 1.58 Vpp, not the
       1.6 Vpp that the row names; HD3 read about 0.2 dB low.
     - medium
     - The drive is raised so that the output fundamental is at least 0.8 V
       peak differential, and each THD figure is printed beside its output
       amplitude.
     - Rows ``thd_swing``, ``thd_swing_trimmed_pos`` and ``_neg``,
       ``thd_swing_mismatch``, ``thd_swing_mismatch_sf_cold`` and
       ``thd_swing_input_cm``, beside every THD row.
     - Output fundamental 0.811 to 0.820 V peak in every THD run, at every
       corner and sample; 0.808 to 0.820 V at the nine crossings.

   * - 9
     - Below vcm the summing node follows (2 vicm + vocm)/3. At vicm = 0.75 V
       the PMOS switches lost gate drive: Ron_i 986 Ohm and THD -62.2 dBc at
       sf_cold, -69.96 dBc at 0.80 V.
     - high
     - Input common-mode range stated as 0.8 to 1.0 V. Each signal switch is
       a transmission gate: an nfet_01v8_lvt of W = 4 um beside the PMOS
       takes over as the PMOS loses drive.
     - ``thd_cm`` bench, rows ``thd_input_cm`` and ``gain_input_cm`` at
       0.8 V and 1.0 V at ss_cold and sf_cold; ``thd_cm`` also runs at the
       nine crossings.
     - At 0.8 / 1.0 V: -93.2 / -88.4 dBc and gain 1.997 / 2.001 at ss_cold,
       -92.6 / -89.9 dBc and 1.999 / 2.001 at sf_cold. At the nine crossings
       -85.2 dBc and 1.995 at worst.

   * - 10
     - sf at 1.62 V and -20 C was worse than every signed-off corner (THD
       -82.4 dBc, a mismatch sample -74.9 dBc, Ron_i 516 Ohm).
     - medium
     - sf_cold is the fifth sign-off corner.
     - Every row at sf_cold; ``sw``, ``thd_trim`` and ``thd_cm`` rows at
       sf_cold; row ``thd_mismatch_sf_cold`` over 8 samples.
     - Every row met at sf_cold: THD -92.4 dBc, Ron_i 460 Ohm, -79.8 dBc at
       trim code +63 and -63, and -82.3 dBc at the worst of 8 mismatch
       samples.

   * - 11
     - The reset has no synchroniser; a release on a clock edge counted that
       edge.
     - medium
     - Asynchronous assert, synchronised release (two flops on clk).
     - ``logic`` bench (``tb/ftr_sar_tb.sv`` around the real-number model):
       release at, just before and just after a rising edge, and reset
       re-asserted during the search and after done; row ``logic_bench``.
       The same bench on the routed netlist in the ``flow`` bench.
     - The release passes through two flops on clk, and calibration takes 67
       cycles, 6.65 us in the cal and system benches. The bench runs 124
       cases with no failure, on the RTL and on the routed netlist. A release
       within 1 ns of an edge counts that edge or the next, never a split
       state. The planted fault ``sar_sign_ignored`` fails it.

   * - 12
     - cal.py wrote the logic's absolute path into a model line, which
       ngspice lowercases; under a path with capitals the logic did not load
       and the script exited 0.
     - medium
     - cal.py copies the logic into its run folder and loads it by a lowercase
       name. It stops ngspice at the first load error and exits non-zero,
       naming the cause, also when done never rises.
     - ``tests/test_cal.py``: a path with capitals, a missing logic build,
       done never rising, and the exit status of the script.
     - All pass. The ``cal`` rows run from a lowercase copy at every corner.

   * - 13
     - Slew of 11 to 13 V/us: THD -56 dBc at 2 MHz (tt), a full-scale step
       settles in 219 to 263 ns and knocks the output common mode.
     - medium (beyond the rows)
     - Datasheet curves of THD against frequency and of step settling, with
       the full-power limit stated.
     - ``make datasheet``: THD against frequency and against amplitude, and
       a full-scale step with the output common mode (``thd_freq``,
       ``thd_amp`` and ``step`` in ``benches/datasheet.toml``), at tt and
       ss_hot.
     - THD -77.3 dBc at 1 MHz and -53.1 dBc at 2 MHz at tt, -76.0 and -46.4
       dBc at ss_hot; the -70 dBc limit holds to about 1.2 MHz at full scale.
       A 1.58 V step settles to 0.025% in 226 ns (tt) and 270 ns (ss_hot),
       and the output common mode moves by -81/+55 mV, back within 1 mV after
       0.70 and 0.83 us. Curves in the datasheet.

   * - 14
     - avdd ripple reaches the output common mode at -17 dB at 1 MHz and the
       differential output at -70 dB.
     - low
     - A ``psrr`` bench in the datasheet.
     - ``psrr`` bench at every corner, printed.
     - From avdd at 1 MHz: -16.5 dB to the output common mode and -71.5 dB
       to the differential output at tt. From dvdd: -67 dB and -105 dB.
       Curves in the datasheet.

Review of the next work
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result

   * - 15
     - cal.py and decision.sp named devices inside ftr_amp, which the
       extraction renumbers; ngspice would stop and void the cal and
       decision rows and the s1-reset fault.
     - high
     - cal.py reads the drawn threshold of an input device of the latch, a
       schematic cell expanded after ftr_amp. decision.sp applies the 7 mV
       second-stage mismatch as its port-level equivalent, a current of
       13.1 uA (the largest gm8 x 7 mV over the corners) driven into vop, as
       a vop driver 7 mV weaker would leave.
     - ``cal`` and ``decision`` rows and the ``no_s1_reset`` fault, on the
       extracted core at every corner.
     - Both guards run on the extracted core: offset after trim at most
       0.13 mV at every corner, decisions flip at every corner with the
       port-level mismatch, and the fault fails ``decision_flip``.

   * - 16
     - A slip in the drawn ftr_amp's schematic moves nothing that is
       simulated, so the model-moving fault cannot be written as planned.
     - high
     - A row of the project's own on the model's largest trim step, from its
       transistor-derived bit weights, with the slip planted in the DAC
       generator.
     - Project row ``model_trim_step`` (the model's largest step from its
       transistor-derived bit weights, at most 0.4 mV); the planted fault
       ``dac_msb_units`` (an MSB of 16 units in ``spice/gen_ftr_dac.py``)
       must fail it, and a second entry fails ``trim_step`` on the
       transistors.
     - The model's step is 0.21 to 0.28 mV over the corners. With the fault
       it is 3.07 to 3.89 mV from the model's weights and 3.07 to 3.90 mV on
       the transistors, and both entries are caught.

   * - 17
     - CI time: the fifth corner, the mismatch rows and the extracted core
       would take CI past 30 minutes on 8 cores, with the configurations run
       one after the other.
     - medium
     - The trim bench reads the carry codes of both ends (39 points), the
       full sweep is ``make trim-sweep``; the configurations run side by
       side; the cal transients run two at a time.
     - CI's wall time in the README.
     - 766 s on a clean clone with 8 cores, with the model, the flow, the
       logic benches and four faults (787 to 916 s on earlier commits); each
       bench's time is in the README.

   * - 18
     - A gate-level logic row that reads the flow's netlist finds it missing
       in a clean clone, or stale in a working tree.
     - medium
     - One command runs the flow and then the bench on the netlist it has
       just written.
     - ``flow`` bench (``flow/run.py``): the stock flow, then
       ``benches/logic.py --netlist`` on the 6_final.v in its own run folder;
       project row ``gate_level_bench``.
     - No violation, setup slack 66.8 ns and hold slack 0.14 ns (5% derate,
       slow and fast corners), and 124 cases with no failure on the routed
       netlist.

Review of the second gain setting
---------------------------------

The figures of this section come from the sign-off run of commit 4278073,
transistors with ftr_amp extracted and the other cells from their
schematics, at the corners that each row names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result

   * - 19
     - Gain 4 with an unchanged Cc would close at about 10.4 MHz at ss_hot.
       Removing 0.4 Cc restores gain 2's loop gain but leaves a dynamic range
       of about 62.5 dB at ff_hot, because gain 4's output noise density is
       about 1.43 times gain 2's.
     - high
     - A quarter of the Miller capacitance (20 x 20 um of the 40 x 40 um) is
       removed in gain 4, which keeps 0.8 of gain 2's loop gain.
     - Rows ``bandwidth_g4`` and ``dynamic_range_g4`` at every corner, read in
       the same pass; the noise bench prints the input-referred noise in both
       gains.
     - Bandwidth 13.3 MHz at ss_hot (13.3 to 18.4 MHz). Dynamic range
       64.1 dB at ff_hot (64.1 to 65.8 dB). Input-referred noise at ff_hot
       91 uVrms in gain 4 against 149 uVrms in gain 2.

   * - 25
     - A Cc switch at the s1 end leaves the removed plate following vop, which
       falls below avss when g4 rises at a high output. A switch that follows
       g4 in calibration changes the preamplifier's integration between the
       settings.
     - medium
     - The removable part's switch is a transmission gate at the zp end,
       closed unless run and g4 are both high, so calibration keeps the whole
       Cc in both settings.
     - Bench ``toggle_g4``: g4 toggled both ways with the input at +-0.2 V
       (output between 0.4 and 0.8 V), rows ``g4_plate_low``,
       ``g4_plate_high`` and ``g4_toggle_settle`` at every corner. Bench
       ``cal_g4``: rows ``cal_time_g4``, ``cal_code_g4`` and ``offset_g4``.
     - The open plates stay between avss + 0.52 V and avdd - 0.33 V. The
       output settles within 0.1% in 0.09 us at most. The search with g4
       high ends at the same code as with g4 low, in 6.65 us, with 0.09 mV
       left in gain 4.

   * - 26
     - The open Sg's diffusion facing rip2 is 0.3 V forward biased at an
       input of 1.2 V and leaks 3 to 4.5 nA at 85 C.
     - low
     - Its effect is bounded at the output, not its current.
     - Rows ``thd_input_cm_ff_hot`` and ``thd_swing_input_cm_ff_hot``
       (gain 2, input common mode 1.0 V, ff_hot), and since case 34 the
       offset-shift rows ``offset_cm_shift`` and ``offset_cm_shift_g4`` over
       40 mismatch samples at ff_hot. The earlier row
       ``offset_input_cm_ff_hot`` ran on the nominal circuit, where both
       sides leak alike and the offset is zero by symmetry, so it could not
       fail, and it was replaced.
     - THD -93.3 dBc at 0.812 V peak. The offset at 1.0 V of the nominal
       circuit read 0.000 mV. Over the mismatch samples at ff_hot the shift
       from 0.9 V is 0.201 mV at four sigma in gain 2 (run of a4e8f0d).

   * - 28
     - A Cc switch closed only when run and g4 are high leaves gain 2 and
       calibration on 0.75 Cc, and pm_dm of gain 2 falls to about 55 degrees
       at ff_hot.
     - high
     - The switch is driven by the NAND of run and g4 and its complement, so
       it is closed in gain 2 and in calibration.
     - Gain 2's ``stb`` at ff_hot, run first on the schematic; rows ``pm_dm``
       and ``pm_dm_drawn`` at every corner.
     - pm_dm at ff_hot 62.6 degrees on the schematic (62.8 before the split)
       and 61.5 degrees extracted (61.7 before); ``pm_dm_drawn`` 61.5 to
       64.9 degrees.

   * - 32
     - The g4-high calibration check at code zero with no offset cannot see a
       Sg closed in calibration, toggling g4 at gain 2's full output asks for
       3.2 Vpp, and a fault in ftr_amp's schematic alone changes nothing in
       its extraction.
     - medium
     - The check injects 4 uA into fp (about 3.6 mV of offset) and holds
       0.1 V differential at the input during both searches. The toggle runs
       at gain 4's full scale. The planted fault sits in ftr_sw, which is
       simulated from its schematic.
     - Bench ``cal_g4`` at tt; planted fault
       ``tests/faults/sg_from_g4_alone.patch`` (Sg driven from g4 alone) must
       fail ``cal_code_g4``.
     - Both searches end at code +15. With the fault the g4-high search ends
       at -63, a difference of -78, and the row fails.

Review of gain 4 as built
-------------------------

After gain 4 landed, its circuit, benches and documents were read again and
cases that CI did not run were simulated on scratch copies (cases 33 to 37).
The repairs were then read before they were made (cases 38 to 42). The
figures of this section come from the sign-off run of commit a4e8f0d,
transistors with ftr_amp extracted from its redrawn layout and the other
cells from their schematics, and from ``make datasheet`` on the same commit
where the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result

   * - 33
     - The release bench's d_cosim input bridges switched at 0.3 and 0.7 of
       the final dvdd, so the logic saw nothing until dvdd passed 1.13 V at
       ss_cold, and a release 3 us into a 10 us ramp appeared to find the
       right code. The datasheet said that an early release only delays
       done.
     - high
     - The release benches fix the bridge thresholds at 0.3 and 0.8 V, as
       parameters of the freshtrim cell that every other deck leaves at
       their old values. The datasheet states the release condition and
       what an earlier release does, and that a new release trims again.
     - Rows ``release_end_code``, ``release_end_offset`` and
       ``release_end_time`` at ss_cold (release at the end of the ramp,
       then a second release in the same transient); releases at 3, 6 and
       8 us and at the end of the ramp at ss_cold and ff_hot in two
       mismatch samples, in ``make datasheet``.
     - Both releases of the row find the same code (difference 0), 0.01 mV
       is left and done rises 6.65 us after the release. At ss_cold a
       release at 3 us ends at code -32 in both samples (against +1 and -8)
       and leaves 6.9 and 4.9 mV; at 6 us both samples end within one step.

   * - 34
     - Calibration ties the summing nodes to vcm with the feedback open, so
       an Rf/Rin ratio mismatch between the halves moves the offset with
       the input common mode: 0.124 mV one sigma per 0.1 V over 40 samples,
       about 0.49 mV at four sigma. The row at ff_hot ran on the nominal
       circuit and could not fail.
     - high
     - Every resistor is built of identical 3.75 kOhm units, each of three
       1.41 um strips in parallel, nine times the old area per resistor.
       A new bench judges four times the RMS of the signed shifts and
       replaces the nominal row.
     - Bench ``offset_cm`` (40 fixed-seed operating points at code zero, input
       common mode 0.8, 0.9 and 1.0 V, both gains), rows ``offset_cm_shift``
       and ``offset_cm_shift_g4`` at tt, ss_cold, ff_hot and sf_cold; every
       row at five corners on the re-extracted core.
     - On the old units the bench read 0.485 mV (gain 2) and 0.303 mV
       (gain 4) at tt and failed. Now 0.208 and 0.120 mV at tt, 0.201 and
       0.114 mV at ff_hot, 0.257 and 0.165 mV at ss_cold and 0.297 and
       0.168 mV at sf_cold (``signoff sim`` on 16db6f1). At the cold corners
       the switches add their Ron mismatch toward 0.8 V, and gain 2 meets the
       row with 1% to spare. Every other row is still met. pm_dm fell from
       61.5 to 59.7 degrees at ff_hot.

   * - 35
     - The model's loop had two poles and no zero, so gain 2's model was up
       to 8.1% narrower than the transistors at ff_hot.
     - medium
     - The loop is a0 (1 + s/wz) over a real pole and a complex pole pair,
       fitted by least squares to the closed loop of the measured loop gain
       from two starts that must agree. The fit found a right-half-plane
       zero near 0.3 to 0.8 GHz rather than Rz's, and the phase past the
       crossover comes from two poles above it.
     - Rows ``model_bandwidth`` and ``model_bandwidth_g4`` at every corner;
       tests recover synthetic loops with a known zero.
     - Gain 2 0.49 to 0.63%, gain 4 2.56 to 3.40% (ff_hot). The model
       follows the closed loop of the measured loop gain within 0.15% in
       both gains; in gain 4 that closed loop is itself about 3% wider than
       the response at the pins, from the path between the pins and the
       loop, which no loop fit contains.

   * - 36
     - Rin2 sat 1.1 um off Rf's centroid, so a gradient moved gain 4's ratio.
       sumcap left zp/zn and zrp/zrn out of its mirrored pairs.
     - low
     - Each side is drawn Rf Rin Rin2 Rf Rf Rin2 Rin Rf from the axis out,
       mirrored, with dummies at the ends. ``make layout`` reads the strips
       back from the GDS and fails if Rin, Rin2 or both together sit off
       Rf's centroid. sumcap lists the Miller nodes and the resistor mid
       nodes.
     - ``layout/centroids.py`` in ``make layout``; row
       ``mirror_cap_mismatch``.
     - Rin, Rin2 and Rin with Rin2 lie 0.000 um from Rf's centroid on both
       sides. Worst mirrored pair 0.65% (vop/von); zp/zn and zrp/zrn 0.00%.

   * - 37
     - The datasheet gave neither the output common-mode step response nor
       the kick when g4 falls after rising at a peak, and the README printed
       a range with another rounding than its worst figure.
     - low
     - Both are in the datasheet from ``make datasheet``, with the advice to
       change g4 between samples. Every range of the README's table uses the
       rounding of its worst figure.
     - Benches ``vcm_step``, ``vcm_step_g4`` and ``g4_glitch`` of
       ``benches/datasheet.toml``.
     - A 10 mV vcm step overshoots 16.0% in gain 2 and 19.1% in gain 4 at
       ff_hot and settles to 1% in 467 and 337 ns. g4 falling at a zero
       crossing kicks the output 90 to 95 mV the wrong way, settled within
       0.8 mV of the ideal in 49 to 65 ns.

   * - 38
     - Three times the unit area would not meet the shift row with margin:
       the 2.85 um unit (4.2 times) gave 0.28 mV at four sigma, and a
       40-sample sigma scatters by about 11%.
     - high
     - Units of nine times the area (three 1.41 um strips in parallel).
     - Rows ``offset_cm_shift`` and ``offset_cm_shift_g4``.
     - 0.208 mV at tt. At sf_cold the switches' own mismatch brings gain 2 to
       0.297 mV, which more resistor area cannot remove.

   * - 39
     - A limit on each sample's shift bounds the worst of 40, about 2.3
       sigma, which the old circuit already passed; a sigma of absolute
       values reads 0.6 of the true one.
     - high
     - One command bench prints four times the RMS of the signed shifts
       about zero at the worse end, with the largest shift beside it.
     - Bench ``offset_cm``, run on the old resistors first.
     - The old resistors failed at 0.485 mV while their largest shift of 40
       was 0.327 mV.

   * - 40
     - Rows met before the repair could be parked as pending if the larger
       resistors cost margin.
     - high
     - Only the new rows could go pending; none did.
     - The sign-off run of a4e8f0d.
     - Every row met before is still met at its corners; ``signoff/pending``
       holds only the rows and parts of the column bank and the drawn
       blocks.

   * - 41
     - An ideal current injected into fp from the start of the ramp pins fp
       near avdd while gm1 rises, so an early release's code measures the
       injection.
     - medium
     - Early releases run in fixed-seed mismatch samples. The row at the end
       of the ramp injects its offset from the end of the ramp on.
     - Release bench of ``make datasheet``; row ``release_end_code``.
     - As case 33.

   * - 42
     - With one-unit Rin and Rin2 and a two-unit Rf, Rin and Rin with Rin2
       cannot both sit on Rf's centroid.
     - medium
     - Identical half-value units: Rin 2, Rin2 2 and Rf 4 on each side.
     - ``layout/centroids.py`` in ``make layout``.
     - As case 36.

Review of the column bank
-------------------------

The figures of this section come from the sign-off run of commit 8464d47
(benches ``bank``, ``bank_pd`` and ``bank_modes``, transistors with ftr_amp
extracted and every other cell from its schematic, and the logic bench and
the flow in Icarus and OpenROAD).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 24 20 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result

   * - 21
     - Sinking the ibias pin to avss in pd costs the whole 10 uA, 2.95 uA a
       column against the 1 uA target.
     - high
     - An lvt NMOS opens the ibias path in pd and a small PMOS lifts the pin
       to avdd, so the feeding mirror stops. The benches feed ibias from a
       kit PMOS mirror on its own supply and meter the pin current.
     - Bench ``bank_modes``: rows ``bank_standby`` (tt) and
       ``bank_standby_ff_hot``, the tile's avdd and dvdd current plus the
       current into the ibias pin, divided by four.
     - Standby 0.018 uA a column at tt and 1.83 uA at ff_hot; the current into the ibias pin stays below 0.0001 uA and the eight input pins together carry 0.004 to 0.051 uA.
   * - 22
     - In pd the CMFB integrator's node cmx floats, and leakage walks it
       towards a rail within seconds; on wake-up the fold share is then
       off by about 7 uA and the output common mode slews for over a
       microsecond.
     - high
     - An lvt NMOS in ftr_sw ties cmx to vcm in pd, and two small NMOS hold
       s1p and s1n at avss, so the second stage draws nothing from the
       input pins. The wake-up run starts with cmx, cmc, qd, s1p and s1n
       forced to avss in columns 0 and 1 and to avdd in columns 2 and 3.
     - Bench ``bank_modes``: rows ``bank_wake`` and ``bank_wake_offset`` at
       ss_cold, ff_hot and sf_cold, codes +63, -63, +32, -32.
     - Wake-up 0.56 to 0.92 us (ff_hot) over the five corners; offset change across pd 0.14 to 0.19 mV (sf_cold). cmx starts 0.05 to 0.48 V (ff_hot) from its settled level, which follows avdd, so the 0.2 V of the plan is missed at ss_cold, sf_cold and ff_hot while both rows hold.
   * - 23
     - pd raised during the search leaves the sequencer running with the
       OTA off, and done rises on a code up to 63 steps wrong.
     - high
     - pd reaches the logic: while done is low it holds the sequencer in
       reset, and the search restarts 24 cycles after pd falls. After done
       pd holds only the codes.
     - Logic bench at four columns (pd in every slot with the clock running
       and stopped, after done, with rst_n), row ``bank_logic_bench``, and
       the planted fault ``bank_pd_ignored`` (pd not reaching the
       sequencer); bench ``bank_pd`` at tt, rows ``bank_pd_restart``,
       ``bank_pd_early_done`` and ``bank_pd_offset``.
     - Logic bench 0 failures of 180 cases at four columns; with the fault 117 failures. ``bank_pd``: done 8.25 us after pd falls, after 7 strobes, on codes +17, -9, +5 and -23, worst offset 0.075 mV.
   * - 24
     - The tile's bias lines carry about 12 pF on vbn, 9 pF on vbcm and
       120 pF on vbdac; charged by ibias through its filter, vbn and vbdac
       would arrive late.
     - medium
     - Every feed is four copies of a column's, and vbn is driven by a 1:4
       mirror of a small ibias diode at 40 uA. rst_n is released at 4 us.
       A replica DAC unit on column 0's DAC line times the unit's settling
       against the first strobe that needs the DAC.
     - Bench ``bank``: rows ``bank_startup``, ``bank_offset`` and
       ``bank_cal_time`` at every corner, ``bank_offset_mismatch`` over two
       samples at tt, and ``bank_dac_settled`` at every corner.
     - Start-up 1.36 to 1.49 us (ss_hot), calibration 6.65 us, offset below 0.0002 mV on the nominal circuit and 0.11 mV over the two samples. The DAC unit is within 0.018% of its final current at every strobe that needs it; a bit change kicks it by up to 1.1% between strobes.
   * - 27
     - The bank deck has about 2,500 devices: 530 to 1,040 s a corner on one
       core, near the 30-minute aim at its slowest corner.
     - medium
     - The bench ``bank`` calibrates and amplifies; ``bank_modes`` starts
       from codes forced at DC for crosstalk and power-down; ``bank_pd``
       runs pd during a search at tt only.
     - CI's wall time in the README, each bench's time.
     - ``.ci/run`` on a clean clone of 8464d47: 2833 s of wall time on 8
       cores, benches about 20,700 core-seconds. A tile run took 541 to
       607 s, about 190 s of it reading the netlist; ``bank_modes`` 225 to
       282 s; ``bank_pd`` 712 s. The 30-minute aim is missed.
   * - 29
     - bank_modes with codes forced to 0 cannot see the shared lines, and
       the standby figure counted the bench mirror's own reference branch.
     - high
     - Codes +63, -63, +32, -32; quiet columns judged against 0.4 mV and
       the offset change across pd against 0.3 mV; the mirror's reference
       has its own supply, so standby is the tile's avdd and dvdd current
       plus the current into the ibias pin.
     - Bench ``bank_modes``: rows ``bank_crosstalk`` (tt, ss_hot, ff_hot),
       ``bank_standby``, ``bank_wake_offset``. The bench stops if a column's
       offset does not follow its code.
     - Crosstalk 0.19 to 0.31 mV (ff_hot), common-mode kick up to 1.07 mV; the offsets follow the codes (14.3 and 7.2 mV at tt).
   * - 30
     - CI time with the bank, 30 to 45 minutes on 8 cores before any cell is
       drawn, and a bank fault caught by a bank row would rerun a tile
       transient at every corner.
     - medium
     - Rows on their own corners with reasons; both wake-up rails in one
       run; the bank's fault caught by the logic bench; ``bank`` and
       ``bank_pd`` on KLU after a timed comparison with Sparse 1.3.
     - The planted fault ``bank_pd_ignored``; CI's wall time and
       core-seconds in the README.
     - ``bank_pd_ignored`` caught by ``bank_logic_bench`` (117 failures) in
       the same run; KLU took 505 s against 902 s for Sparse 1.3 on one tile
       run at ss_cold with the same printed figures.
