# freshtrim datasheet

freshtrim drives the sampling capacitors of a column ADC in an image sensor.
It is a fully differential amplifier with a closed-loop gain of 2, set by
res_high_po resistors (Rin = 7.5 kOhm, Rf = 15 kOhm). Its OTA has a folded
cascode first stage with an nfet_01v8_lvt input pair and a common-source
second stage with Miller compensation on cap_mim_m3_1. A continuous-time CMFB
senses the outputs through 200 kOhm res_high_po resistors and sets the folding
current of the first stage, so one loop fixes every common-mode level.

At power-up the amplifier trims its own input offset. While `rst_n` is low and
during calibration, the signal switches open the feedback and tie the summing
nodes to vcm. The OTA then works open loop as the preamplifier of a StrongARM
latch, and a 7-bit signed current DAC injects into the folded nodes. The
search logic runs seven decisions and holds the code, and `done` rises. From
then on the amplifier works closed loop with the code held, until the next
reset.

All figures on this page come from simulations of the schematic with estimated
wire loads, on the kit's models, made before ftr_amp was drawn. The figures of
its extracted layout are in [layout.md](layout.md).

## Pins

| pin | direction | description |
|---|---|---|
| vip, vin | in | Differential input, common mode near 0.9 V, 7.5 kOhm to the summing node |
| vop, von | out | Differential output, 1.6 Vpp full scale around 0.9 V, 2 pF load each |
| vcm | in | 0.9 V common-mode reference (1 kOhm source assumed), also the well of the signal switches |
| ibias | in | 10 uA bias current flowing into the pin |
| clk | in | 10 MHz clock |
| rst_n | in | Active-low reset; calibration starts when it is released |
| done | out | Low during and after reset, high once the trim code is held |
| avdd, avss | supply | Analog supply, 1.62 to 1.98 V |
| dvdd, dvss | supply | Supply of the switch drivers, the latch and the logic, at the avdd level |

## Characteristics

The table gives the worst value over the four sign-off corners, from
`signoff run signoff/freshtrim.toml` on a clean clone (see the README). The
corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C),
ss_hot (ss, 1.62 V, 85 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R
and C).

| parameter | condition | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|---|
| Gain at the pins | whole circuit, +-0.2 V steps after done | 2.000 | 2.000 | 1.999 | 2.000 | 1.98 to 2.02 |
| -3 dB bandwidth (MHz) | 2 pF per output | 24.6 | 22.7 | 18.8 | 26.1 | >= 10 |
| Differential loop crossover (MHz) | Tian probes at gp, gn | 14.3 | 13.8 | 11.2 | 14.7 | |
| Differential phase margin (deg) | | 63.6 | 65.5 | 65.5 | 62.7 | >= 55 |
| Common-mode loop crossover (MHz) | Tian probe at cmi | 6.5 | 5.7 | 5.2 | 7.6 | |
| Common-mode phase margin (deg) | | 68.0 | 70.8 | 69.8 | 64.0 | >= 45 |
| THD (dBc) | 1.6 Vpp differential, 200 kHz | -93.3 | -86.2 | -85.6 | -94.1 | <= -70 |
| THD, 8 mismatch samples (dBc) | worst sample | -90.0 | | | | <= -70 |
| THD at trim code +63 / -63 (dBc) | | | -79.5 / -79.5 | | | <= -70 |
| Output noise (uVrms) | .noise, 1 kHz to 100 MHz | 270 | 244 | 283 | 299 | |
| Dynamic range (dB) | an estimate from .noise | 66.4 | 67.3 | 66.0 | 65.5 | >= 62 |
| Supply current (mA) | both supplies, amplify mode | 0.64 | | | | <= 2 |
| Start-up (us) | output CM within 25 mV of vcm | 1.12 | 1.09 | 1.16 | 1.14 | <= 2 |
| Trim range (mV) | input-referred, smaller sign | 14.6 | 12.9 | 15.5 | 16.5 | >= 10 |
| Largest trim step (mV) | input-referred | 0.24 | 0.21 | 0.26 | 0.27 | <= 0.4 |
| Offset before trim (mV) | worst of 40 seeds | 6.07 | 6.18 | 6.15 | 6.01 | |
| Offset after trim (mV) | nominal and the 2 worst seeds | 0.11 | 0.06 | 0.08 | 0.02 | <= 0.6 |
| Calibration time (us) | from release of rst_n, half a cycle before an edge | 6.45 | 6.45 | 6.45 | 6.45 | <= 10 |
| Signal switch Ron (Ohm) | 0.9 V, +-30 uA | 359 | 466 | | | |
| Ron_f / Ron_i | | 2.002 | 2.009 | | | 1.98 to 2.02 |

