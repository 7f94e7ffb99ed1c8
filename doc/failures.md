# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## ftr_sw

- **Si at W = 40 um put 197 fF on gp.** At L = 0.35 um the product of Ron and
  capacitance is fixed. Si is now sized by the switches' own third harmonic
  (W = 32 um, HD3 of -87 dBc at ss_cold with an ideal amplifier), which leaves
  Ron_i at 466 Ohm at ss_cold and about 150 fF on gp.
- **Reset gates of W = 4/4 um were 5.1 kOhm at 0.9 V at ss_cold.** Both halves
  of a transmission gate are weak at mid-rail on a 1.62 V supply. They are now
  W = 8/12 um, 1.66 kOhm at ss_cold, inside the 2 kOhm that case 8 of the design review asks for.

- **vcm dipped 0.46 V for 30 ns when run rose.** Every signal switch's gate
  swings at once, and the charge reaches the vcm well through the 1 kOhm
  reference, nearly forward biasing the well's junctions. It was seen on the
  power-up plot. A 2 pF decoupling capacitor on vcm inside ftr_sw holds the
  dip to 84 mV at tt.
- **THD at sf_cold reached -62.2 dBc at an input common mode of 0.75 V and
  -69.96 dBc at 0.80 V.** The summing node sits at (2 vicm + vocm)/3, 0.83 V
  at vicm = 0.8 V, where the lvt PMOS switches lose gate drive and gain body
  bias, and their Ron rose from 454 to 986 Ohm. Each signal switch is now a
  transmission gate: the PMOS (W = 32 um) with an nfet_01v8_lvt of
  W = 4 um, L = 0.15 um, driven by a fourth inverter (run_c). The NMOS gains
  drive where the PMOS loses it. THD at 0.8 V on the extracted core is now
  -92.6 dBc at sf_cold and -93.2 dBc at ss_cold.
- **Wider NMOS halves (W = 6 to 12 um) cost 2.5 to 3.4 dB of HD2 at a full
  trim code at sf_cold.** gp and gn then sit 15 mV apart, and the NMOS
  junctions on gp and gn differ by that much. W = 4 um flattens Ron enough and
  adds only 8 to 27 fF to gp.

## ftr_dac

- **The DAC's total load on fp and fn varied by 4.9% of a unit over the code.**
  22 mV across a W = 1 um sign switch was seen through the sinks' output
  resistance. The sign switches are now W = 10 um, and the variation is 0.43%.
- **The unit current is 8% below its design value.** In the kit's model a
  stack of four L = 8 um devices carries 0.90 to 0.94 of a quarter of the
  diode's current, not exactly a quarter. It is not corrected in the mirror.
  The step is set through `UNIT_CURRENT_UA` in `spice/gen_ftr_dac.py` with this
  ratio in mind.

## Benches

- **A `<` or `>` in a `.control` expression is read as redirection.** The trim
  sweep printed errors and set no sign bit. Comparisons use `lt`, `gt` and `eq`.
- **Vectors made by `let` belong to the current plot**, so they vanish from
  view after the next `op`. Loop state in the trim sweep is kept in `set`
  variables.

## ftr_amp and ftr_bias

- **The bias collapsed at 1.62 V.** A pfet_01v8 needs 1.17 to 1.27 V of gate
  drive there, so vbpc fell to 0.12 V. The cascodes, the CMFB devices and the
  vbpc diode are now pfet_01v8_lvt.
- **The output had a second stable state at 0.03 V after power-up.** The input
  common mode was dragged to 0.6 V through Rf and the tail went into triode,
  while the fixed PMOS share equalled the sinks plus the starved pair, so the
  CMFB had no authority. The fixed share is now below the sinks plus half the
  DAC, and the CMFB sets most of the folding current.
- **The degenerated CMFB left a common-mode error of 14 to 32 mV.** An
  undegenerated integrating path on cmx now removes it (+1.8 mV at every
  corner).
- **Rz of 1.4 kOhm gave 96 degrees and 14.6 MHz.** Rz and Cc were retuned.
- **Output noise was 265 uVrms at tt.** The loop is nearly single-pole, so
  its noise bandwidth is about 1.4 times the -3 dB bandwidth. The input pair
  was widened from 40 to 64 um.
