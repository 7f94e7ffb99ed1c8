# freshtrim datasheet

freshtrim drives the sampling capacitors of a column ADC in an image sensor.
It is a fully differential amplifier with a closed-loop gain of 2, set by
res_high_po resistors (Rin = 7.5 kOhm, Rf = 15 kOhm), or of 4 with `g4` high,
where a second input resistor Rin2 of 7.5 kOhm joins each side. Its OTA has a folded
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
clone of commit 8464d47 (see the README), unless a section names another run.
The curves come from the same run and from `make datasheet` on the same commit.
Since then the DAC's unit stacks of each bit are written as one stack of unit
devices repeated with m (doc/failures.md, "Run time of the sign-off"). The
nominal figures are unchanged: at tt the trim table agrees to within 1e-13 V,
and the bank and the system bench to their last printed digit. A mismatch
sample now draws the DAC and the latch after it differently, so the figures
of fixed-seed samples that involve them move within their spread. Each
figure comes from one of three sources, which every section names:

- transistors, where ftr_amp, the OTA with its CMFB, feedback resistors and
  compensation capacitors, is simulated from the capacitance extraction of
  its drawn layout ([layout.md](layout.md)), and the bias, the switches, the
  DAC, the latch and the logic buffers from their schematics, with the logic
  in d_cosim;
- the real-number model `model/ftr_model.sv`, whose parameters the model
  bench takes from transistor runs at the same corner;
- the logic alone, in Icarus on its RTL or on the netlist that the OpenROAD
  flow has routed.

The column bank `ftr_bank`, four columns on one bias block and one logic with
a power-down pin, is described in its own section below.

## Pins

| pin | direction | description |
|---|---|---|
| vip, vin | in | Differential input, common mode 0.8 to 1.0 V, 7.5 kOhm to the summing node |
| vop, von | out | Differential output, 1.6 Vpp full scale around 0.9 V, 2 pF load each |
| vcm | in | 0.9 V common-mode reference (1 kOhm source assumed), also the n-well of the PMOS signal switches; the NMOS switches have their bodies on avss |
| ibias | in | 10 uA bias current flowing into the pin |
| clk | in | 10 MHz clock |
| rst_n | in | Active-low reset; calibration starts when it is released |
| g4 | in | Gain select, static, dvdd domain: gain 2 when low, gain 4 when high |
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
| Load | 2 pF from each output to avss; 0.5 to 4 pF keeps both loops stable |
| vcm | 0.9 V, from a source of 1 kOhm or less (5 kOhm keeps both loops stable) |
| ibias | 10 uA into the pin (8 to 12 uA keeps both loops stable) |
| clk | 10 MHz |
| rst_n | released once avdd and dvdd are at their level and vcm and ibias have settled (see Calibration), because an earlier release can end on a wrong code; a release within about 1 ns of a rising edge of clk may count that edge or the next |
| g4 | static; may change at any time after `done`, best between samples (see Gain 4), and is ignored during calibration |

The characteristics below are taken at 2 pF and a 1 kOhm vcm source, with
ibias fed by a 10 uA source that has 1 MOhm across it from avdd. That resistor
adds (avdd - V(ibias))/1 MOhm, about 1 uA, to the current into the pin, so
with exactly 10 uA into the pin the bandwidth and the loop crossovers are
lower than in these tables.
The load, bias and vcm ranges come from `make datasheet` (bench `stb_range`,
transistors with ftr_amp extracted) at ff_hot and ss_hot, the corners with
the smallest differential margin and the lowest crossover:

| condition | ff_hot: PM dm / cm (deg) | ss_hot: PM dm / cm (deg) | ss_hot: dm crossover (MHz) |
|---|---|---|---|
| 0.5 pF per output | 63.6 / 62.9 | 66.2 / 68.7 | 10.6 |
| 1 pF | 62.3 / 62.3 | 64.8 / 68.2 | 10.6 |
| 2 pF (sign-off run, bench `stb`) | 59.7 / 61.0 | 62.1 / 67.0 | 10.6 |
| 4 pF | 54.8 / 58.6 | 57.1 / 64.7 | 10.4 |
| ibias source 8 uA, 1 MOhm across it | 61.8 / 60.2 | 64.0 / 67.0 | 9.0 |
| ibias source 12 uA, 1 MOhm across it | 57.9 / 61.5 | 60.5 / 66.6 | 11.9 |
| vcm source 5 kOhm | 59.7 / 59.8 | 62.1 / 66.2 | 10.6 |

The summing nodes sit at (2 vicm + vocm)/3, 0.83 to 0.97 V over the input
common-mode range. Each signal switch is a transmission gate, so its
resistance stays flat over that range.

## Characteristics

The table gives each sign-off corner in gain 2, from transistors with ftr_amp
extracted; the calibration, trim and switch rows serve both gains, because
the circuit in calibration is the same in both. The corners are tt (tt, 1.8 V, 27 C),
ss_cold (ss, 1.62 V, -20 C, high R and C), ss_hot (ss, 1.62 V, 85 C, high R
and C), ff_hot (ff, 1.98 V, 85 C, low R and C) and sf_cold (sf, 1.62 V,
-20 C, high R and C). An empty cell is a corner where the row does not run.

