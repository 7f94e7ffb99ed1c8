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
