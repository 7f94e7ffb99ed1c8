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

The figures on this page come from the sign-off run of `.ci/run` on a clean
clone (see the README), unless a section names another run. In them ftr_amp,
the OTA with its CMFB, feedback resistors and compensation capacitors, is
simulated from the capacitance extraction of its drawn layout
([layout.md](layout.md)); the bias, the switches, the DAC, the latch and the
logic buffers are simulated from their schematics, and the logic runs in
d_cosim.

## Pins

| pin | direction | description |
|---|---|---|
| vip, vin | in | Differential input, common mode 0.8 to 1.0 V, 7.5 kOhm to the summing node |
| vop, von | out | Differential output, 1.6 Vpp full scale around 0.9 V, 2 pF load each |
| vcm | in | 0.9 V common-mode reference (1 kOhm source assumed), also the n-well of the PMOS signal switches; the NMOS switches have their bodies on avss |
| ibias | in | 10 uA bias current flowing into the pin |
| clk | in | 10 MHz clock |
| rst_n | in | Active-low reset; calibration starts when it is released |
| done | out | Low during and after reset, high once the trim code is held |
| avdd, avss | supply | Analog supply, 1.62 to 1.98 V |
| dvdd, dvss | supply | Supply of the switch drivers, the latch and the logic, at the avdd level |

## Operating conditions

| condition | range |
|---|---|
| avdd, dvdd | 1.62 to 1.98 V, at the same level |
| Temperature | -20 to 85 C |
| Input common mode | 0.8 to 1.0 V |
| Output swing | 1.6 Vpp differential around vcm |
| Load | 2 pF from each output to avss |
| vcm | 0.9 V |
| clk | 10 MHz |

The summing nodes sit at (2 vicm + vocm)/3, 0.83 to 0.97 V over the input
common-mode range. Each signal switch is a transmission gate, so its
resistance stays flat over that range.

## Characteristics

The table gives each sign-off corner. The corners are tt (tt, 1.8 V, 27 C),
ss_cold (ss, 1.62 V, -20 C, high R and C), ss_hot (ss, 1.62 V, 85 C, high R
and C), ff_hot (ff, 1.98 V, 85 C, low R and C) and sf_cold (sf, 1.62 V,
-20 C, high R and C). An empty cell is a corner where the row does not run.

| parameter | condition | tt | ss_cold | ss_hot | ff_hot | sf_cold | limit |
|---|---|---|---|---|---|---|---|
| Gain at the pins | whole circuit, +-0.2 V steps after done | 2.000 | 1.999 | 1.999 | 2.000 | 1.999 | 1.98 to 2.02 |
| Gain at input CM 0.8 / 1.0 V | fundamental out over in, 200 kHz | | 1.997 / 2.001 | | | 1.999 / 2.001 | 1.98 to 2.02 |
| -3 dB bandwidth (MHz) | 2 pF per output | 23.8 | 22.0 | 18.2 | 25.1 | 22.2 | >= 10 |
| Differential loop crossover (MHz) | Tian probes at gp, gn | 13.7 | 13.2 | 10.7 | 14.0 | 13.4 | |
| Differential phase margin (deg) | | 62.6 | 64.3 | 64.4 | 61.7 | 64.7 | >= 55 |
| Common-mode loop crossover (MHz) | Tian probe at cmi | 5.9 | 5.2 | 4.7 | 6.8 | 4.9 | |
| Common-mode phase margin (deg) | | 66.7 | 69.3 | 68.4 | 62.8 | 68.2 | >= 45 |
| THD (dBc) | 1.6 Vpp differential, 200 kHz, input CM 0.9 V | -95.2 | -87.7 | -85.4 | -94.4 | -92.4 | <= -70 |
| Output fundamental of that run (V) | peak differential | 0.813 | 0.815 | 0.815 | 0.812 | 0.815 | >= 0.8 |
| THD, 8 mismatch samples (dBc) | worst sample | -94.8 | | | | -82.3 | <= -70 |
| Output fundamental, same runs (V) | smallest sample | 0.811 | | | | 0.812 | >= 0.8 |
| THD at trim code +63 / -63 (dBc) | | | -84.5 / -84.5 | | | -79.8 / -79.8 | <= -70 |
| THD at input CM 0.8 / 1.0 V (dBc) | | | -93.2 / -88.4 | | | -92.6 / -89.9 | <= -70 |
| Output noise (uVrms) | .noise, 1 kHz to 100 MHz | 266 | 241 | 280 | 294 | 242 | |
| Dynamic range (dB) | an estimate from .noise | 66.6 | 67.4 | 66.1 | 65.7 | 67.4 | >= 62 |
| Supply current (mA) | both supplies, amplify mode | 0.64 | | | | | <= 2 |
| Start-up (us) | output CM within 25 mV of vcm | 1.13 | 1.10 | 1.17 | 1.15 | 1.09 | <= 2 |
| Output CM error (mV) | code zero, worst of 8 mismatch samples | 5.1 | | | | | <= 10 |
| Trim range (mV) | input-referred, smaller sign | 14.6 | 13.0 | 15.6 | 16.5 | 13.8 | >= 10 |
| Trim range, 8 mismatch samples (mV) | smallest sample | 14.4 | | | | | >= 10 |
| Largest trim step (mV) | input-referred | 0.24 | 0.21 | 0.26 | 0.27 | 0.23 | <= 0.4 |
| Largest trim step, 8 mismatch samples (mV) | largest sample | 0.26 | | | | | <= 0.4 |
| Offset before trim (mV) | worst of 40 seeds | 3.48 | 3.66 | 3.61 | 3.38 | 3.76 | |
| Offset after trim (mV) | nominal and the 2 worst seeds | 0.04 | 0.12 | 0.13 | 0.03 | 0.02 | <= 0.6 |
| Calibration time (us) | from release of rst_n, half a cycle before an edge | 6.45 | 6.45 | 6.45 | 6.45 | 6.45 | <= 10 |
| Signal switch Ron (Ohm) | 0.9 V, +-30 uA | 255 | 461 | | | 460 | <= 600 |
| Ron_f / Ron_i | | 2.000 | 2.005 | | | 1.996 | 1.98 to 2.02 |
| Reset gate Ron, vop-von and s1p-s1n (Ohm) | 0.9 V, 30 uA, orst high | 304 | 1590 | | | 890 | |
| Summing-node capacitance mismatch (%) | extracted, gp and gn to avss | 0.24 | | | | | <= 2 |