| parameter | condition | tt | ss_cold | ss_hot | ff_hot | sf_cold | limit |
|---|---|---|---|---|---|---|---|
| Gain at the pins | whole circuit, +-0.2 V steps after done | 2.000 | 2.000 | 1.999 | 2.000 | 2.000 | 1.98 to 2.02 |
| Gain at input CM 0.8 / 1.0 V | fundamental out over in, 200 kHz | | 1.997 / 2.001 | | 2.000 (1.0 V) | 1.999 / 2.001 | 1.98 to 2.02 |
| -3 dB bandwidth (MHz) | 2 pF per output | 24.2 | 22.5 | 18.6 | 25.4 | 22.7 | >= 10 |
| Differential loop crossover (MHz) | Tian probes at gp, gn | 13.5 | 13.0 | 10.6 | 13.9 | 13.2 | |
| Differential phase margin (deg) | | 60.3 | 61.8 | 62.1 | 59.7 | 62.0 | >= 55 |
| Common-mode loop crossover (MHz) | Tian probe at cmi | 5.2 | 4.5 | 4.2 | 6.1 | 4.2 | |
| Common-mode phase margin (deg) | | 65.1 | 67.6 | 67.0 | 61.0 | 65.8 | >= 45 |
| THD (dBc) | 1.6 Vpp differential, 200 kHz, input CM 0.9 V | -95.2 | -87.6 | -85.5 | -94.3 | -92.5 | <= -70 |
| Output fundamental of that run (V) | peak differential | 0.813 | 0.815 | 0.815 | 0.812 | 0.815 | >= 0.8 |
| THD, 8 mismatch samples (dBc) | worst sample | -95.0 | | | | -83.4 | <= -70 |
| Output fundamental, same runs (V) | smallest sample | 0.812 | | | | 0.813 | >= 0.8 |
| THD at trim code +63 / -63 (dBc) | | | -84.5 / -84.5 | | | -79.7 / -79.7 | <= -70 |
| THD at input CM 0.8 / 1.0 V (dBc) | | | -93.0 / -88.4 | | -93.3 (1.0 V) | -92.7 / -89.9 | <= -70 |
| Output noise (uVrms) | .noise, 1 kHz to 100 MHz | 271 | 246 | 284 | 297 | 247 | |
| Input-referred noise (uVrms) | same band, output over the gain | 137 | 125 | 144 | 151 | 125 | |
| Dynamic range (dB) | an estimate from .noise | 66.4 | 67.2 | 66.0 | 65.6 | 67.2 | >= 62 |
| Supply current (mA) | both supplies, amplify mode | 0.64 | | | | | <= 2 |
| Start-up (us) | output CM within 25 mV of vcm | 1.14 | 1.11 | 1.19 | 1.16 | 1.11 | <= 2 |
| Output CM error (mV) | code zero, worst of 8 mismatch samples | 1.2 | | | | | <= 10 |
| Trim range (mV) | input-referred, smaller sign | 14.6 | 13.0 | 15.6 | 16.5 | 13.8 | >= 10 |
| Trim range, 8 mismatch samples (mV) | smallest sample | 14.4 | | | | | >= 10 |
| Largest trim step (mV) | input-referred | 0.24 | 0.21 | 0.26 | 0.27 | 0.23 | <= 0.4 |
| Largest trim step, 8 mismatch samples (mV) | largest sample | 0.26 | | | | | <= 0.4 |
| Offset before trim (mV) | worst of 40 seeds | 3.55 | 3.65 | 3.60 | 3.50 | 3.69 | |
| Offset after trim (mV) | nominal and the 2 worst seeds | 0.10 | 0.08 | 0.15 | 0.12 | 0.03 | <= 0.6 |
| Offset shift over the input CM (mV) | 0.9 V to 0.8 and 1.0 V, code zero, 4 x RMS of 40 mismatch samples | 0.21 | 0.26 | | 0.20 | 0.30 | <= 0.3 |
| Calibration time (us) | from release of rst_n, half a cycle before an edge | 6.65 | 6.65 | 6.65 | 6.65 | 6.65 | <= 10 |
| Signal switch Ron (Ohm) | 0.9 V, +-30 uA | 255 | 461 | | | 460 | <= 600 |
| Ron_f / Ron_i | | 2.000 | 2.005 | | | 1.996 | 1.98 to 2.02 |
| Reset gate Ron, vop-von and s1p-s1n (Ohm) | 0.9 V, 30 uA, orst high | 304 | 1588 | | | 890 | |
| Summing-node capacitance mismatch (%) | extracted, gp and gn to avss | 0.16 | | | | | <= 2 |
| Mirrored-pair capacitance mismatch (%) | extracted, worst pair to avss | 0.65 | | | | | <= 2 |
| avdd to output common mode (dB) | 100 kHz / 1 MHz / 10 MHz | -34 / -16 / -14 | -32 / -14 / -14 | -31 / -15 / -15 | -34 / -18 / -12 | -33 / -14 / -14 | |
| avdd to differential output (dB) | 100 kHz / 1 MHz / 10 MHz | -90 / -72 / -48 | -91 / -74 / -49 | -89 / -72 / -48 | -89 / -70 / -47 | -91 / -74 / -49 | |
| dvdd to output common mode (dB) | 100 kHz / 1 MHz / 10 MHz | -79 / -59 / -44 | -79 / -58 / -45 | -81 / -61 / -49 | -80 / -60 / -43 | -78 / -57 / -45 | |
| dvdd to differential output (dB) | 100 kHz / 1 MHz / 10 MHz | -125 / -105 / -79 | -126 / -106 / -79 | -124 / -104 / -79 | -123 / -104 / -79 | -125 / -106 / -79 | |

The worst untrimmed offset over the 40 seeds is 3.7 mV, and the trim
leaves at most 0.15 mV. The trim is found with the summing nodes at vcm, so a
mismatch of the ratio Rf/Rin between the two halves is not trimmed, and the
offset moves with the input common mode. Over 40 fixed-seed mismatch samples
(bench `offset_cm`, at code zero) the shift has a sigma of 0.052 mV per
100 mV of input common mode in gain 2 and 0.030 mV in gain 4 at tt (0.050
and 0.029 mV at ff_hot), so at four sigma a column moves by 0.21 mV in
gain 2 and 0.12 mV in gain 4 between an input common mode of 0.9 V and
either end of its range. At 1.62 V and -20 C the switches lose gate drive
at 0.8 V and add their own mismatch: toward 0.8 V the sigma is 0.064 mV at
ss_cold and 0.074 mV at sf_cold in gain 2 (0.041 and 0.042 mV in gain 4),
toward 1.0 V 0.051 and 0.052 mV, so the worst column moves by 0.30 mV at
sf_cold. The largest shift among the 40 samples was 0.229 mV (sf_cold). Add
it to the offset after trim when you budget a column's offset away from vcm.
These figures come from the sign-off run of 8464d47. The extracted netlist has a device for each finger, so
each seed draws another circuit than on the schematic.

The offset, the trim range and the trim step are input-referred at the OTA's
input: the closed-loop differential output divided by the noise gain, 3 in
gain 2 and 5 in gain 4. The input-referred noise is referred to the input
pins instead: the output noise divided by the low-frequency gain from the
source. The noise figures are small-signal estimates. ngspice has no periodic
noise analysis, so the clocked parts are not included.

The supply rows come from the `psrr` bench, 1 V of AC on one supply at a
time. The differential output rejects supply ripple only by the symmetry of
the two halves, so on a mismatched part it reads lower than these nominal
figures.

## Gain 4

With `g4` high the second input branch, Rin2 and Sg, joins each summing node
beside Rin and Si, and the differential gain is 2 (Rf + 2 Ron_i)/(Rin + Ron_i)
= 4. The input resistance falls to 3.75 kOhm on each side. Because the noise
gain rises from 3 to 5, a quarter of each Miller capacitor is switched out,
which keeps the loop's crossover at about 0.8 of gain 2's. The output noise
rises by about 1.2 times, but referred to the input it falls by about 0.6, so
gain 4 is the setting for small signals.

`g4` is static. Sg and the switch of the removable capacitor follow the NAND
of `run` and `g4`, so during calibration the circuit is the same in both
settings, and the code found with `g4` low serves gain 4 too. You may change
`g4` at any time after `done`; the output settles to 0.1% within 0.1 us,
with no new calibration. The switch of the removable capacitor sits at its zp
end, so the open plate follows s1 through the capacitor and stays well inside
the rails when `g4` changes at a full-scale output.

