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
clone of commit e6a7eeb (see the README), unless a section names another run.
The curves come from the same run and from `make datasheet` on the same commit. Each figure comes
from one of three sources, which every section names:

- transistors, where ftr_amp, the OTA with its CMFB, feedback resistors and
  compensation capacitors, is simulated from the capacitance extraction of
  its drawn layout ([layout.md](layout.md)), and the bias, the switches, the
  DAC, the latch and the logic buffers from their schematics, with the logic
  in d_cosim;
- the real-number model `model/ftr_model.sv`, whose parameters the model
  bench takes from transistor runs at the same corner;
- the logic alone, in Icarus on its RTL or on the netlist that the OpenROAD
  flow has routed.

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
| rst_n | released at any time; a release within about 1 ns of a rising edge of clk may count that edge or the next |

The characteristics below are taken at 2 pF, 10 uA and a 1 kOhm vcm source.
The load, bias and vcm ranges come from `make datasheet` (bench `stb_range`,
transistors with ftr_amp extracted) at ff_hot and ss_hot, the corners with
the smallest differential margin and the lowest crossover:

| condition | ff_hot: PM dm / cm (deg) | ss_hot: PM dm / cm (deg) | ss_hot: dm crossover (MHz) |
|---|---|---|---|
| 0.5 pF per output | 65.7 / 64.9 | 68.6 / 70.4 | 10.7 |
| 1 pF | 64.4 / 64.2 | 67.2 / 69.7 | 10.7 |
| 2 pF (sign-off run, bench `stb`) | 61.7 / 62.8 | 64.4 / 68.4 | 10.7 |
| 4 pF | 56.8 / 60.1 | 59.3 / 65.9 | 10.5 |
| ibias 8 uA | 63.7 / 62.1 | 66.2 / 68.4 | 9.1 |
| ibias 12 uA | 60.0 / 63.2 | 63.0 / 68.0 | 12.1 |
| vcm source 5 kOhm | 61.7 / 61.7 | 64.4 / 67.7 | 10.7 |

The summing nodes sit at (2 vicm + vocm)/3, 0.83 to 0.97 V over the input
common-mode range. Each signal switch is a transmission gate, so its
resistance stays flat over that range.

## Characteristics

The table gives each sign-off corner, from transistors with ftr_amp extracted. The corners are tt (tt, 1.8 V, 27 C),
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
| Calibration time (us) | from release of rst_n, half a cycle before an edge | 6.65 | 6.65 | 6.65 | 6.65 | 6.65 | <= 10 |
| Signal switch Ron (Ohm) | 0.9 V, +-30 uA | 255 | 461 | | | 460 | <= 600 |
| Ron_f / Ron_i | | 2.000 | 2.005 | | | 1.996 | 1.98 to 2.02 |
| Reset gate Ron, vop-von and s1p-s1n (Ohm) | 0.9 V, 30 uA, orst high | 304 | 1590 | | | 890 | |
| Summing-node capacitance mismatch (%) | extracted, gp and gn to avss | 0.24 | | | | | <= 2 |
| avdd to output common mode (dB) | 100 kHz / 1 MHz / 10 MHz | -32 / -16 / -14 | -31 / -14 / -14 | -30 / -15 / -15 | -33 / -19 / -13 | -32 / -14 / -14 | |
| avdd to differential output (dB) | 100 kHz / 1 MHz / 10 MHz | -90 / -71 / -47 | -91 / -74 / -48 | -89 / -72 / -47 | -89 / -70 / -46 | -91 / -74 / -48 | |
| dvdd to output common mode (dB) | 100 kHz / 1 MHz / 10 MHz | -87 / -67 / -52 | -87 / -67 / -54 | -89 / -70 / -57 | -88 / -68 / -51 | -86 / -66 / -53 | |
| dvdd to differential output (dB) | 100 kHz / 1 MHz / 10 MHz | -125 / -105 / -84 | -126 / -106 / -84 | -124 / -104 / -83 | -123 / -104 / -83 | -125 / -106 / -84 | |

The worst untrimmed offset is 3.5 mV at tt on the extracted ftr_amp and
6.1 mV on its schematic, for the same 40 seeds: the extracted netlist has a
device for each finger, so a seed draws another circuit. The rms of the 40
offsets, 1.56 and 1.85 mV, differs by less than the spread of 40 samples.

Input-referred means at the OTA's input: the closed-loop differential output
divided by the noise gain of 3. The noise figures are small-signal estimates.
ngspice has no periodic noise analysis, so the clocked parts are not included.

The supply rows come from the `psrr` bench, 1 V of AC on one supply at a
time. The differential output rejects supply ripple only by the symmetry of
the two halves, so on a mismatched part it reads lower than these nominal
figures.

## Dynamic performance

The -70 dBc limit is met at full scale up to about 1.2 MHz. Above it the
slew rate of the first stage (the fold cascodes carry 22 uA into 3.3 pF of
Miller capacitance) limits the output, and THD at 1.6 Vpp falls to -53 dBc
at 2 MHz at tt and -46 dBc at ss_hot. At 200 kHz THD stays below -73 dBc up
to 2 Vpp. A full-scale step settles to 0.025% in 226 ns at tt and 270 ns at
ss_hot. It moves the output common mode by -81/+55 mV at tt, which is back
within 1 mV of its final level after 0.70 us (0.83 us at ss_hot).