- **The DAC reference slewed for 10 us after power-up.** The 360 sink gates of
  the DAC put about 30 pF on vbdac, and the reference diode carried 1 uA. The
  search ran while the unit current still grew, so at tt a seed with 3.25 mV
  of untrimmed offset ended at 6.4 mV. The reference now carries 40 uA through
  forty fingers at the DAC's own density, without a cascode (which sat in
  triode at 1.62 V and -20 C), and the same seed ends at 0.11 mV.
- **Start-up took 2.6 us at ss_cold.** Once the DAC current arrived, the
  integrating CMFB path had to slew cmx back by 0.64 V, because its capacitor
  went wholly to avdd and started the share off. The degenerated path alone
  left 43 mV of common-mode error meanwhile. The capacitor is now split
  between avdd and avss, so cmx starts near its settled level, and start-up
  takes 1.09 to 1.16 us at every corner.

## ftr_latch and ftr_sar

- **A NAND SR latch straight on the StrongARM outputs made one side win every
  decision.** The NAND inputs load the two sides by the held state. One
  inverter now buffers each side into a NOR SR latch.
- **A cross-coupled pair at L = 0.5 um gave up to 1.6 mV of reverse
  hysteresis.** It was not numerical (tighter reltol and step changed
  nothing). L = 0.3 um is used, and the cause is not known.
- **The logic ran at twice the clock rate in d_cosim.** adc_bridge reports an
  unknown level between its thresholds, and Icarus counted 0 to X and X to 1
  as two rising edges. The d_cosim wrapper reads X and Z as 0.

## Benches

- **The common-mode phase margin read 428 degrees.** Broken at cmi, the
  common-mode loop's phase starts at 180 degrees, because the path through Rf,
  the summing nodes and the input pair's tail is a positive loop with a gain
  above one on its own, so the loop opened at cmi has a right-half-plane pole.
  A transient kick of the closed loop settles cleanly. The stb deck now takes
  the phase at crossover in (-360, 0] before adding 180 degrees.
- **The forty screening runs of the cal bench all read zero offset.** The
  screening operating point was taken with the supplies of the transient,
  which start at 0 V. The screening deck now uses DC supplies, and the spread
  check caught the fault as intended.
- **The calibration time read 6.40 us at some corners and 6.50 us at
  others.** The benches released rst_n exactly on a rising clock edge, so
  whether that edge counted was a race of the asynchronous reset's release.
  The clock now starts 50 ns later, the release falls half a cycle from an
  edge, and the time reads 6.45 us at every corner.
- **`save` limits what `.control` can read.** The thd_trim deck read an
  unsaved v(dvdd) and the decision deck an unsaved v(vop,von).
- **The trim step read 1.7% low at the carry codes near zero.** The DAC's bit
  weights do not add exactly linearly: at tt the step grows from 0.2245 mV at
  code 0 to 0.2394 mV at code 61, so the carries near zero gave 0.2353 mV
  against the full sweep's 0.2394 mV. The trim bench now takes each carry at
  the lowest and the highest magnitude where it occurs (39 codes), which gives
  the sweep's step and range.
- **ngspice hung when d_cosim could not open the logic.** After "Unable to
  open input file" the run waited on a lock and never ended. cal.py reads the
  output as it comes and stops ngspice at the first such line, naming the cause.
- **The logic's absolute path was lowercased on the model line.** cal.py now
  copies the logic into each run folder and loads it by its lowercase file
  name.

## ftr_amp layout

- **Channel ports shorted to the routes above them.** The first port channel
  put gp and cmi on met2 under met2 tracks of the pair rows. The ports now run
  on met3 in the channel, and the spines rise in device-free corridors.
- **LVS counted the input pair's dummies as devices.** With their gates on
  avss and their diffusions on tail, Netgen kept them. Gate, source and drain
  of every dummy are now on tail, and LVS drops them.
- **Resistor dummies left floating gave a false operating point** and the
  transient fell back to its own start. Both ends of each dummy are on avss.
- **DRC: rpm.1a, capm.2b and capm.11, li.5, licon.9 with psdm.5a, m3.2 in the
  vop/von crossover, m3.6 (pad area) and lvtn.2, nsdm.1, psdm.1 at implant
  edges.** Each was fixed at its cause in the script: resistor implant
  enclosure, MIM spacing to its plate vias, li1 spacing at the shield strips,
  tap contacts kept out of the other implant, a wider crossover jog, a minimum
  area on single met3 landings, and implants drawn to the row's edge.