Change `g4` between samples, while the output is not being sampled. The
removable quarter of each Miller capacitor keeps its charge while it is
switched out, so when `g4` falls the output takes a kick that depends on the
output when `g4` rose. With `g4` raised at a peak of the output and lowered
at its next zero crossing, the kick runs against the output's travel, and
the output is back on its gain-2 course, within 0.1% of full scale
(0.8 mV), 49 to 65 ns after the edge:

| figure | tt | ss_hot | ff_hot |
|---|---|---|---|
| Largest difference from the output without the change of gain (mV) | 104.3 | 103.5 | 105.0 |
| Move against the output's travel (mV) | 94.0 | 90.1 | 95.0 |
| Back within 0.8 mV of the output without the change (ns) | 52 | 65 | 49 |

These figures come from `make datasheet` on the circuit of commit a4e8f0d
(bench `g4_glitch` of `benches/datasheet.toml`), transistors with ftr_amp
extracted. A 200 kHz sine of 0.2 V differential peak drives the inputs,
`g4` rises at the output's peak of 0.39 V in gain 2 and falls 1.25 us later
at its zero crossing, and the output one period earlier, in gain 2
throughout, is taken as the output without the change.

The table gives each sign-off corner in gain 4, from transistors with ftr_amp
extracted. The input drive is half that of gain 2, 0.105 V peak on each side,
for 1.6 Vpp at the output.

| parameter | condition | tt | ss_cold | ss_hot | ff_hot | sf_cold | limit |
|---|---|---|---|---|---|---|---|
| Gain at the pins | whole circuit, +-0.1 V steps after g4 rises | 3.998 | 3.998 | 3.997 | 3.998 | 3.998 | 3.96 to 4.04 |
| Gain at input CM 0.8 / 1.0 V | fundamental out over in, 200 kHz | | 3.991 / 4.000 | | | 3.997 / 4.000 | 3.96 to 4.04 |
| -3 dB bandwidth (MHz) | 2 pF per output | 18.4 | 17.3 | 13.9 | 19.0 | 17.4 | >= 10 |
| Differential loop crossover (MHz) | Tian probes at gp, gn | 11.3 | 10.8 | 8.7 | 11.5 | 11.0 | |
| Differential phase margin (deg) | | 68.6 | 69.4 | 69.9 | 68.5 | 69.6 | >= 55 |
| Common-mode loop crossover (MHz) | Tian probe at cmi | 6.6 | 5.8 | 5.4 | 7.6 | 5.5 | |
| Common-mode phase margin (deg) | | 63.9 | 67.5 | 66.1 | 58.6 | 66.7 | >= 45 |
| THD (dBc) | 1.6 Vpp differential, 200 kHz, input CM 0.9 V | -91.7 | -87.5 | -82.3 | -91.8 | -83.2 | <= -70 |
| Output fundamental of that run (V) | peak differential | 0.819 | 0.821 | 0.821 | 0.816 | 0.821 | |
| THD, 8 mismatch samples (dBc) | worst sample | | | | | -81.4 | <= -70 |
| Output fundamental, same runs (V) | smallest sample | | | | | 0.820 | >= 0.8 |
| THD at input CM 0.8 / 1.0 V (dBc) | | | -81.3 / -87.3 | | | -81.4 / -87.7 | <= -70 |
| Output noise (uVrms) | .noise, 1 kHz to 100 MHz | 324 | 294 | 342 | 358 | 295 | |
| Input-referred noise (uVrms) | same band, output over the gain | 83 | 75 | 87 | 92 | 76 | |
| Dynamic range (dB) | an estimate from .noise | 64.8 | 65.7 | 64.4 | 64.0 | 65.6 | >= 62 |
| Output settled after g4 rises (us) | to 0.1%, whole circuit | 0.06 | 0.06 | 0.07 | 0.06 | 0.06 | <= 2 |
| Output settled after g4 toggles (us) | to 0.1%, worst of four edges at +-0.2 V input | 0.08 | 0.08 | 0.10 | 0.08 | 0.08 | <= 2 |
| Open plate of the removable Cc, lowest above avss (V) | same runs | 0.52 | 0.52 | 0.52 | 0.53 | 0.52 | >= -0.1 |
| Open plate, highest against avdd (V) | same runs | -0.49 | -0.34 | -0.32 | -0.59 | -0.34 | <= 0.1 |
| Calibration with g4 high: time (us) / code against g4 low / offset (mV) | 3.6 mV injected, 0.1 V held at the input | 6.65 / +0 / 0.09 | | | | | <= 10 / +-1 / <= 0.6 |

| figure, worst over the five corners | gain 2 | gain 4 | limit |
|---|---|---|---|
| -3 dB bandwidth (MHz) | 18.6 | 13.9 | >= 10 |
| Differential / common-mode phase margin (deg) | 59.7 / 61.0 | 68.5 / 58.6 | >= 55 / >= 45 |
| THD at 1.6 Vpp, 200 kHz (dBc) | -85.5 | -82.3 | <= -70 |
| Output noise, 1 kHz to 100 MHz (uVrms) | 297 | 358 | |
| Input-referred noise, same band (uVrms) | 151 | 92 | |
| Dynamic range (dB, an estimate) | 65.6 | 64.0 | >= 62 |
| Gain at the pins, whole circuit | 1.999 to 2.000 | 3.997 to 3.998 | 2 or 4, within 1% |

## Dynamic performance

The -70 dBc limit is met at full scale up to about 1.2 MHz. Above it the
slew rate of the first stage (the fold cascodes carry 22 uA into 3.3 pF of
Miller capacitance) limits the output, and THD at 1.6 Vpp falls to -53 dBc
at 2 MHz at tt and -46 dBc at ss_hot. At 200 kHz THD stays below -73 dBc up
to 2 Vpp. A full-scale step settles to 0.025% in 227 ns at tt and 273 ns at
ss_hot. It moves the output common mode by -85/+62 mV at tt, which is back
within 1 mV of its final level after 0.54 us (0.66 us at ss_hot). These
figures are for gain 2.

| figure | tt | ss_hot |
|---|---|---|
| THD at 1.6 Vpp, 500 kHz / 1 MHz / 1.5 MHz / 2 MHz (dBc) | -93.2 / -76.9 / -62.8 / -52.8 | -80.5 / -75.3 / -58.5 / -45.8 |
| THD at 200 kHz, 0.4 / 0.8 / 1.2 / 1.6 / 1.8 / 2.0 Vpp (dBc) | -121.9 / -109.2 / -101.5 / -95.5 / -92.7 / -89.8 | -115.9 / -102.9 / -94.4 / -86.0 / -80.4 / -73.5 |
| Step of 1.58 V, settling to 1% / 0.1% / 0.025% (ns) | 165 / 203 / 227 | 194 / 237 / 273 |
| Output common mode during the step, low / high (mV) | -85.3 / +61.9 | -78.6 / +51.7 |
| Output common mode back within 1 mV (us) | 0.54 | 0.66 |