The worst untrimmed offset is 3.5 mV at tt on the extracted ftr_amp and
6.1 mV on its schematic, for the same 40 seeds: the extracted netlist has a
device for each finger, so a seed draws another circuit. The rms of the 40
offsets, 1.56 and 1.85 mV, differs by less than the spread of 40 samples.

Input-referred means at the OTA's input: the closed-loop differential output
divided by the noise gain of 3. The noise figures are small-signal estimates.
ngspice has no periodic noise analysis, so the clocked parts are not included.

The plots are drawn by `make plots` from the same sign-off run, with ftr_amp
extracted.

![Closed-loop response at the five corners](ac.png)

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
| `decision` | in calibration, code +32 then -1 flip the latch, so nothing carries over between decisions | flips at every corner, also with 7 mV of second-stage mismatch, applied as its port-level equivalent (13.1 uA driven into vop, as a vop driver 7 mV weaker would leave) |
| `decision` | output difference left at the end of a reset with that mismatch | 1.1 to 9.8 mV (ss_cold worst), about 0.08 mV at the input after a preamplifier gain of about 130 |
| `sw` | Ron and the ratio of the feedback to the input switch at 0.9 V, and Ron of the reset gates | 255 Ohm and 2.000 at tt, 461 Ohm and 2.005 at ss_cold, 460 Ohm and 1.996 at sf_cold; reset gates 1.59 kOhm at most (ss_cold), the first-stage gate taken over its 0.4 to 1.0 V range |
| `thd_trim` | THD with the trim code at +63 and -63, where the output common mode would move if the DAC's load did depend on the code | -84.5 dBc at ss_cold and -79.8 dBc at sf_cold at both codes, output fundamental 0.815 V |
| `thd_cm` | THD and gain at an input common mode of 0.8 and 1.0 V, where the summing nodes move by -67 and +67 mV from 0.9 V | -88.4 dBc and 1.997 at worst (ss_cold), output fundamental at least 0.814 V |
| `sumcap` | extracted capacitance of gp and gn to avss | 0.24% apart |

A planted fault (`tests/faults/no_s1_reset.patch`) removes the s1p-s1n reset
gate. The sign-off run applies it to a copy, and the `decision_flip` row fails
there, as it must.

## Corner crossings

`make crossings` runs the shortest bench of each block, and the whole circuit,
at nine crossings of the ranges that the five sign-off corners leave out
(benches/crossings.toml). It is not part of CI. The figures below are from
`make crossings CROSSING_JOBS=6` on this design, with ftr_amp extracted from
its drawn layout and the other cells on their schematics. Every row was met at
every crossing; the mismatch rows ran their 8 fixed-seed samples at each
crossing.