| figure | tt | ss_hot |
|---|---|---|
| THD at 1.6 Vpp, 500 kHz / 1 MHz / 1.5 MHz / 2 MHz (dBc) | -93.5 / -77.3 / -63.1 / -53.1 | -80.4 / -76.0 / -58.9 / -46.4 |
| THD at 200 kHz, 0.4 / 0.8 / 1.2 / 1.6 / 1.8 / 2.0 Vpp (dBc) | -122.5 / -109.4 / -101.6 / -95.5 / -92.7 / -89.9 | -116.6 / -103.0 / -94.3 / -85.9 / -80.3 / -73.4 |
| Step of 1.58 V, settling to 1% / 0.1% / 0.025% (ns) | 163 / 200 / 226 | 192 / 236 / 270 |
| Output common mode during the step, low / high (mV) | -80.9 / +54.6 | -74.8 / +45.8 |
| Output common mode back within 1 mV (us) | 0.70 | 0.83 |

These figures come from `make datasheet` (benches `thd_freq`, `thd_amp` and
`step` of `benches/datasheet.toml`), transistors with ftr_amp extracted.

## Curves

`make plots` draws every curve below from the sign-off run of CI and from
`make datasheet`, as each caption says. All are transistor runs with ftr_amp
extracted, except the long record, which is the real-number model.

![Closed-loop response at the five corners](ac.png)

Closed-loop differential response at the five corners (sign-off run, bench
`ac`).

![Output spectrum at tt](spectrum.png)

Output spectrum at 1.6 Vpp and 200 kHz at tt (sign-off run, bench `thd`).

![THD against frequency and amplitude](thd.png)

THD against frequency at 1.6 Vpp, and against amplitude at 200 kHz, at tt
and ss_hot (`make datasheet`).

![Output noise density](noise.png)

Differential output noise density at the five corners (sign-off run, bench
`noise`, .noise, an estimate).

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

The drawn ftr_amp, 100.0 x 182.0 um (`make layout-plot`, from the GDS that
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

![Power-up, calibration and input steps at tt](power_up.png)

Power-up, calibration and +-0.2 V input steps at tt (sign-off run, bench
`system`).

![Calibration at tt](calibration.png)

The seven decisions of the calibration at tt, with the trim code and the latch
strobe (sign-off run, bench `system`).

## Real-number model

`model/ftr_model.sv` is a SystemVerilog model of the analog core for Icarus,
for long records and for the logic's bench. Its ports are `vid` (vip - vin,
a real), `run`, `orst`, `lclk`, `half` and `trim[6:0]` in, and `vod` (vop -
von, a real) and `cmp` out. It steps its equations every 1 ns:

- amplify mode (`run` high): a two-pole OTA of DC gain A0 in a loop of
  feedback factor beta, scaled to the closed-loop gain at the pins, with the
  input offset and the trim correction at the OTA input, a third-order term
  a3 vod^3 at the output, and white input noise from a seeded generator;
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
each corner, through the sign-off netlist: the loop gain with Tian probes, the
closed-loop response at the pins, a 200 kHz transient for HD3, closed-loop
operating points for the bit weights, and .noise. It matches the two poles to
the loop gain at 1.6 times its crossover, takes beta from the closed-loop and
loop DC gains, a3 from HD3, and the noise density at the OTA input from the
output density a decade below the bandwidth. It then runs the model, and the
figures below are the model's, except the transistors' bandwidth.

| figure | tt | ss_cold | ss_hot | ff_hot | sf_cold | limit |
|---|---|---|---|---|---|---|
| A0 (V/V) | 17872 | 15164 | 8384 | 17330 | 16576 | |
| Poles (kHz / MHz) | 2.84 / 24.1 | 3.08 / 25.6 | 4.60 / 20.6 | 3.10 / 23.3 | 2.84 / 26.6 | |
| Input noise density (nV/rtHz) | 15.7 | 14.9 | 18.8 | 16.8 | 14.9 | |
| Bandwidth, model / transistors (MHz) | 23.23 / 23.55 | 21.78 / 21.82 | 17.92 / 18.08 | 24.20 / 24.87 | 22.01 / 22.00 | |
| Bandwidth error (%) | 1.38 | 0.16 | 0.85 | 2.70 | 0.02 | <= 10 |
| Largest trim step from the model's weights (mV) | 0.242 | 0.211 | 0.258 | 0.277 | 0.224 | <= 0.4 |
| SNDR of a 16384-sample record (dB, an estimate) | 67.3 | 68.1 | 66.9 | 66.5 | 68.1 | |

The SNDR is an estimate. The model's noise is white and sized from .noise, so
flicker noise and the noise of the clocked parts are left out, and a3 holds
only the size of the third harmonic, most of which the transistors put in
quadrature. In calibration the model's open-loop gain-bandwidth is about 20%
above the loop's measured crossover, so its preamplifier gain after five
cycles reads high. The latch threshold of the model is zero.