These figures come from `make datasheet` on the circuit of commit a4e8f0d (benches
`thd_freq`, `thd_amp` and `step` of `benches/datasheet.toml`), transistors
with ftr_amp extracted.

A 10 mV step of vcm moves the output common mode by the same amount. The
common-mode loop overshoots the step, most in gain 4 at ff_hot, and settles
to 1% of it within 0.54 us:

| figure | ff_hot, gain 2 | ff_hot, gain 4 | ss_hot, gain 2 | ss_hot, gain 4 |
|---|---|---|---|---|
| Output common-mode step (mV) | 9.99 | 9.99 | 9.98 | 9.98 |
| Overshoot (%) | 16.0 | 19.1 | 11.3 | 10.9 |
| Settled to 1% of the step (ns) | 467 | 337 | 539 | 380 |

These figures come from `make datasheet` on the circuit of commit a4e8f0d
(benches `vcm_step` and `vcm_step_g4` of `benches/datasheet.toml`),
transistors with ftr_amp extracted. The step reaches vcm through its 1 kOhm
source with a 1 ns edge, and the input pins stay at 0.9 V.

## Curves

`make plots` draws every curve below from the sign-off run of CI and from
`make datasheet`, as each caption says. All are transistor runs with ftr_amp
extracted, except the long record, which is the real-number model.

![Closed-loop response at the five corners](ac.png)

Closed-loop differential response at the five corners in gain 2 (solid) and
gain 4 (dashed) (sign-off run, benches `ac` and `ac_g4`).

![Output spectrum at tt](spectrum.png)

Output spectrum at 1.6 Vpp and 200 kHz at tt (sign-off run, bench `thd`).

![THD against frequency and amplitude](thd.png)

THD against frequency at 1.6 Vpp, and against amplitude at 200 kHz, at tt
and ss_hot (`make datasheet`).

![Output noise density](noise.png)

Differential output noise density at the five corners in gain 2 (solid) and
gain 4 (dashed) (sign-off run, benches `noise` and `noise_g4`, .noise, an
estimate).

![Trim transfer](trim.png)

Input-referred shift against trim code at the 39 carry codes (sign-off run,
bench `trim`).

![Supply rejection](psrr.png)

Gain from each supply to the output common mode and to the differential
output (sign-off run, bench `psrr`).

![Full-scale step](step.png)

Full-scale rising step, its settling error and the output common mode at tt
and ss_hot (`make datasheet`, bench `step`).

![ftr_amp layout](ftr_amp_layout.png)

The drawn ftr_amp, 100.0 x 267.4 um (`make layout-plot`, from the GDS that
`layout/ftr_amp.py` writes; see [layout.md](layout.md)).

![Long record on the model](model_spectrum.png)

Spectrum of a 16384-sample record of the real-number model at tt, a
full-scale tone near 202 kHz sampled at 10 MHz, with its white noise (sign-off
run, bench `model`).

## Calibration

Counts are 10 MHz clock cycles after the release of `rst_n`. Reset is
asserted at once and released through two flops on `clk`, so the sequence
starts two cycles after the release and a release near an edge never splits
the counter. Calibration takes 67 cycles, 6.65 us from a release half a cycle
before an edge.

| cycles | run | orst | lclk | half | trim code |
|---|---|---|---|---|---|
| reset, and 1 to 2 (synchroniser) | low | high | low | low | 0 |
| 3 to 10 | low | high | low | low | 0 |
| each decision, 2 cycles | low | high | low | as below | bit under test set |
| each decision, 5 cycles | low | low | low | as below | held |
| each decision, 1 cycle | low | low | high | as below | held, cmp sampled at its end |
| 67 on | high | low | low | low | held, done high |

The first decision is taken at code zero with `half` low and sets the sign
(trim[6] = 1 when vop > von). For the six magnitude decisions, from bit 5 down,
`half` is high, and the half-step cell sinks half a unit against the magnitude
current. A bit is kept while the latch still agrees with the first decision,
so the search rounds to the nearest code. The DAC splits the current of every
off bit equally between fp and fn, so its total load on the folded nodes does
not depend on the code. A unit is 0.21 to 0.27 mV input-referred.

### When to release rst_n

Release `rst_n` once avdd and dvdd have reached their level (at least
1.62 V) and vcm and ibias have settled with them. Released at the end of a
10 us supply ramp, the search ends 6.65 us later on the code that a release
long after power-up finds (row `release_end_code` of the sign-off run, see
below).

The logic runs from well under 1 V of dvdd, so a release during the ramp
starts the search while the OTA, vcm and the DAC are still coming up. The
search then keeps wrong decisions, and `done` rises as usual on a code that
can be many steps off, which stays until the next calibration. To trim
again, assert `rst_n` once the supplies have settled and release it. A
release below about 0.8 V of dvdd also delays `done`, because the logic
starts to count only when dvdd reaches that level.

| release, from the start of a 10 us ramp (us) | corner | avdd and dvdd at the release (V) | vcm at the release (V) | done after the release, sample 1 / 2 (us) | code, sample 1 / 2 | offset left, sample 1 / 2 (mV) |
|---|---|---|---|---|---|---|
| 3 | ss_cold | 0.49 | 0.27 | 8.85 / 8.85 | -32 / -32 | 6.89 / 4.94 |
| 6 | ss_cold | 0.97 | 0.54 | 6.65 / 6.65 | +0 / -7 | 0.29 / 0.11 |
| 8 | ss_cold | 1.30 | 0.72 | 6.65 / 6.65 | +1 / -8 | 0.09 / 0.09 |
| 10 (end of the ramp) | ss_cold | 1.62 | 0.90 | 6.65 / 6.65 | +1 / -8 | 0.09 / 0.09 |
| 3 | ff_hot | 0.59 | 0.27 | 7.65 / 7.65 | +0 / -6 | 0.24 / 0.12 |
| 6 | ff_hot | 1.19 | 0.54 | 6.65 / 6.65 | +1 / -6 | 0.01 / 0.12 |
| 8 | ff_hot | 1.58 | 0.72 | 6.65 / 6.65 | +1 / -6 | 0.01 / 0.12 |
| 10 (end of the ramp) | ff_hot | 1.98 | 0.90 | 6.65 / 6.65 | +1 / -6 | 0.01 / 0.12 |

