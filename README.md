# freshtrim

freshtrim is a fully differential ADC driver for the column readout of an
image sensor, built from SKY130 1.8 V devices. It has a gain of 2, or 4 with
the pin `g4` high, and drives 1.6 Vpp differential into the 2 pF sampling
capacitor on each output at better than -70 dBc THD. At power-up it nulls its
own input offset with a 7-bit successive-approximation trim, then holds the
code and raises `done`. One trim code serves both gains. For an array, `ftr_bank` places four such
columns on one shared bias, one `ibias` pin and one calibration logic, with
a power-down pin that keeps the trim codes.

```
            Rin 7.5k       Si                                      +-- 2 pF
 vip ─┬─/\/\/\── rip ──[S]── gp ──┬──────────────────────┐          |
      └─/\/\/\── rip2 ─[S]──┘     │   folded cascode      ├── s1p ─ CS ──●── vop
           Rin2 7.5k  Sg     Scm [S]─vcm   lvt pair  fp fn│  Cc, Rz     |
 vin ─┬─/\/\/\── rin ──[S]── gn ──┴──────────────────────┘── s1n ─ CS ──●── von
      └─/\/\/\── rin2 ─[S]──┘            ▲       0.25 Cc [S] out in gain 4  |
                                         │                               |
           von ─/\/\/\─[S]─ gp      ftr_dac (7 bit)      CMFB ◄─ Rcm ───+
           vop ─/\/\/\─[S]─ gn          ▲                               +-- 2 pF
               Rf 15k   Sf = 2 Si       │
 clk, rst_n ──► ftr_sar (d_cosim) ──► run, orst, lclk, half, trim[6:0], done
                       ▲
                       └── cmp ◄── ftr_latch (StrongARM) ◄── vop, von
 g4 ──► NAND(run, g4) ──► Sg closed and 0.25 Cc removed only when run and g4 are high
```

Every signal switch is a transmission gate: a pfet_01v8_lvt whose n-well is
tied to vcm, beside a small nfet_01v8_lvt. The summing nodes sit at
(2 vicm + vocm)/3, 0.83 to 0.97 V over the input common-mode range of 0.8 to
1.0 V. The PMOS carries the signal near 0.9 V, and the NMOS takes over as the
PMOS loses gate drive at the low end, so the on-resistance stays flat over the
range at every supply. Sf is two Si in series, so Ron_f = 2 Ron_i and the gain
(Rf + Ron_f)/(Rin + Ron_i) stays at 2.

Rin, Rin2 and Rf are made of identical 3.75 kOhm units (two, two and four a
side), each unit three res_high_po strips in parallel, drawn on one centroid.
The trim is found with the summing nodes at vcm, so a ratio mismatch between
the halves would move the offset with the input common mode. With this area
the shift from 0.9 V to either end of the input range stays at 0.21 mV at
four sigma in gain 2 at tt. At 1.62 V and -20 C the switches add their own
mismatch at 0.8 V, and the shift reaches 0.297 mV at sf_cold, just inside
the 0.3 mV row.

With `g4` high a second input branch, Rin2 and Sg (copies of Rin and Si), joins
each summing node in parallel with the first, so the gain is
2 (Rf + 2 Ron_i)/(Rin + Ron_i) = 4 with the same switch ratio. The feedback
factor falls from 1/3 to 1/5, so a quarter of each Miller capacitor is
switched out by a transmission gate at its zp end, and gain 4 keeps 0.8 of
gain 2's loop gain. Sg and that gate follow the NAND of run and `g4`, so
during calibration both settings are the same circuit and the search finds
the same code. `g4` is static and may change at any time after `done`.