- **Via and met1 spacing at the substrate taps.** The taps' met1 met the drops
  of the row above. The taps sit under one track of their own.
- **The shield made loops**, which carry eddy currents and break the one-point
  tie. The script merges the shield and stops unless it is one piece with no
  hole, tied to avss once.
- **A short between cmx and qd**, two nets of the CMFB's PMOS rows whose
  routes met. LVS found it, and their routes were separated.
- **gp and gn differed by 1.1 to 1.8% of their capacitance to avss** while
  rows were moved. The tracks of twin nets were not at mirrored heights and
  the gp and gn spines ran to different heights. Twin nets now share track
  heights, gp and gn swap places between the pair rows, and the spines end at
  the same height: 10.640 and 10.665 fF, 0.24%.
- **DRC capm.11 when the resistor array left the row of Rcm.** The row's
  upper tracks had cleared the integrator capacitor only because the 31.5 um
  resistor units made the row taller than the capacitor. Without them the cmx
  via stood 0.7 um from the plate. The row's body now reaches 0.86 um above
  the highest capacitor plate, whatever the resistors are.
- **gp and gn differed by 5.2% of their capacitance to avss** (10.53 and
  9.99 fF) when the feedback resistors moved to a row of their own. gn's gate
  track, the highest of the second pair row, then faced cms 1.4 um above it
  (0.57 fF), because the avss track of the resistor dummies, which had lain
  between them, left with the array. The row keeps an avss track lowest in
  its band, and gp and gn now differ by 0.16%.
- **The layout fault's check built from a stale GDS.** The fault's patch was
  applied to the script, but the GDS of the earlier build was used. The
  fault's build step now rebuilds the GDS from the patched copy.

## Benches on the extracted core

- **Device names inside ftr_amp vanished on extraction.** cal.py read a
  drawn parameter of XM1P and decision.sp altered XM8P; the extracted
  netlist renumbers them. cal.py now reads an input device of the latch
  (a schematic cell expanded after ftr_amp), and the 7 mV second-stage
  mismatch is a current of gm8 x 7 mV, 13.1 uA (the largest over the five
  corners), drawn from avss into vop, as a driver 7 mV weaker would leave.
- **The noise shares named the extracted fingers one by one.** noise_shares.py now sums
  them by the schematic device that each finger came from.
- **The worst untrimmed offset fell from 6.1 to 3.5 mV at tt** when ftr_amp
  became its extraction. Nothing had improved: the extracted netlist has a
  device for each finger, so each fixed seed draws another circuit, and the
  schematic's worst seed was a 3.3 sigma draw. The rms of the 40 screening
  offsets (1.85 and 1.56 mV) is now printed beside it in the README.
- **The design review's reset-gate check named a print the sw bench did not
  make.** The sw bench now ends with an operating point with orst high and a
  current across each reset gate, and prints both resistances.
- **The sw bench's new reset-gate point drove orst from an ideal source.** It
  now goes through 200 Ohm like every other control of the bench; the
  figures did not move, as the gates draw no current.
- **The sw bench read the first-stage reset gate at 0.9 V only,** while the
  first stage's outputs sit anywhere from 0.4 to 1.0 V. It now sweeps that
  range in 50 mV steps and prints the worst. The worst stays 1.59 kOhm at
  ss_cold at 0.9 V; at tt and sf_cold it lies at 1.0 V (461 Ohm and 1.19
  kOhm), where the 0.9 V point had read 304 and 890 Ohm.

## Model and logic

- **Two poles taken from the loop gain at its crossover gave a closed loop 6
  to 11% narrower than the transistors.** Least-squares fits of two poles to
  the loop gain were 14 to 22% narrower at tt, depending on the band. The Miller zero
  lifts the extracted loop above crossover, more than two poles allow. The
  model bench now matches its two poles to the loop gain at 1.6 times the
  crossover, where a loop with a 60 degree margin has its closed-loop -3 dB
  point, and the model's bandwidth lies within 0.02 to 2.7% of the
  transistors' at the five corners.