These figures come from `make datasheet` (bench `release` of
`benches/datasheet.toml`) on the circuit of commit a4e8f0d, in two fixed-seed
mismatch samples, transistors with ftr_amp extracted. In these runs the
logic reads its inputs at fixed thresholds of 0.3 and 0.8 V, so it starts
once its input buffers swing past 0.8 V. Released at 3 us at ss_cold, both
samples end at code -32 against +1 and -8 and leave 6.89 and 4.94 mV. At
6 us at ss_cold and at 3 us at ff_hot the codes end one step from those of a
release after the ramp, and from 8 us on they are the same. The samples'
own offsets are small (codes +1 and -8 at ss_cold, +1 and -6 at ff_hot), so
a part with a larger offset can end further off.

The row `release_end_code` holds the release at the end of the ramp in CI at
ss_cold. In one transient, with about 3.6 mV injected into fp from the end of
the ramp, it releases `rst_n` at 10 us, asserts it again after `done`,
releases it again at 18.5 us and compares the two codes. In the sign-off run
of a4e8f0d it found +16 from both releases, left 0.01 mV and raised `done`
6.65 us after the first release. The other sign-off benches release `rst_n`
3 us after the end of a 1 us ramp.

![Power-up, calibration and input steps at tt](power_up.png)

Power-up, calibration and +-0.2 V input steps in gain 2, then `g4` rising at
16.3 us and +-0.1 V steps in gain 4, at tt (sign-off run, bench `system`).

![Calibration at tt](calibration.png)

The seven decisions of the calibration at tt, with the trim code and the latch
strobe (sign-off run, bench `system`).

## Real-number model

`model/ftr_model.sv` is a SystemVerilog model of the analog core for Icarus,
for long records and for the logic's bench. Its ports are `vid` (vip - vin, a
real), `run`, `g4`, `orst`, `lclk`, `half` and `trim[6:0]` in, and `vod`
(vop - von, a real) and `cmp` out. It steps its equations every 1 ns, each
section discretised by the bilinear transform and the loop solved at each
step, so that its response is that of the equations with the frequency axis
warped by 0.2% at 25 MHz:

- amplify mode (`run` high): an OTA of gain
  A(s) = A0 (1 + s/wz) / ((1 + s/w1) (1 + s/(Q w0) + s^2/w0^2)) in a loop of
  feedback factor beta, with the poles, zero, beta, A0, a3 and the noise of
  gain 4 while `g4` is high, scaled to the closed-loop gain at the pins, with
  the input offset and the trim correction at the OTA input, a third-order
  term a3 vod^3 at the output, and white input noise from a seeded generator;
- calibration (`run` low): the same OTA open loop on the offset plus the
  trim correction, clamped at the output swing, both stages shorted while
  `orst` is high, and `cmp` taken from the sign of `vod` at each rising edge
  of `lclk`;
- the trim correction of each code from the weight of each magnitude bit and
  of the half-step cell, for each sign.

It reads its parameters from `+ftr_params=FILE` (one `name value` a line) and
its noise seed from `+ftr_seed=N`; without them it keeps typical values from
the model bench at tt. A testbench may set `offset_v` and `noise_on` before
releasing reset, and read `correction_v(code, half)`.

The model bench (`benches/model.py`) runs its own transistor simulations at
each corner, through the sign-off netlist, once with `g4` low and once with it
high: the loop gain with Tian probes, the closed-loop response at the pins, a
200 kHz transient for HD3, and .noise, and in gain 2 also closed-loop
operating points for the bit weights. The model bench feeds ibias through
the same fixture as the characteristics (see Operating conditions). It takes
the DC loop gain T0 at the lowest point of the loop sweep, and the crossover fc and the phase margin PM
where the loop gain crosses one. Two poles f1 and f2 with atan(fc/f1) +
atan(fc/f2) = 180 - PM and cos(atan(fc/f1)) cos(atan(fc/f2)) = 1/T0, and a
third pole above f2 with the zero at infinity, start a least-squares fit of
the closed loop T/(1 + T) of T = beta A(s) to that of the measured loop gain
over the whole sweep (10 Hz to 1 GHz). The fit runs from a third pole 3 and 10
times above f2, and the bench fails unless both give the same closed loop. The
pair may be real (Q below 0.5) or complex, and the zero may lie in either
half-plane (a negative fz is a right-half-plane zero). The transistors'
closed-loop response is never fitted; it is the reference that the model is
judged against, and it gives beta with the loop's DC gain. a3 comes from HD3,
and the noise density at the OTA input from the output density a decade below
the bandwidth. Each gain has its own set, and calibration runs on gain 2's,
because the circuit in calibration is the same in both settings.

| figure | tt | ss_cold | ss_hot | ff_hot | sf_cold | limit |
|---|---|---|---|---|---|---|
| A0, gain 2 / gain 4 (V/V) | 17876 / 16303 | 15166 / 13884 | 8388 / 7675 | 17348 / 15784 | 16574 / 15208 | |
| f1, gain 2 / gain 4 (kHz) | 2.43 / 3.56 | 2.76 / 4.02 | 4.01 / 5.84 | 2.55 / 3.73 | 2.56 / 3.73 | |
| f0 of the pair, gain 2 / gain 4 (MHz) | 62.0 / 66.9 | 70.3 / 68.7 | 51.2 / 54.8 | 59.5 / 67.3 | 72.4 / 71.2 | |
| Q of the pair, gain 2 / gain 4 | 0.443 / 0.493 | 0.394 / 0.471 | 0.448 / 0.498 | 0.478 / 0.513 | 0.390 / 0.466 | |
| Zero fz, gain 2 / gain 4 (MHz) | -332 / -329 | -332 / -377 | -271 / -268 | -268 / -265 | -357 / -402 | |
| Input noise density, gain 2 / gain 4 (nV/rtHz) | 15.7 / 13.3 | 14.9 / 12.5 | 18.8 / 16.0 | 16.8 / 14.4 | 14.9 / 12.5 | |
| Bandwidth in gain 2, model / transistors (MHz) | 24.10 / 23.97 | 22.49 / 22.35 | 18.60 / 18.48 | 25.34 / 25.22 | 22.72 / 22.58 | |
| T/(1 + T) of the measured loop gain, gain 2 (MHz) | 24.11 | 22.49 | 18.59 | 25.35 | 22.73 | |
| Bandwidth error in gain 2 (%) | 0.53 | 0.63 | 0.63 | 0.49 | 0.61 | <= 10 |
| Bandwidth in gain 4, model / transistors (MHz) | 18.41 / 17.89 | 17.29 / 16.86 | 13.91 / 13.56 | 19.00 / 18.38 | 17.44 / 17.00 | |
| T/(1 + T) of the measured loop gain, gain 4 (MHz) | 18.41 | 17.29 | 13.91 | 18.99 | 17.44 | |
| Bandwidth error in gain 4 (%) | 2.93 | 2.57 | 2.56 | 3.40 | 2.60 | <= 10 |
| Largest trim step from the model's weights (mV) | 0.242 | 0.211 | 0.258 | 0.277 | 0.224 | <= 0.4 |
| SNDR of a 16384-sample record, gain 2 / gain 4 (dB, an estimate) | 67.3 / 65.4 | 68.0 / 66.2 | 66.9 / 64.9 | 66.5 / 64.5 | 68.0 / 66.1 | |