| pin | direction | description |
|---|---|---|
| vip, vin | in | Differential input, common mode 0.8 to 1.0 V |
| vop, von | out | Differential output, 1.6 Vpp full scale around 0.9 V, 2 pF load each |
| vcm | in | 0.9 V common-mode reference, also the n-well of the PMOS signal switches |
| ibias | in | 10 uA bias current flowing into the pin |
| clk | in | 10 MHz clock |
| rst_n | in | Active-low reset; calibration starts when it is released |
| g4 | in | Gain select, static: gain 2 when low, gain 4 when high |
| done | out | High once the trim code is held |
| avdd, avss, dvdd, dvss | supply | 1.62 to 1.98 V, analog and digital at the same level |

## Column bank

`ftr_bank` is a tile of four columns for an array. Each column is the same
ftr_amp, ftr_sw, ftr_dac and ftr_latch as in freshtrim, every one its own
instance, and the four share one bias block, one `ibias` pin, one clock and
one calibration logic. A wider array places one tile for every four columns,
each tile fed its own 10 uA.

```
 pd ──────────┬─────────────────────────────────────┐
              ▼                                     ▼
 ibias ──► ftr_bank_bias                 ftr_bank_sar: one sequencer,  ◄── clk, rst_n
              │ vbn vbnc vbpc vbp2       four trim registers           ──► done
              │ vbcm vbdac                │ run orst lclk half      ▲
              ▼                           ▼ trimN                   │ cmpN
 vipN, vinN ──► column N (N = 0 to 3): ftr_amp, ftr_sw, ftr_dac, ftr_latch ──► vopN, vonN
                each column takes vbdac through its own 10 kOhm, 2 pF loads on its outputs
```

The bias block feeds four columns, so its feeds are four copies of a
column's, and vbn is driven by a 1:4 mirror of a small ibias diode rather
than by ibias through a filter. The tile's bias lines carry about 12 pF
(vbn), 9 pF (vbcm) and 120 pF (vbdac). Each column takes its DAC reference
through its own 10 kOhm, which keeps the charge that one column's DAC kicks
into vbdac on a full-scale step out of the other columns' trim current.

`pd` high turns off every bias current of the tile and ties each column's
CMFB integrator node to vcm. The ibias path opens and a small PMOS lifts the
pin to avdd, so the mirror that feeds it runs out of headroom and stops.
While `done` is low, `pd` holds the sequencer in reset, and the search
starts again 24 clock cycles after `pd` falls, so that it runs on a settled
bias. After `done`, `pd` only holds the trim codes and the clock may stop.
The logic is the same `ftr_sar` as freshtrim's, with a parameter for the
number of columns.

| pin | direction | description |
|---|---|---|
| vip0 to vip3, vin0 to vin3 | in | Differential inputs of the four columns |
| vop0 to vop3, von0 to von3 | out | Differential outputs, each with its own 2 pF loads |
| vcm, ibias, clk, rst_n, g4 | in | As for freshtrim, one of each for the tile |
| pd | in | Power-down, active high, dvdd domain |
| done | out | High once every column holds its trim code |
| avdd, avss, dvdd, dvss | supply | As for freshtrim |

The datasheet is [doc/datasheet.md](doc/datasheet.md). The design review's
findings and their covering tests are in
[doc/design_review.rst](doc/design_review.rst), and the failures met while
designing are in [doc/failures.md](doc/failures.md).

## Results

The figures below come from `.ci/run` on a clean clone of commit 8464d47 of
this repository (8 cores, 2833 s), which ran `signoff run
signoff/freshtrim.toml` and `signoff run signoff/ftr_amp.toml` side by side.
ftr_amp ended in SIGNOFF PASS. freshtrim met every row and caught its six
faults, but ended in SIGNOFF FAIL on one item: signoff read the bank's
nominal offset of 0.0001 mV as a figure printed without its unit's prefix.
The bank bench now lists that figure as printed as it is (commit 9dc17ae).
A second clean-clone run of `.ci/run`, on commit 481b4fd (that fix and the
documents), passed in 2861 s with SIGNOFF PASS for both configurations and
every figure of values.csv the same as in the run of 8464d47. In these runs
ftr_amp is simulated from the extraction of its drawn layout
(`layout/ftr_amp.py`, capacitance only), and the bias blocks, switches, DAC,
latch and logic buffers from their schematics, with ibias fed as the
datasheet's characteristics state. Since those runs each DAC bit's unit
stacks are written as one stack of unit devices repeated with m: the nominal
figures are the same, and mismatch samples draw the DAC and the latch
differently (doc/failures.md, "Run time of the sign-off"). Each cell gives the
worst figure, the corner (and sample or input common mode) where it occurred, and
the range over the corners where the row runs at more than one, printed with
the rounding of the worst figure:

| corner | process | supply | temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -20 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |
| sf_cold | sf | 1.62 V | -20 C | high |

| Row | Limit | Gain 2 | Gain 4 |
|---|---|---|---|
| Closed-loop -3 dB bandwidth | >= 10 MHz | 18.6 MHz (ss_hot), 18.6 to 25.4 | 13.9 MHz (ss_hot), 13.9 to 19.0 |
| Differential phase margin | >= 55 deg | 59.7 deg (ff_hot), 59.7 to 62.1 | 68.5 deg (ff_hot), 68.5 to 69.9 |
| Common-mode phase margin | >= 45 deg | 61.0 deg (ff_hot), 61.0 to 67.6 | 58.6 deg (ff_hot), 58.6 to 67.5 |
| THD, 1.6 Vpp differential, 200 kHz | <= -70 dBc | -85.5 dBc (ss_hot), -95.2 to -85.5 | -82.3 dBc (ss_hot), -91.8 to -82.3 |
| THD stretch, tt | <= -80 dBc | -95.2 dBc (tt) |  |
| THD, 8 mismatch samples at tt | <= -70 dBc | -95.0 dBc (tt sample 8), -95.2 to -95.0 |  |
| THD, 8 mismatch samples at sf_cold | <= -70 dBc | -83.4 dBc (sf_cold sample 1), -92.5 to -83.4 | -81.4 dBc (sf_cold sample 2), -83.3 to -81.4 |
| THD at trim code +63 and -63 | <= -70 dBc | -79.7 dBc (sf_cold), -84.5 to -79.7 |  |
| THD at input common mode 0.8 V and 1.0 V | <= -70 dBc | -88.4 dBc (ss_cold vicm=1.0), -93.0 to -88.4 | -81.3 dBc (ss_cold vicm=0.8), -87.7 to -81.3 |
| Gain at input common mode 0.8 V and 1.0 V | 1.98 to 2.02, 3.96 to 4.04 | 1.997 V/V (ss_cold vicm=0.8), 1.997 to 2.001 | 3.991 V/V (ss_cold vicm=0.8), 3.991 to 4.000 |
| THD at input common mode 1.0 V, ff_hot, Sg open | <= -70 dBc | -93.3 dBc (ff_hot vicm=1.0) |  |
| Offset shift from input common mode 0.9 V to 0.8 V and 1.0 V, 4 x RMS of 40 mismatch samples | <= 0.3 mV | 0.297 mV (sf_cold), 0.201 to 0.297 | 0.168 mV (sf_cold), 0.114 to 0.168 |
| Output fundamental of every THD run of a row, peak differential | >= 0.8 V | 0.812 V (ff_hot, and tt sample 2), 0.812 to 0.815 | 0.820 V (ss_cold vicm=0.8), 0.820 to 0.821 |
| Dynamic range, 1 kHz to 100 MHz (an estimate from .noise) | >= 62 dB | 65.6 dB (ff_hot), 65.6 to 67.2 | 64.0 dB (ff_hot), 64.0 to 65.7 |
| Offset after calibration | <= 0.6 mV | 0.15 mV (ss_hot), 0.00 to 0.15 | 0.09 mV (tt) |
| Calibration time from reset release | <= 10 us | 6.65 us (ss_cold), 6.65 to 6.65 | 6.65 us (tt) |
| Code with g4 high from reset less the code with g4 low | -1 to 1 |  | 0 (tt) |
| Release at the end of a 10 us supply ramp: code less that of a late release, offset, done | -1 to 1, <= 0.6 mV, <= 10 us | 0, 0.01 mV, 6.65 us (ss_cold) |  |
| Supply current, amplify mode | <= 2 mA at tt | 0.64 mA (tt) |  |
| Gain at the pins, whole circuit | 1.98 to 2.02, 3.96 to 4.04 | 1.999 V/V (ss_hot), 1.999 to 2.000 | 3.997 V/V (ss_hot), 3.997 to 3.998 |
| Start-up, output common mode within 25 mV | <= 2 us | 1.19 us (ss_hot), 1.11 to 1.19 |  |
| Output settled to 0.1% after g4 rises, whole circuit | <= 2 us |  | 0.073 us (ss_hot), 0.059 to 0.073 |
| Output settled to 0.1% after g4 toggles at +-0.2 V input | <= 2 us |  | 0.096 us (ss_hot), 0.076 to 0.096 |
| Removable Cc's open plate above avss, lowest | >= -0.1 V |  | 0.52 V (ss_cold), 0.52 to 0.53 |
| Removable Cc's open plate against avdd, highest | <= 0.1 V |  | -0.32 V (ss_hot), -0.59 to -0.32 |
| Trim range, smaller sign | >= 10 mV | 13.0 mV (ss_cold), 13.0 to 16.5 |  |
| Largest trim step | <= 0.4 mV | 0.272 mV (ff_hot), 0.212 to 0.272 |  |
| Trim range, 8 mismatch samples at tt | >= 10 mV | 14.4 mV (tt sample 8), 14.4 to 14.7 |  |
| Largest trim step, 8 mismatch samples at tt | <= 0.4 mV | 0.262 mV (tt sample 6), 0.244 to 0.262 |  |
| Output common-mode error, 8 mismatch samples at tt | <= 10 mV | 1.2 mV (tt sample 8), 0.1 to 1.2 |  |
| Signal switch Ron at 0.9 V | <= 600 Ohm | 461 Ohm (ss_cold), 255 to 461 |  |
| Ron_f / Ron_i | 1.98 to 2.02 | 2.005 V/V (ss_cold), 1.996 to 2.005 |  |
| Calibration decisions flip, also with 7 mV second-stage mismatch | flip | flip at every corner |  |
| Reset residue with that mismatch | <= 20 mV | 9.8 mV (ss_cold), 1.1 to 9.8 |  |
| Summing-node capacitance to avss, mismatch (stretch) | <= 2 % | 0.16 % (extracted) |  |
| Mirrored pairs' capacitance to avss, worst mismatch | <= 2 % | 0.65 % (vop/von, extracted) |  |
| Logic bench around the model, failures (180 cases) | 0 | 0 (Icarus) |  |
| Unknown logic outputs after reset or pd | 0 | 0 (Icarus) |  |
| Logic bench on the routed netlist, failures | 0 | 0 of 180 (Icarus) |  |
| Routing and design-rule violations after the OpenROAD flow | 0 | 0 (sky130_fd_sc_hd) |  |
| Worst setup slack, slow and fast, 5% derate | >= 0 ns | 66.9 ns (ss_n40C_1v60) |  |
| Worst hold slack, slow and fast, 5% derate | >= 0 ns | 0.151 ns (ff_n40C_1v95) |  |
| Model bandwidth against the transistors | <= 10 % | 0.63 % (ss_cold), 0.49 to 0.63 | 3.40 % (ff_hot), 2.56 to 3.40 |
| Model's largest trim step from its bit weights | <= 0.4 mV | 0.277 mV (ff_hot), 0.211 to 0.277 |  |
| Long-record SNDR on the model (stretch, an estimate) | (printed) | 66.5 to 68.0 dB | 64.5 to 66.2 dB |
| avdd to output common mode at 1 MHz (printed) |  | -18.2 to -13.7 dB |  |
| avdd to differential output at 1 MHz (printed) |  | -73.7 to -70.1 dB |  |