## Calibration logic

`rtl/ftr_sar.sv` runs the search. Its bench `tb/ftr_sar_tb.sv` runs it around
the real-number model in Icarus and checks every output on every falling
clock edge. It covers offsets of both signs over the trim range, at k plus
0.1, 0.5 and 0.9 steps, beyond the range and at zero; a reset released at,
just before and just after a rising edge; reset asserted again during the
search and after done; done on its exact cycle; and the code held for 500
cycles after done. The same bench runs on the netlist that the stock
OpenROAD flow has routed on sky130_fd_sc_hd, with the kit's cell models.

| figure | result | limit |
|---|---|---|
| Cases of the logic bench, RTL | 124 | |
| Failures of the logic bench, RTL | 0 | 0 |
| Unknown outputs after reset, RTL | 0 | 0 |
| Failures of the logic bench on the routed netlist | 0 of 124 | 0 |
| Routing and design-rule violations after the flow | 0 | 0 |
| Worst setup slack, slow and fast corners, 5% derate (ns) | 66.8 | >= 0 |
| Worst hold slack, slow and fast corners, 5% derate (ns) | 0.142 | >= 0 |

The flow (`flow/config.mk`) repairs at ss_n40C_1v60 and ff_n40C_1v95, and
`flow/run.py` also times ss_100C_1v60. The fastest Liberty is at 1.95 V, so
the hold margin of 0.15 ns also covers 1.98 V. Port delays take 30% of the
100 ns period on each side.

## Checks of the design review

| bench | what it shows | result |
|---|---|---|
| `decision` | in calibration, code +32 then -1 flip the latch, so nothing carries over between decisions | flips at every corner, also with 7 mV of second-stage mismatch, applied as its port-level equivalent (13.1 uA driven into vop, as a vop driver 7 mV weaker would leave) |
| `decision` | output difference left at the end of a reset with that mismatch | 1.1 to 9.8 mV (ss_cold worst), about 0.08 mV at the input after a preamplifier gain of about 130 |
| `sw` | Ron and the ratio of the feedback to the input switch at 0.9 V, and Ron of the reset gates | 255 Ohm and 2.000 at tt, 461 Ohm and 2.005 at ss_cold, 460 Ohm and 1.996 at sf_cold; reset gates 1.59 kOhm at most (ss_cold), the first-stage gate taken over its 0.4 to 1.0 V range |
| `thd_trim` | THD with the trim code at +63 and -63, where the output common mode would move if the DAC's load did depend on the code | -84.5 dBc at ss_cold and -79.8 dBc at sf_cold at both codes, output fundamental 0.815 V |
| `thd_cm` | THD and gain at an input common mode of 0.8 and 1.0 V, where the summing nodes move by -67 and +67 mV from 0.9 V | -88.4 dBc and 1.997 at worst (ss_cold), output fundamental at least 0.814 V |
| `sumcap` | extracted capacitance of gp and gn to avss | 0.24% apart |

The sign-off run applies each planted fault to a copy of the project, and
each fails its row there, as it must:

| fault | slip | caught by |
|---|---|---|
| `no_s1_reset` | the s1p-s1n reset gate left out of ftr_sw | `decision_flip` |
| `dac_msb_units` | the DAC generator gives the MSB 16 units instead of 32 | `model_trim_step`: 3.07 to 3.89 mV from the model's weights |
| `dac_msb_units_transistors` | the same slip | `trim_step`: 3.07 to 3.90 mV on the transistors |
| `sar_sign_ignored` | each magnitude bit kept while cmp is high, whatever the sign decision | `logic_bench`: 117 failures |
| `pair_gate_swap` (ftr_amp configuration) | the gates of the input pair swapped in the drawn layout | `lvs` |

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
- Only ftr_amp is drawn, and its extraction holds capacitance only; the wire
  resistance of ftr_amp and the layout of every other cell are not in these
  figures.
- Some of the drawn ftr_amp's symmetry is not complete: fp and fn swap track
  order between the pair rows but have no drawn crossover; in the vop/von
  crossover vop runs 1.2 um on met1 and von 1.4 um on met3; M14 and the PMOS
  CMFB pairs have no dummies; and the gate drops, the Miller capacitors and
  the resistor bodies lie outside the ground shield. See
  [layout.md](layout.md).
- The slew rate of the first stage limits full-scale THD above about
  1.2 MHz (see Dynamic performance).
- The logic is placed and routed alone by the stock flow, and the analog core
  around it has no drawn layout except ftr_amp. The routed logic is timed on
  Liberty at 1.60 V and 1.95 V, the nearest that the kit ships to the 1.62 to
  1.98 V supply, and its gate-level bench uses the kit's functional cell
  models with unit delays.
- The real-number model has white noise only, a third-order term that holds
  the size of HD3 but not its phase, no slew limit, and a zero latch
  threshold. Its bandwidth agrees with the transistors' within 2.7%; its
  long records are estimates.