The figures come from the `model` bench of the sign-off run of commit
a4e8f0d at each corner, with ftr_amp extracted and the other cells as
schematics. The transistors' bandwidth and
the closed loop of the measured loop gain come from ngspice, every other
figure from the model.

Rz sits just above 1/gm2, so its own zero lies far out, and the fit finds a
right-half-plane zero at 0.26 to 0.40 GHz. What slows the fall of gain 2's loop
past its crossover is that its phase beyond the dominant pole comes from two
poles, at 32 to 44 MHz and at 80 to 151 MHz over the corners (the pair, with
Q below 0.5 in gain 2), rather than from one, so the magnitude falls less than one pole
of the same phase would make it fall. With the pair, the model's bandwidth
lies within 0.15% of the closed loop of the measured loop gain in both gains.
In gain 4 the transistors' bandwidth at the pins is itself 2.6 to 3.4%
below that closed loop (0.5 to 0.6% in gain 2). This roll-off lies in the
path from the pins into the loop, which the loop sweep does not hold, so the
model's gain-4 bandwidth stays 2.6 to 3.4% wide of the transistors'.

The SNDR is an estimate. The model's noise is white and sized from .noise,
so flicker noise and the noise of the clocked parts are left out, and a3
holds only the size of the third harmonic, most of which the transistors put
in quadrature. The latch threshold of the model is zero.

## Calibration logic

`rtl/ftr_sar.sv` runs the search. It has a parameter for the number of
columns: freshtrim uses one, and the bank (`rtl/ftr_bank_sar.sv`) four, with
one sequencer, one trim register and one latch input per column. Its bench
`tb/ftr_sar_tb.sv` runs it around the real-number model in Icarus, at both
widths (four model columns with offsets of their own for the bank), and
checks every output on every falling clock edge. It covers offsets of both
signs over the trim range, at k plus 0.1, 0.5 and 0.9 steps, beyond the range
and at zero; a reset released at, just before and just after a rising edge;
reset asserted again during the search and after done; done on its exact
cycle; the code held for 500 cycles after done; and `pd` in every slot of
the search with the clock running and stopped, after done, and together with
`rst_n`. The same bench runs on the netlists that the stock OpenROAD flow has
routed on sky130_fd_sc_hd, with the kit's cell models.

| figure | one column | four columns | limit |
|---|---|---|---|
| Cases of the logic bench, RTL | 180 | 180 | |
| Failures of the logic bench, RTL | 0 | 0 | 0 |
| Unknown outputs after reset or pd, RTL | 0 | 0 | 0 |
| Failures of the logic bench on the routed netlist | 0 of 180 | 0 of 180 | 0 |
| Routing and design-rule violations after the flow | 0 | 0 | 0 |
| Worst setup slack, slow and fast corners, 5% derate (ns) | 66.9 | 66.9 | >= 0 |
| Worst hold slack, slow and fast corners, 5% derate (ns) | 0.151 | 0.152 | >= 0 |

The figures come from the benches `logic` and `flow` in the sign-off run of
commit 8464d47. With one column and `pd` low the logic is the same, cycle for
cycle, as before the parameter was added. The flow (`flow/config.mk`) repairs
at ss_n40C_1v60 and ff_n40C_1v95, and `flow/run.py` also times
ss_100C_1v60. The fastest Liberty is at 1.95 V, so the hold margin of 0.15 ns
also covers 1.98 V. Port delays take 30% of the 100 ns period on each side.

## Column bank

`ftr_bank` places four columns on one bias block, one `ibias` pin, one clock
and one calibration logic (see the README for its block diagram). Each
column is the same circuit as freshtrim, with its own instances, so in a
mismatch sample each column has its own offset and its own search. The
tile's `done` rises when the common sequencer ends, with every column's
code held in its own register. `g4` selects the gain of all four columns.

| pin | direction | description |
|---|---|---|
| vip0 to vip3, vin0 to vin3 | in | Differential inputs of the four columns, as vip and vin of freshtrim |
| vop0 to vop3, von0 to von3 | out | Differential outputs, 2 pF load each |
| vcm | in | 0.9 V reference of the four columns (1 kOhm source assumed) |
| ibias | in | 10 uA for the tile, flowing into the pin; lifted to avdd while `pd` is high |
| clk, rst_n, g4 | in | As for freshtrim |
| pd | in | Power-down, active high, dvdd domain |
| done | out | High once every column holds its trim code |
| avdd, avss, dvdd, dvss | supply | As for freshtrim |

Feed `ibias` from a PMOS current mirror (or any source whose compliance ends
at the supply). While `pd` is high the pin is pulled to avdd, so the mirror
stops. An ideal current source would drive the pin above avdd.

### Power-down

`pd` high turns off every bias current of the tile within a few
nanoseconds, holds each column's second stage off and ties the CMFB
integrator node of each column to vcm. The input pins then carry only
leakage, below 0.06 uA for all eight together. The outputs float.

| `pd` raised | effect | after `pd` falls |
|---|---|---|
| before `done` (during reset or the search) | the sequencer is held in reset, the codes are cleared | a whole new search starts 2 + 24 clock cycles later, `done` about 8.25 us after `pd` falls |
| after `done` | the codes and `done` are held; the clock may stop | the outputs are back within 25 mV of their common mode in at most 2 us, on the same codes |

The wait after `pd` counts 24 cycles of `clk`, 2.4 us at 10 MHz, so keep the
clock at or below 10 MHz when `pd` may fall before `done`.

### Characteristics of the bank

Figures from transistors with ftr_amp extracted and every other cell from
its schematic, from the benches `bank`, `bank_pd` and `bank_modes` in the
sign-off run of commit 8464d47. `bank` ramps the supplies over 1 us, releases
`rst_n` at 4 us and steps each column by its own input (+0.4, -0.3, +0.2 and
-0.1 V differential on columns 0 to 3). `bank_modes` starts from codes
forced to +63, -63, +32 and -32 on columns 0 to 3, because at code zero the
columns of a nominal corner are alike and would hide what the shared lines
carry.