The column bank's rows, from the same run (transistors, ftr_amp extracted,
the bank's bias block and every other cell from their schematics, the logic
in one d_cosim instance):

| Row | Limit | Worst, corner | Range over its corners |
|---|---|---|---|
| Gain error of the worst column | <= 1 % | 0.043 % (ss_hot) | 0.022 to 0.043 |
| Offset after calibration, worst column | <= 0.6 mV | 0.0001 mV (sf_cold) | |
| Same, two mismatch samples at tt | <= 0.6 mV | 0.11 mV (tt sample 1) | codes +1, -13, 0, +8 and +6, +4, +7, -2 |
| Calibration time | <= 10 us | 6.65 us | 6.65 at every corner |
| Start-up, every output common mode within 25 mV | <= 2 us | 1.49 us (ss_hot) | 1.36 to 1.49 |
| Supply current per column, amplify mode, tt | <= 2 mA | 0.58 mA (tt) | |
| DAC unit error at the strobes that use it | <= 1 % | 0.018 % (ss_hot) | 0.007 to 0.018 |
| Crosstalk into a quiet column, 100 ns after a full-scale step on column 0 | <= 0.4 mV | 0.31 mV (ff_hot) | 0.19 to 0.31 (tt, ss_hot, ff_hot) |
| Standby current per column, pd high | <= 1 uA at tt, <= 5 uA at ff_hot | 0.018 uA (tt), 1.83 uA (ff_hot) | |
| Wake-up, every output common mode within 25 mV after pd falls | <= 2 us | 0.92 us (ff_hot) | 0.56 to 0.92 (ss_cold, ff_hot, sf_cold) |
| Offset change across pd, codes +63, -63, +32, -32 | <= 0.3 mV | 0.19 mV (sf_cold) | 0.14 to 0.19 (ss_cold, ff_hot, sf_cold) |
| pd during a search, tt: strobes from pd falling to done, offset after | 7, <= 0.6 mV | 7, 0.075 mV | |
| Logic bench, four columns, failures (180 cases), unknown outputs | 0, 0 | 0, 0 (Icarus) | |
| Four-column logic after the OpenROAD flow: violations, setup and hold slack, routed-netlist bench | 0, >= 0, >= 0, 0 | 0, 66.9 ns, 0.152 ns, 0 of 180 | |