- **A first model bench fitted the two poles to the transistors' closed-loop
  response.** The bandwidth row then compared the model with its own fit. The
  closed-loop response is now only the reference that the model is judged
  against.
- **The logic's reset test ended with $fatal on a failure,** so a faulty
  logic made the logic bench crash instead of printing its figures, and a
  crash catches no fault. The test now ends with $finish, and `make` and the
  bench read the failure counts.
- **The calibration time moved from 6.45 to 6.65 us** with the two-flop
  release synchroniser, as designed. Every fixed event time of the cal and
  system benches still falls after done.

- **The model bench carried its own copy of the stb bench's Tian probes,**
  because the stb sweep started at 10 kHz, above the 2.8 kHz dominant pole,
  where no DC loop gain can be read. The stb body now sweeps the differential
  loop from 10 Hz and writes it, and the model bench runs that body; the
  phase margins did not move.

## Datasheet benches

- **The stability runs over load, bias and vcm source had a copy of the
  bench fixture** with those three as parameters. The fixture itself now
  carries them, with the sign-off values as defaults.
- **`wrdata thd_$level.dat` inside a `foreach` wrote nothing.** ngspice read
  `$level.dat` as the name of one variable. The THD-against-amplitude deck now
  names each record in full.

## Gain 4

- **The removable Miller part's switch at W = 12/24 um was 823 Ohm at 0.9 V at
  ss_cold.** zp swings with vop, so the gate sits at mid-rail at the output's
  common mode, where both halves of a transmission gate are weakest on a
  1.62 V supply. At W = 36/72 um it is 274 Ohm there, about a third of Rz in
  series with a quarter of Cc.
- **The noise bench's first input-referred figure read 533 uVrms in gain 2.**
  ngspice's inoise_total integrates the output density divided by the gain at
  each frequency, which grows without bound above the closed-loop bandwidth.
  The bench now divides the integrated output noise by its own low-frequency
  gain, read by a one-point AC run before the noise run.
- **A loop variable in the layout script shadowed the table of the switch
  band's track heights,** so the gate and supply tracks of the Cc switches were
  drawn at the zp height. LVS showed zp shorted to zn with the switch gates
  open. The table has its own name now.
- **vop and von differed by 5.3% in capacitance to avss** after the split
  Miller capacitors moved the integrator capacitors next to their spines; their
  bottom plates are avdd on the left and avss on the right. The spines now run
  over the Rcm units and the capacitors start 27 um from the axis (0.75%).
- **rfp and rfn differed by 1.55%,** because the Rf ends sat beside the vop and
  von crossover at the axis, which is not mirror-symmetric. RIP2 and RIN2 now
  sit next to the axis (0.00%).
- **A spine of cmc and cmd on each side added 33 fF to cmc,** and pm_cm at
  ff_hot fell to 60.3 degrees. cmc and cmd keep one mirrored pair of spines,
  and the spines of cmx and qd, which do go to both sides, are placed last
  (62.4 degrees).
- **The first settling measurement took the final value at the end of its
  window,** so a slow drift read as settled. The post scripts now print no
  figure unless the output moves by less than half the 0.1% band over the
  window's last 0.3 us.
- **The output common-mode error reached 11.8 mV in one of the eight mismatch
  samples at tt** (row `out_cm_error`, 10 mV), in the first full run with gain 4.
  The new devices changed each seed's draw, and the samples of the previous
  circuit had stopped at 5.1 mV by chance: over 60 seeds of the extracted core
  the error had a sigma of 3.9 mV. It is the input offset of the CMFB
  integrator, its pair M14 (4 x 2 um) and its mirror M16 (2 x 2 um). With M14
  at 16 x 2 um and M16 at 4 x 8 um the sigma is 1.7 mV on the schematic.
  M14 at 16 x 4 um gave 1.3 mV, but its gate capacitance on cmi cost 4 degrees
  of common-mode margin at ff_hot.
- **Two poles from the loop's crossover and margin alone left the gain-2
  model 7.3% (tt) to 9.9% (ff_hot) narrower than the transistors,** on the
  schematic, because gain 2's loop falls more slowly than two poles above
  its crossover. A least-squares fit over a band around the crossover moved
  with the band chosen (-8.5% over an octave, +0.1% over two decades at
  ff_hot, but +11.2% in gain 4), which is a tuned factor again. The poles
  from crossover and margin now only start a least-squares fit of the closed
  loop T/(1 + T) over the whole loop sweep (3.1 to 8.1% in gain 2, 0.2 to
  1.7% in gain 4, extracted).