| parameter | condition | tt | ss_cold | ss_hot | ff_hot | sf_cold | limit |
|---|---|---|---|---|---|---|---|
| Gain error, worst column (%) | step of its own size after `done` | 0.022 | 0.025 | 0.043 | 0.024 | 0.030 | <= 1 |
| Offset after calibration, worst column (mV) | nominal circuit | < 0.001 | < 0.001 | < 0.001 | < 0.001 | < 0.001 | <= 0.6 |
| Calibration time (us) | from the release of `rst_n` | 6.65 | 6.65 | 6.65 | 6.65 | 6.65 | <= 10 |
| Start-up (us) | every output CM within 25 mV of vcm, from the start of the ramp | 1.38 | 1.47 | 1.49 | 1.36 | 1.37 | <= 2 |
| Supply current per column (mA) | amplify mode, both supplies, the tile's over four | 0.58 | 0.56 | 0.57 | 0.60 | 0.56 | <= 2 at tt |
| DAC unit error at the strobes that use it (%) | replica unit on column 0's DAC line | 0.012 | 0.011 | 0.018 | 0.012 | 0.007 | <= 1 |
| Crosstalk into a quiet column (mV) | differential, 100 ns after a 0.4 V input step on column 0 | 0.27 | 0.25 | 0.19 | 0.31 | 0.27 | <= 0.4 |
| Common-mode kick of a quiet column (mV) | same step | 1.02 | 1.07 | 1.01 | 1.00 | 0.81 | |
| Standby current per column (uA) | `pd` high: avdd, dvdd and the ibias pin, over four | 0.018 | 0.12 | 0.035 | 1.83 | 0.008 | <= 1 at tt, <= 5 at ff_hot |
| Current of the eight input pins in pd (uA) | all together | 0.004 | 0.051 | 0.033 | 0.022 | 0.018 | |
| Wake-up (us) | every output CM within 25 mV of vcm after `pd` falls, floating nodes from either rail | 0.73 | 0.56 | 0.72 | 0.92 | 0.57 | <= 2 |
| Offset change across `pd` (mV) | codes +63, -63, +32, -32, no new search | 0.15 | 0.16 | 0.14 | 0.14 | 0.19 | <= 0.3 |
| cmx against its settled level when `pd` falls (V) | | 0.12 | 0.29 | 0.05 | 0.48 | 0.27 | |
| `pd` during a search: `done` after `pd` falls | whole new search (7 strobes) | 8.25 us | | | | | 7 strobes |
| `pd` during a search: offset after it, worst column (mV) | offsets of 3.6, -2.0, 1.0 and -5.0 mV injected | 0.075 | | | | | <= 0.6 |

In a mismatch sample the four columns find four different codes. At tt the
two fixed-seed samples of the row `bank_offset_mismatch` gave codes +1, -13, 0 and +8 (sample 1) and +6, +4, +7 and -2 (sample 2), and
left at most 0.11 mV of input-referred offset.

![Bank calibration in a mismatch sample](bank_codes.png)

Differential outputs and trim codes of the four columns through the search
and the steps after `done`, tt mismatch sample 1 (bench `bank`).

![Bank wake-up](bank_wake.png)

Output common mode of the four columns after `pd` falls, with the floating
nodes of power-down started at avss (columns 0 and 1) and at avdd (columns
2 and 3), ff_hot (bench `bank_modes`).

The shared bias is four copies of a column's feeds, and vbn is driven from a
1:4 mirror of a small ibias diode, so the tile's lines (about 12 pF on vbn,
9 pF on vbcm and 120 pF on vbdac) charge as fast as a single column's. The
bias draws about 0.42 mA of the tile's 2.34 mA at tt, and each column's share,
0.58 mA, is below the 0.64 mA of a single freshtrim with a bias of its own. Each column takes its DAC reference through its own 10 kOhm
filter, because a full-scale step drives a column's fold node low and its
DAC stacks kick charge into the shared line: without the filter a quiet
column at code +63 moved by 1.07 mV a clock period later.

## Checks of the design review

| bench | what it shows | result |
|---|---|---|
| `decision` | in calibration, code +32 then -1 flip the latch, so nothing carries over between decisions | flips at every corner, also with 7 mV of second-stage mismatch, applied as its port-level equivalent (13.1 uA driven into vop, as a vop driver 7 mV weaker would leave) |
| `decision` | output difference left at the end of a reset with that mismatch | 1.1 to 9.8 mV (ss_cold worst), about 0.08 mV at the input after a preamplifier gain of about 130 |
| `sw` | Ron and the ratio of the feedback to the input switch at 0.9 V, and Ron of the reset gates | 255 Ohm and 2.000 at tt, 461 Ohm and 2.005 at ss_cold, 460 Ohm and 1.996 at sf_cold; reset gates 1588 Ohm at most (ss_cold), the first-stage gate taken over its 0.4 to 1.0 V range |
| `thd_trim` | THD with the trim code at +63 and -63, where the output common mode would move if the DAC's load did depend on the code | -84.5 dBc at ss_cold and -79.7 dBc at sf_cold at both codes, output fundamental 0.815 V |
| `thd_cm` | THD and gain at an input common mode of 0.8 and 1.0 V, where the summing nodes move by -67 and +67 mV from 0.9 V | -88.4 dBc and 1.997 at worst (ss_cold), output fundamental at least 0.812 V |
| `thd_cm` at ff_hot | gain 2 at an input common mode of 1.0 V with Sg open, its diffusion facing rip2 forward biased by about 0.3 V | -93.3 dBc, offset at code zero 0.000 mV on the nominal circuit, where both sides leak alike |
| `thd_cm_g4` | gain 4's THD and gain at an input common mode of 0.8 and 1.0 V | -81.3 dBc and 3.991 at worst (0.8 V), output fundamental at least 0.820 V |
| `toggle_g4` | `g4` toggled both ways with 0.2 V differential at the input, either sign, so the output moves between 0.4 and 0.8 V | settles to 0.1% in 0.10 us at most; the removable capacitor's open plates stay between avss + 0.52 V and avdd -0.32 V |
| `cal_g4` | a search from reset with `g4` high against one with `g4` low, 3.6 mV injected into fp and 0.1 V differential held at the input | codes +15 and +15, done 6.65 us after the release, 0.09 mV left in gain 4 |
| `sumcap` | extracted capacitance of gp and gn, and of every mirrored pair (the resistor nodes, zp/zn and zrp/zrn among them), to avss | gp and gn 0.16% apart, the worst pair 0.65% (vop/von) |
| `offset_cm` | offset at code zero at an input common mode of 0.8, 0.9 and 1.0 V over 40 fixed-seed mismatch samples, both gains, tt and ff_hot | shift from 0.9 V at four sigma 0.208 mV (gain 2) and 0.120 mV (gain 4) at tt, 0.201 and 0.114 mV at ff_hot, 0.257 and 0.165 mV at ss_cold, 0.297 and 0.168 mV at sf_cold; 0.485 and 0.303 mV on the earlier 1.41 um single-strip units |
| `release_end` | at ss_cold, `rst_n` released at the end of a 10 us supply ramp and again 8.5 us later, 3.6 mV injected into fp from the end of the ramp | codes +16 and +16, 0.01 mV left, `done` 6.65 us after the release |
| `bank_modes` | the tile with codes forced to +63, -63, +32 and -32: crosstalk of a full-scale step on column 0, standby current with `pd` high, wake-up with the floating nodes of `pd` started at either rail | crosstalk 0.31 mV at most (ff_hot), standby 0.018 uA a column at tt and 1.83 uA at ff_hot, wake-up 0.92 us at most, offset change across `pd` 0.19 mV at most (sf_cold) |
| `bank_pd` | `pd` raised in the middle of the tile's search and lowered, offsets of both signs injected into the four columns | a whole new search (7 strobes) 8.25 us after `pd` falls, codes +17, -9, +5 and -23, 0.075 mV left at most |