The rows gain error, offset (also over mismatch), calibration time,
start-up and supply current of the bank are locked rows of the
specification; the DAC, crosstalk, standby, wake-up and pd rows and the
four-column logic rows are the project's own.

The rows of gain 4 at the five corners and the whole circuit in gain 4 are
locked rows of the specification, like the rows of gain 2 beside them. The
rows of the calibration with `g4` high, the `g4` toggle, gain 4 over the input
common mode and over mismatch, gain 2 with Sg open at ff_hot, the switch,
decision and output-amplitude rows, the trim and common-mode rows over
mismatch, the offset shift over the input common mode, the release at the
end of the supply ramp, the mirrored-pair capacitance, the model's trim step
and gain-4 bandwidth, the logic bench on the routed netlist and the printed
supply rows are the project's own. The calibration, trim and switch rows serve both
gains, because the circuit in calibration is the same in both.

`signoff run signoff/ftr_amp.toml` passed on its own: DRC with the kit's
KLayout deck and Magic's full rules, LVS, capacitance extraction, the planted
layout fault, and the row pm_dm_drawn at the five corners (59.7 deg at
ff_hot, 59.7 to 62.1). The drawn cell is 100.0 x 267.4 um (26,738 um2); its
notes and figures are in
[doc/layout.md](doc/layout.md).