| crossing | process, supply, temperature, R and C | BW (MHz) | PM dm / cm (deg) | THD (dBc), nominal / worst of 8 samples | THD at 0.8 / 1.0 V input CM (dBc) | trim range (mV) / largest step (mV), worst of 8 samples | Ron_i (Ohm) |
|---|---|---|---|---|---|---|---|
| ff_low_hot | ff, 1.62 V, 85 C, low | 24.2 | 61.8 / 62.5 | -87.0 / -85.9 | -87.1 / -86.5 | 15.8 / 0.284 | 274 |
| ss_cold_rclow | ss, 1.62 V, -20 C, low | 29.4 | 60.7 / 64.2 | -85.1 / -81.0 | -91.3 / -87.4 | 12.8 / 0.231 | 461 |
| ff_hot_rchigh | ff, 1.98 V, 85 C, high | 18.8 | 64.8 / 68.9 | -94.5 / -94.1 | -95.3 / -93.4 | 16.3 / 0.293 | 179 |
| ff_cold_high | ff, 1.98 V, -20 C, low | 30.3 | 61.1 / 64.3 | -98.9 / -98.7 | -99.8 / -97.5 | 13.8 / 0.251 | 153 |
| ss_hot_high | ss, 1.98 V, 85 C, high | 18.9 | 64.5 / 68.9 | -94.2 / -93.7 | -95.2 / -92.7 | 15.9 / 0.285 | 252 |
| ss_hot_rclow | ss, 1.62 V, 85 C, low | 24.3 | 61.4 / 62.2 | -86.2 / -84.6 | -87.2 / -85.2 | 15.4 / 0.275 | 405 |
| tt_high_cold | tt, 1.98 V, -20 C, typical | 26.1 | 62.7 / 67.6 | -99.3 / -99.0 | -100.5 / -97.4 | 13.5 / 0.246 | 186 |
| fs_cold | fs, 1.62 V, -20 C, high | 21.8 | 64.2 / 69.2 | -91.4 / -90.6 | -93.2 / -90.6 | 12.4 / 0.226 | 289 |
| fs_hot | fs, 1.98 V, 85 C, low | 24.9 | 61.5 / 61.4 | -94.1 / -93.9 | -94.8 / -93.0 | 15.5 / 0.277 | 204 |

At every crossing
the output fundamental of every THD run was 0.808 to 0.820 V peak
differential, the gain at the pins 1.999 to 2.000 and over the input common
mode 1.995 to 2.001, start-up 1.08 to 1.24 us, supply current 0.62 to 0.66 mA,
Ron_f / Ron_i 2.000 to 2.005, the output common-mode error at most 5.6 mV over
the samples, and both decision checks flipped with a reset residue of at most
9.7 mV (ss_cold_rclow). The weakest crossing is again slow and cold with low
resistance and capacitance: a mismatch sample at -81.0 dBc, the smallest phase
margin, 60.7 deg, and the largest residue. The smallest trim range, 12.4 mV
over the samples, is at fs_cold.

## Limitations

- The common-mode loop opened at cmi contains a positive loop of its own,
  through Rf, the summing nodes and the tail of the input pair. The closed
  loop is stable (a transient kick settles), and the stb bench reads the
  margin from the phase at crossover taken in (-360, 0] degrees.
- A slow path of the CMFB integrates on cmx (1.3 pF). Its start point is set by
  splitting the capacitor between avdd and avss.
- The vcm pin carries the n-wells of the PMOS signal switches. It must be driven
  from a source of at most about 1 kOhm, and a 2 pF capacitor inside ftr_sw
  holds the kick of the switch gates when `run` changes.
- The logic's reset is asynchronous and has no synchroniser. Release `rst_n`
  away from a rising edge of `clk`, or the first cycle may or may not count
  (the calibration then takes 6.4 or 6.5 us).
- Only ftr_amp is drawn, and its extraction holds capacitance only; the wire
  resistance of ftr_amp and the layout of every other cell are not in these
  figures.
- Some of the drawn ftr_amp's symmetry is not complete: fp and fn swap track
  order between the pair rows but have no drawn crossover; in the vop/von
  crossover vop runs 1.2 um on met1 and von 1.4 um on met3; M14 and the PMOS
  CMFB pairs have no dummies; and the gate drops, the Miller capacitors and
  the resistor bodies lie outside the ground shield. See
  [layout.md](layout.md).
- The slew rate is 11 to 13 V/us on the schematic, so THD degrades well above
  the 200 kHz of the THD rows (-56 dBc at 2 MHz at tt), and a full-scale
  step settles in 219 to 263 ns. Curves of THD against frequency, of step
  settling and of supply rejection are not in this datasheet yet.