- **A left-half-plane zero for Rz with a third real pole beside it was not
  what the loop holds.** Fitted on the loop sweep at tt from twelve starts,
  the zero either cancelled a pole or ran off to infinity with one, which
  gave back the two-pole loop (5.8% narrower than the transistors), or ran
  off to infinity alone, which left three real poles. Rz sits just above
  1/gm2, so its zero lies far out. The loop's phase beyond the dominant pole
  behaves as two poles at 34 to 45 MHz and 90 to 194 MHz, and a zero in the
  right half-plane at 0.3 to 0.8 GHz. Three real poles with a signed zero
  fitted well, but their two upper poles met at 72 MHz in gain 4 at ff_hot,
  where the fit wants a complex pair (Q 0.507), and from a third pole twice
  the second it did not settle in gain 2 at ss_cold and sf_cold. The model now has a pole pair written with w0 and Q,
  which may be real or complex, and a zero of either sign. It follows the
  closed loop of the measured loop gain within 0.15% (0.65 to 0.77% in gain
  2, 2.65 to 3.34% in gain 4 against the transistors, extracted).
- **The first g4-high calibration check required the input pins within 1 uV
  of zero where the offset is read.** They read 2.3 uV, and 0.46 mV with the
  planted fault, from the circuit's own input current through the 100 Ohm
  source. The check now allows 1 mV, which still shows that the 0.1 V hold
  has ended.
- **The model bench stopped at every corner once the amplify controls
  included a shared file,** because the bench writes its own decks outside
  signoff, and ngspice cannot read $ROOT. The bench now types each included
  file into its decks, with a test.

## Release of reset

- **The datasheet allowed rst_n to be released at any time,** but a release
  3 us into a 10 us supply ramp at ss_cold (avdd 0.49 V) raised done 10.55 us
  later, and a release below about 1.13 V left one mismatch sample two steps
  from its code. The logic starts as soon as dvdd reads high, while avdd, vcm
  and ibias are still rising. The datasheet now states the condition, from
  the `release` bench of `make datasheet`.
- **The release table then showed the right code for every release, even 3 us
  into the ramp.** The d_cosim input bridges switched at 0.3 and 0.7 of the
  final dvdd, so the logic saw no clock and no release until dvdd passed
  1.13 V at ss_cold, while the kit's cells switch from well under 1 V. The
  release benches now fix the thresholds at 0.3 and 0.8 V, as parameters of
  the freshtrim cell that every other deck leaves at their old values.
- **The release 3 us into the ramp at ss_cold stopped in one mismatch sample
  with a time reversal in Icarus.** ngspice backed up past a clock edge that
  the logic had already taken 10 ps after the bridge switched. A maximum
  step of 1 ns and a clock moved by 0.2 ns failed again at the same edge,
  and a bridge delay of 0.5 ns at three other edges. An input delay of 1 ps
  ran clean, and the release benches use it. The other whole-circuit decks
  keep 10 ps and have not met it.

## Offset over the input common mode

- **The offset moved with the input common mode by 0.485 mV at four sigma in
  gain 2** (0.303 mV in gain 4) against the 0.3 mV of row `offset_cm_shift`,
  in the first run of the `offset_cm` bench on 1.41 um wide resistor units
  (one 7.5 kOhm unit for Rin and Rin2, two for Rf), at tt with ftr_amp
  extracted (commit b4ace38). ff_hot gave 0.483 and 0.304 mV. The one-sigma
  shift per 100 mV was 0.121 mV, and the largest of the 40 samples 0.327 mV,
  which a limit on the worst sample would have passed. Calibration ties the
  summing nodes to vcm with the feedback open, so a ratio mismatch of Rf/Rin
  between the halves stays after the trim, and the kit's res_high_po mismatch
  of 0.0388/sqrt(w l) left about 1% of ratio mismatch between the halves.
  The nominal circuit shifts by less than 0.1 uV, so the earlier row at
  ff_hot on the nominal circuit could not fail. Every resistor is now made of
  identical 3.75 kOhm units of three 1.41 um strips in parallel (Rin and
  Rin2 two units a side, Rf four), nine times the old area per resistor, and
  the shift fell to 0.208 mV in gain 2 and 0.120 mV in gain 4 at tt
  (0.201 and 0.114 mV at ff_hot), with ftr_amp extracted.
