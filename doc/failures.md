# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## ftr_sw

- **Si at W = 40 um put 197 fF on gp.** At L = 0.35 um the product of Ron and
  capacitance is fixed. Si is now sized by the switches' own third harmonic
  (W = 32 um, HD3 of -87 dBc at ss_cold with an ideal amplifier), which leaves
  Ron_i at 466 Ohm at ss_cold and about 150 fF on gp.
- **Reset gates of W = 4/4 um were 5.1 kOhm at 0.9 V at ss_cold.** Both halves
  of a transmission gate are weak at mid-rail on a 1.62 V supply. They are now
  W = 8/12 um, 1.66 kOhm at ss_cold, inside the 2 kOhm the second review asks.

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