Input-referred means at the OTA's input: the closed-loop differential output
divided by the noise gain of 3. The noise figures are small-signal estimates.
ngspice has no periodic noise analysis, so the clocked parts are not included.

![Closed-loop response at the four corners](ac.png)

![Output spectrum at tt](spectrum.png)

## Calibration

Counts are 10 MHz clock cycles after the release of `rst_n`.

| cycles | run | orst | lclk | half | trim code |
|---|---|---|---|---|---|
| reset, and 1 to 8 | low | high | low | low | 0 |
| each decision, 2 cycles | low | high | low | as below | bit under test set |
| each decision, 5 cycles | low | low | low | as below | held |
| each decision, 1 cycle | low | low | high | as below | held, cmp sampled at its end |
| 65 on | high | low | low | low | held, done high |

The first decision is taken at code zero with `half` low and sets the sign
(trim[6] = 1 when vop > von). For the six magnitude decisions, from bit 5 down,
`half` is high, and the half-step cell sinks half a unit against the magnitude
current. A bit is kept while the latch still agrees with the first decision,
so the search rounds to the nearest code. The DAC splits the current of every
off bit equally between fp and fn, so its total load on the folded nodes does
not depend on the code. A unit is 0.21 to 0.27 mV input-referred.

![Power-up, calibration and input steps at tt](power_up.png)

## Checks of the design review

| bench | what it shows | result |
|---|---|---|
| `decision` | in calibration, code +32 then -1 flip the latch, so nothing carries over between decisions | flips at every corner, also with 7 mV of mismatch in one second-stage driver |
| `decision` | output difference left at the end of a reset with that mismatch | 0.9 to 9.5 mV (ss_cold worst), about 0.07 mV at the input after a preamplifier gain of about 130 |
| `sw` | Ron and the ratio of the feedback to the input switch at 0.9 V | 359 Ohm and 2.002 at tt, 466 Ohm and 2.009 at ss_cold |
| `thd_trim` | THD with the trim code at +63 and -63, where the output common mode would move if the DAC's load did depend on the code | -79.5 dBc, output common mode 0.902 V in both |

A planted fault (`tests/faults/no_s1_reset.patch`) removes the s1p-s1n reset
gate. The sign-off run applies it to a copy, and the `decision_flip` row fails
there, as it must.

## Corner crossings

`make crossings` runs the shortest bench of each block, and the whole circuit,
at the crossings of the ranges that the sign-off corners leave out. It is not
part of CI. Its last run (on the schematic before the vcm decoupling
capacitor was added) met every row:

| crossing | process, supply, temperature, R and C | worst figures |
|---|---|---|
| ff_low_hot | ff, 1.62 V, 85 C, low | BW 25.1 MHz, PM 62.9 / 63.8 deg, THD -87.7 dBc (-86.9 over 8 samples) |
| ss_cold_rclow | ss, 1.62 V, -20 C, low | BW 30.8 MHz, PM 61.8 / 65.6 deg, THD -82.1 dBc (-75.1 over 8 samples) |
| ff_hot_rchigh | ff, 1.98 V, 85 C, high | BW 19.3 MHz, PM 65.9 / 70.0 deg, THD -94.6 dBc |
| ff_cold_high | ff, 1.98 V, -20 C, low | BW 31.6 MHz, PM 62.0 / 65.5 deg, THD -96.3 dBc |
| ss_hot_high | ss, 1.98 V, 85 C, high | BW 19.5 MHz, PM 65.5 / 70.2 deg, THD -92.2 dBc |

At every crossing the gain was 1.999 to 2.000, start-up 1.08 to 1.20 us,
supply current 0.62 to 0.66 mA, trim range at least 12.9 mV with steps of at
most 0.27 mV, Ron_f / Ron_i within 2.000 to 2.010, and both decision checks
flipped. The weakest case is slow and cold with low resistance and
capacitance, where one mismatch sample reaches -75.1 dBc.

## Limitations

- The common-mode loop opened at cmi contains a positive loop of its own,
  through Rf, the summing nodes and the tail of the input pair. The closed
  loop is stable (a transient kick settles), and the stb bench reads the
  margin from the phase at crossover taken in (-360, 0] degrees.
- A slow path of the CMFB integrates on cmx (1.3 pF). Its start point is set by
  splitting the capacitor between avdd and avss.
- The vcm pin carries the wells of the signal switches. It must be driven
  from a source of at most about 1 kOhm, and a 2 pF capacitor inside ftr_sw
  holds the kick of the switch gates when `run` changes.
- The logic's reset is asynchronous and has no synchroniser. Release `rst_n`
  away from a rising edge of `clk`, or the first cycle may or may not count
  (the calibration then takes 6.4 or 6.5 us).