- **The offset-shift rows first ran only at tt and ff_hot, and missed their
  worst corners.** At ss_cold and sf_cold (1.62 V, -20 C) gain 2 read 0.257
  and 0.297 mV against 0.3 mV, in `signoff sim` of `offset_cm` on commit
  16db6f1. The shift toward 0.8 V grew to 0.074 mV one sigma at sf_cold while
  the shift toward 1.0 V stayed at 0.052 mV as at tt: at the low end the
  PMOS of each signal switch loses gate drive and its NMOS takes over, so the
  switches' Ron mismatch between the halves moves with the input common mode
  as well. The rows now run at ss_cold and sf_cold too. The margin there is
  1%; the remedy at its source is lower and better-matched switch Ron in
  ftr_sw, which is left for the drawing of ftr_sw.
- **`offset_cm` at ss_cold reached signoff's 20-minute time-out** after 40
  of its 41 decks in `.ci/run` on a clean clone of 44223cc, so rows
  `offset_cm_shift` and `offset_cm_shift_g4` had no value there and freshtrim
  ended in SIGNOFF FAIL (6808 s of wall time). The same circuits and benches
  had passed on 42f95ed in 6623 s on the same machine. Cause: that machine
  ran two to three times slower per core than the one the README's bench
  times come from (`stb` at tt alone took 22 s, against 6 to 11 s), and each
  of the bench's 246 operating points starts from nothing with dynamic gmin
  stepping, about 3.7 s a point at tt against about 2 s to read a deck. The
  remedy is under "Run time of the sign-off" below; the bench now takes
  389 s at tt.

## Column bank

- **A 33-bit d_cosim output port hung ngspice without a message.** The first
  wrapper of the four-column logic gave all its outputs in one 33-bit vector,
  and the tile's transient never finished (an hour at ss_cold before it was
  stopped). ngspice's Icarus adapter carries each port in one 32-bit word,
  so its loop over the changed bits never ended. `done` now leaves through a
  port of its own ahead of a 32-bit vector, which keeps the deck's node
  order, and tests/test_logic.py runs the bank logic through d_cosim with a
  time-out and checks all 33 outputs against the node order of
  spice/ftr_bank.spice.
- **pd between the release of rst_n and the synchroniser's second edge lost
  the long wait.** With the clock stopped, such a pd pulse gave the 8-cycle
  wait after it instead of the 24-cycle wait for the bias, because the flag
  that selects the long wait was cleared on every edge of the release. It is
  now cleared only while the two synchronisers agree. The logic bench's case
  "pd after edge 0, clock stopped" found it.
- **The flow refused a flop with both an asynchronous set and reset**
  (yosys-slang: "simple if-else pattern expected"). The long-wait flag has an
  asynchronous set from pd and a synchronous clear.
- **The switch that opens the ibias path in pd was nearly off at ss_cold.**
  A regular nfet_01v8 in series with the tile's ibias diode sat with its
  source at about 0.77 V, where body effect left it with too little gate
  drive at 1.62 V and -20 C; fed from an ideal 10 uA the pin rose to 2.4 V.
  It is an nfet_01v8_lvt of W = 4 um, L = 0.5 um.
- **One column's full-scale step moved its neighbours' outputs by 1.07 mV.**
  With codes forced to +63, -63, +32 and -32 and vbdac shared directly, a
  0.4 V step on column 0 drove its fold node down to about 0.3 V, its DAC
  stacks dumped their channel charge into vbdac, and a quiet column's trim
  current moved by about 2% a clock period later (bank_modes at tt, against
  the 0.4 mV of row bank_crosstalk). Each column now takes vbdac through its
  own 10 kOhm res_high_po, which leaves 0.27 mV at tt and 0.31 mV at ff_hot.
  The filter slows the stepping column's own trim current a little, and its
  offset change across pd rose from 0.05 to 0.15 mV at tt (row limit 0.3 mV).