![ftr_amp layout](doc/ftr_amp_layout.png)

The six planted faults were caught in the same run: `no_s1_reset` by
`decision_flip`, `dac_msb_units` by the model's trim step and by `trim_step`
on the transistors, `sar_sign_ignored` by the logic bench,
`sg_from_g4_alone` (Sg driven from `g4` alone) by `cal_code_g4`,
`bank_pd_ignored` (pd not reaching the bank's sequencer) by the four-column
logic bench, and `pair_gate_swap` by LVS of the drawn ftr_amp.
`signoff/pending` holds what is still to come: the layouts of ftr_sw,
ftr_dac, ftr_latch and the two bias blocks, and their layout fault.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine,
besides ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD flow scripts in `$FLOW_HOME`, KLayout's Python module, and Python 3
with NumPy and pytest (matplotlib for `make plots`). `signoff run` judges every row of `signoff/freshtrim.toml` against the
locked limits in `signoff/freshtrim.limits.toml` at every corner. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Commands

Run the whole circuit at the typical corner (power-up, calibration with the
logic in d_cosim, and amplification), with its figures printed:

```
make system
```

`make` alone builds everything that a bench reads. Run the tests and every
sign-off configuration, as CI does:

```
make check
```

`make layout` writes build/gds/ftr_amp.gds, which both sign-off configurations
simulate through its extraction. `make bank` runs the bank of four columns
at the typical corner (power-up, calibration and a step on each column), and
`make flow` takes the calibration logic, at one and at four columns,
through the stock OpenROAD flow on sky130_fd_sc_hd in build/flow, prints its
violations and its setup and hold slack at the slow and fast corners, and
runs the logic's self-checking bench on each netlist it has just routed.
`make rtl-bench` runs the logic's reset test and its bench around the
real-number model in Icarus.

The configurations under `signoff/` run side by side, each on its own share of
the cores (`CORES_freshtrim`, `CORES_ftr_amp`) and in its own folder
`build/signoff/NAME`. Each log is kept in `build/signoff/NAME.log` and printed
when all have finished, and the target fails if any of them failed.

`bash .ci/run` installs the packages first, then calls `make check`, prints
`signoff/pending` and ends with its own wall time. On a clean clone of
42f95ed it took 6623 s on this machine (8 cores), close to the 7200 s that CI
allows, and on a slower machine it did not finish. Three changes then about
halved the simulation time (doc/failures.md, "Run time of the sign-off"): each
bit's DAC unit stacks are one stack of unit devices repeated with m, which
halved a column's transient time; the benches made of operating points start
at gmin stepping (`.options noopiter`), since Newton's method never converges
from its first guess on this circuit; and the long transients use KLU. On a
clean clone of 4a27682, with these changes, `.ci/run` passed in 4648 s on the
same machine: freshtrim's rows took 3634 s and its six faults 808 s. bank_pd,
the longest single run (1037 s under the full load), started last and set
the end of the rows. signoff starts the runs in the order of the rows, the
locked file's first, so the configuration's own rows of bank_pd, offset_cm
and release_end now stand before its other rows. The
configurations run side by side: freshtrim on every core, and ftr_amp on 2
cores, about a minute in all. The bank's rows need seven tile runs with
calibration (five corners and two samples). Each bench took, per run, through
`signoff sim` at tt (thd_trim at ss_cold) on the circuit of these changes,
with up to seven runs side by side on the 8 cores:

| bench | runs in CI | seconds per run |
|---|---|---|
| bank (power-up, calibration of four columns, steps) | 7 | 740 |
| bank_pd (pd during a search, then a whole new search) | 1 | 980 |
| cal (40 screening runs and 3 searches a corner, two ngspice runs at a time) | 5 | 423 |
| offset_cm (40 seeds and the nominal circuit, six operating points each, two ngspice runs at a time) | 4 | 389 |
| flow (stock OpenROAD flow at one and four columns, timing at two corners, gate-level benches) | 1 | 312 |
| system (power-up, calibration, steps in both gains) | 5 | 291 |
| cal_g4 (two searches, with g4 low and high) | 1 | 283 |
| release_end (10 us supply ramp, two searches) | 1 | 275 |
| model (transistor runs in both gains, two at a time, then the model in Icarus) | 5 | 183 |
| bank_modes (crosstalk, standby, wake-up from both rails) | 5 | 142 |
| thd_trim | 2 | 124 |
| trim (39 codes; 5 corners, and 8 samples at tt) | 13 | 91 |
| thd_cm, thd_cm_g4 | 9 | 74 to 83 |
| logic (reset tests and the benches around the model, one and four columns) | 1 | 68 |
| thd_g4 (5 corners, and 8 samples at sf_cold) | 13 | 67 |
| thd (5 corners, and 8 samples at tt and at sf_cold) | 21 | 65 |
| toggle_g4 | 5 | 43 |
| decision | 5 | 27 |
| stb, stb_g4 | 10 | 12 to 25 |
| noise, noise_g4 | 10 | 17 to 23 |
| ac, ac_g4, psrr | 15 | 8 to 11 |
| sw, sumcap | 4 | 2 to 7 |

The six faults rerun only the rows that they must fail: decision at five
corners, the model and the trim bench at five corners, the logic bench
(twice), and cal_g4 at tt. `make plots` draws the datasheet's plots from the last sign-off
run and from `make datasheet`, and needs matplotlib. `make datasheet` runs the
datasheet's transistor benches outside CI (THD against frequency and
amplitude, the full-scale step, the phase margins over the load, ibias and
the vcm source, a vcm step in both gains, `g4` lowered at a zero crossing,
and the release of reset during and at the end of a slow supply ramp at
ss_cold and ff_hot). On commit a4e8f0d it took about 54 minutes with
`DATASHEET_JOBS=3`, while a run of `.ci/run` shared the machine.