The sign-off run applies each planted fault to a copy of the project, and
each fails its row there, as it must:

| fault | slip | caught by |
|---|---|---|
| `no_s1_reset` | the s1p-s1n reset gate left out of ftr_sw | `decision_flip` |
| `dac_msb_units` | the DAC generator gives the MSB 16 units instead of 32 | `model_trim_step`: 3.07 to 3.89 mV from the model's weights |
| `dac_msb_units_transistors` | the same slip | `trim_step`: 3.07 to 3.90 mV on the transistors |
| `sar_sign_ignored` | each magnitude bit kept while cmp is high, whatever the sign decision | `logic_bench`: 175 failures |
| `bank_pd_ignored` | pd tied low inside the bank's logic, so a search runs on through pd | `bank_logic_bench`: 117 failures |
| `sg_from_g4_alone` | Sg's gates driven from `g4` alone, not from the NAND of `run` and `g4`, so Sg closes during calibration | `cal_code_g4`: the search with `g4` high ends at code -63 against +15 with `g4` low, a difference of -78 |
| `pair_gate_swap` (ftr_amp configuration) | the gates of the input pair swapped in the drawn layout | `lvs` |

## Corner crossings

`make crossings` runs the shortest bench of each block, and the whole circuit,
at nine crossings of the ranges that the five sign-off corners leave out
(benches/crossings.toml). It is not part of CI. The figures below are from
`make crossings CROSSING_JOBS=6` on the circuit of commit e6a7eeb, before the
second gain setting, with ftr_amp extracted from its drawn layout and the
other cells on their schematics. They were not run again for gain 4, and they
cover gain 2 only. Every row was met at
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

The gain-4 benches ran at the same crossings with
`make crossings CROSSING_BENCHES="ac_g4 stb_g4 thd_g4 noise_g4" CROSSING_JOBS=3`
on the circuit of commit 6f3f321 (30 minutes, beside other runs), with
ftr_amp extracted. Every gain-4 row was met at every crossing, and the output
fundamental of every gain-4 THD run was at least 0.812 V peak differential:

| crossing | BW (MHz) | PM dm / cm (deg) | THD (dBc), nominal / worst of 8 samples | DR (dB) |
|---|---|---|---|---|
| ff_low_hot | 17.6 | 70.1 / 58.4 | -83.5 / -83.0 | 64.1 |
| ss_cold_rclow | 22.0 | 69.1 / 60.7 | -87.0 / -81.7 | 65.5 |
| ff_hot_rchigh | 13.8 | 72.2 / 66.6 | -91.7 / -91.3 | 64.4 |
| ff_cold_high | 23.0 | 69.4 / 61.0 | -96.4 / -96.1 | 65.5 |
| ss_hot_high | 13.8 | 71.9 / 66.6 | -91.3 / -91.0 | 64.4 |
| ss_hot_rclow | 17.6 | 69.7 / 58.2 | -82.6 / -81.8 | 64.1 |
| tt_high_cold | 19.7 | 70.5 / 65.1 | -96.5 / -96.3 | 65.6 |
| fs_cold | 16.4 | 71.5 / 67.1 | -88.8 / -88.2 | 65.9 |
| fs_hot | 18.3 | 69.7 / 56.7 | -91.4 / -91.2 | 64.1 |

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
- Only ftr_amp is drawn, and its extraction holds capacitance only; the wire
  resistance of ftr_amp and the layout of every other cell (the switches Si,
  Sg and Sf among them) are not in these figures.
- The trim is found with the summing nodes at vcm, so the offset moves with
  the input common mode by the resistors' and the switches' ratio mismatch,
  0.21 mV at four sigma in gain 2 at tt and 0.30 mV at sf_cold between
  0.9 V and either end of the range (see Characteristics).
- Some of the drawn ftr_amp's symmetry is not complete: fp and fn swap track
  order between the pair rows but have no drawn crossover; in the vop/von
  crossover vop runs 1.2 um on met1 and von 1.4 um on met3; the PMOS CMFB
  pairs M12 and M13 have no dummies; gp couples to cmi and gn to vcm where
  those gate tracks cross the corridors (4.9 fF each, balanced in sum); and
  the gate drops, the Miller capacitors and the resistor bodies lie outside
  the ground shield. See [layout.md](layout.md).
- A release of `rst_n` during the supply ramp can end the search on a wrong
  code with `done` high as usual (see When to release rst_n).
- Lowering `g4` kicks the output by up to about 0.1 V for about 60 ns,
  depending on the output when it rose (see Gain 4).
- The slew rate of the first stage limits full-scale THD above about
  1.2 MHz (see Dynamic performance).
- The logic is placed and routed alone by the stock flow, and the analog core
  around it has no drawn layout except ftr_amp. The routed logic is timed on
  Liberty at 1.60 V and 1.95 V, the nearest that the kit ships to the 1.62 to
  1.98 V supply, and its gate-level bench uses the kit's functional cell
  models with unit delays.
- The real-number model has white noise only, a third-order term that holds
  the size of HD3 but not its phase, no slew limit, and a zero latch
  threshold. Its bandwidth agrees with the transistors' within
  0.7% in gain 2 and 3.4% in gain 4; its long records are estimates.
- In the bank, the shared bias block, each column's DAC filter and the logic
  buffers are simulated from their schematics with estimated wire loads
  (60 fF on each bias line, 50 fF on each shared control line), and the drop
  along the tile's supply rails is not in the figures.
- In power-down each column's cmx is tied to vcm, while its settled level
  follows avdd, so it starts up to 0.48 V away (ff_hot) when `pd` falls. The
  output common mode is still back within 25 mV in 0.92 us at most.
- The bank's offset over mismatch is judged over two fixed-seed samples at
  tt (eight searches); the single column's calibration rows cover the
  mismatch more widely.