- **vbn arrived late when its copy was cascoded from vbnc.** vbnc comes up
  only at the end of the supply ramp at ss_cold, so a vbn mirror whose copy
  waited for it delayed the tile's start-up to 1.87 us. The copy now has a
  wide lvt cascode on its own gate and needs no vbnc (1.66 us in the same
  scratch deck). That comparison ran outside signoff without the kit's
  compatibility mode, so only the direction of the change is taken from it;
  the row bank_startup reads 1.36 to 1.49 us over the corners.
- **Scratch decks without the kit's compatibility mode gave other figures.**
  A deck run by hand without `set ngbehavior=hsa` gave a different operating
  point for a multi-finger lvt device and a trim range 16% off (12.0 against
  14.3 mV). signoff's start-up file sets it, so a deck run by hand must too.
- **The standby window first read the decay from the forced start.** The
  first pd of bank_modes now lasts 2 us and the current is averaged from 1.5
  to 1.95 us.
- **The DAC settling figure first took a bit's kick for the settling.** The
  replica unit on column 0's DAC line left the 1% band after a bit changed
  (up to 1.1% at ff_hot, 5.8 us) and a mismatch sample read a settling time
  after its second strobe, while at every strobe the unit was within 0.02%
  of its final current. The row bank_dac_settled now reads the unit at the
  strobes that the DAC carries, and the kick is printed beside it.

## Run time of the sign-off

- **`.ci/run` did not finish within its 7200 s** on the check machine, on
  2eae735. Three causes, each measured at tt with signoff's start-up file:
  - The DAC's 312 unit sinks were 45% of a column's kit devices and about
    half of its simulation time. Each bit's unit stacks are now one stack of
    unit devices with m equal to the number of units and mult the same, so
    the stacks share their middle nodes; a column has 88 sink devices
    instead of 312. W and L stay the unit's, so every bit keeps the unit's
    model bin and corner shift, and mult gives the kit's one draw the spread
    of that many units: on 16 units, 8 seeds gave a current spread of 0.185%
    against 0.188% for 16 separate stacks (0.89% with m alone, without
    mult), with the same nominal current to eleven digits. The thd transient at tt (Sparse, 6,050 time points) took
    70 s against 132 s, the two run side by side; the 39 trim codes gave the
    same shifts to within 1e-13 V, and the bank and the system bench the same
    figures.
  - Newton's method never converges from its first guess on this circuit,
    so each operating point spent 100 iterations before its gmin stepping.
    The cause is not found: the column without its latch, or without its
    DAC, fails the same way, so it lies in the bias, the amplifier or the
    switches. Every operating point ended in gmin stepping before as well,
    so noopiter changes where the search starts, not where it ends.
    A DC sweep does not help: Newton fails even from the solution one trim
    code away, and every point of the sweep fell back to gmin stepping.
    `.options noopiter` in the benches made of operating points (trim,
    trim_sweep, offset_cm, the screening decks of cal) starts at the gmin
    stepping: 73 s against 119 s for the trim deck, with the same table to
    1e-13 V.
  - Sparse 1.3 solved the long transients. `.options klu` in them (thd,
    thd_g4, thd_cm, thd_cm_g4, thd_trim through `thd_drive.spice`; system,
    cal, cal_g4, release_end, toggle_g4, decision, bank_modes) took 53 s
    against 70 s for thd and 244 s against about 320 s for system, with the
    same printed figures.

  Scratch timings first taken without signoff's start-up file blamed the
  reading of the deck (15 s for a column, 211 s for the bank). With the
  start-up file a column reads in 2.9 s and the bank in 11.5 s (2.2 and 6.5
  s now), so reading was never the cost, and the README's earlier "about
  190 s reading" a tile is gone.

  Through `signoff sim` at tt, trim went from 186 to 91 s; offset_cm took
  389 s and cal 423 s, side by side, each with its two ngspice runs at a
  time, and the bank 740 s. `.ci/run` on a clean clone of 4a27682 passed in
  4648 s on the machine where 42f95ed had taken 6623 s. Its last bench run
  was bank_pd (1037 s), which signoff started last: it starts the runs in
  the order of the rows, the locked file's first, and bank_pd's rows stood
  near the end of the configuration. The configuration's own rows of
  bank_pd, offset_cm and release_end now stand before its other rows.