The trim bench reads the DAC at 39 codes: each carry at the lowest and the
highest magnitude where it occurs, and zero. `make trim-sweep` runs all 127
codes at one corner (`TRIM_CORNER=tt` by default) with the same figures, to
confirm it. `make crossings` runs the shortest bench of each block at the
crossings that the sign-off corners leave out (benches/crossings.toml),
`CROSSING_JOBS` runs at a time (2 by default; its last run, with 6, took
34 minutes). Narrow it with, for example,
`make crossings CROSSINGS=fs_cold CROSSING_BENCHES=trim`. Neither is part of CI.

## Files

| folder | contents |
|---|---|
| `spice/` | One cell a file: ftr_amp, ftr_bias, ftr_sw, ftr_dac (typed out by `gen_ftr_dac.py`), ftr_latch, the levels ftr_analog and freshtrim, and the bank's ftr_bank_bias, ftr_column, ftr_bank_analog and ftr_bank |
| `rtl/`, `tb/` | The trim search in SystemVerilog with a parameter for the number of columns, its four-column top, the d_cosim wrappers, its Icarus reset test and its self-checking bench around the model at both widths |
| `model/` | The real-number model `ftr_model.sv` and its parameter extraction `ftr_params.py` |
| `benches/` | ngspice decks, the trim-search command `cal.py`, the model bench `model.py`, the logic bench `logic.py` and the measurement code |
| `flow/` | The OpenROAD flow's configuration for sky130hd, its constraints and the script `run.py` |
| `layout/` | The klayout.db script of ftr_amp and its picture script |
| `signoff/` | The configurations, the locked limits and `pending` |
| `tests/` | Tests of the measurement and extraction code, and the planted faults under `faults/` |
| `doc/` | Datasheet, plots, design review table, design failure notes |
