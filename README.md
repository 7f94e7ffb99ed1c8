# freshtrim

freshtrim is a fully differential ADC driver for the column readout of an
image sensor, built from SKY130 1.8 V devices. It has a gain of 2, or 4 with
the pin `g4` high, and drives 1.6 Vpp differential into the 2 pF sampling
capacitor on each output at better than -70 dBc THD. At power-up it nulls its
own input offset with a 7-bit successive-approximation trim, then holds the
code and raises `done`. One trim code serves both gains.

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

With `g4` high a second input branch, Rin2 and Sg (copies of Rin and Si), joins
each summing node in parallel with the first, so the gain is
2 (Rf + 2 Ron_i)/(Rin + Ron_i) = 4 with the same switch ratio. The feedback
factor falls from 1/3 to 1/5, so a quarter of each Miller capacitor is
switched out by a transmission gate at its zp end, and gain 4 keeps 0.8 of
gain 2's loop gain. Sg and that gate follow the NAND of run and `g4`, so
during calibration both settings are the same circuit and the search finds
the same code. `g4` is static and may change at any time after `done`.

The datasheet is [doc/datasheet.md](doc/datasheet.md). The design review's
findings and their covering tests are in
[doc/design_review.rst](doc/design_review.rst), and the failures met while
designing are in [doc/failures.md](doc/failures.md).

## Results

The figures below come from `.ci/run` on a clean clone of commit e6a7eeb of
this repository (8 cores, 766 s), which ran `signoff run
signoff/freshtrim.toml` and `signoff run signoff/ftr_amp.toml` side by side.
Both ended in SIGNOFF PASS. In that run ftr_amp is simulated from the
extraction of its drawn layout (`layout/ftr_amp.py`, capacitance only), and
the bias, switches, DAC, latch and logic buffers from their schematics. The
column "schematic" repeats the last full run before ftr_amp was drawn and
before the signal switches became transmission gates, with estimated wire
loads and four corners; the column "extracted" is this run at the five
sign-off corners:

| corner | process | supply | temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -20 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |
| sf_cold | sf | 1.62 V | -20 C | high |

| Row | Limit | Schematic, worst | Extracted, worst | Where | Extracted, range over the corners | Extracted column run on |
|---|---|---|---|---|---|---|
| Closed-loop -3 dB bandwidth | >= 10 MHz | 18.8 MHz | 18.2 MHz | ss_hot | 18.2 to 25.1 | ftr_amp extracted, other cells schematic |
| Differential phase margin | >= 55 deg | 62.7 deg | 61.7 deg | ff_hot | 61.7 to 64.7 | ftr_amp extracted, other cells schematic |
| Common-mode phase margin | >= 45 deg | 64.0 deg | 62.8 deg | ff_hot | 62.8 to 69.3 | ftr_amp extracted, other cells schematic |
| THD, 1.6 Vpp differential, 200 kHz | <= -70 dBc | -85.6 dBc | -85.4 dBc | ss_hot | -95.2 to -85.4 | ftr_amp extracted, other cells schematic |
| THD, 8 mismatch samples at tt | <= -70 dBc | -90.0 dBc | -94.8 dBc | tt | -95.2 to -94.8 | ftr_amp extracted, other cells schematic |
| THD, 8 mismatch samples at sf_cold | <= -70 dBc | | -82.3 dBc | sf_cold | -92.8 to -82.3 | ftr_amp extracted, other cells schematic |
| THD at trim code +63 and -63 | <= -70 dBc | -79.5 dBc | -79.8 dBc | sf_cold | -84.5 (ss_cold), -79.8 (sf_cold) | ftr_amp extracted, other cells schematic |
| THD at input common mode 0.8 V and 1.0 V | <= -70 dBc | | -88.4 dBc | ss_cold, 1.0 V | -93.2 to -88.4 | ftr_amp extracted, other cells schematic |
| Gain at input common mode 0.8 V and 1.0 V | 1.98 to 2.02 | | 1.997 | ss_cold, 0.8 V | 1.997 to 2.001 | ftr_amp extracted, other cells schematic |
| Output fundamental of every THD run, peak differential | >= 0.8 V | 0.790 V | 0.811 V | tt, a mismatch sample | 0.811 to 0.820 | ftr_amp extracted, other cells schematic |
| Dynamic range, 1 kHz to 100 MHz (an estimate from .noise) | >= 62 dB | 65.5 dB | 65.7 dB | ff_hot | 65.7 to 67.4 | ftr_amp extracted, other cells schematic |
| Offset after calibration (nominal and the 2 worst of 40 seeds) | <= 0.6 mV | 0.11 mV | 0.13 mV | ss_hot | 0 to 0.13 | ftr_amp extracted, other cells schematic |
| Offset before calibration, same runs | (printed) | 6.18 mV | 3.76 mV | sf_cold | 0 to 3.76 | ftr_amp extracted, other cells schematic |
| Calibration time from reset release | <= 10 us | 6.45 us | 6.65 us | ss_cold | 6.65 (two more cycles for the release synchroniser) | ftr_amp extracted, other cells schematic |
| Supply current, amplify mode | <= 2 mA at tt | 0.64 mA | 0.64 mA | tt | | ftr_amp extracted, other cells schematic |
| Trim range, smaller sign | >= 10 mV | 12.9 mV | 13.0 mV | ss_cold | 13.0 to 16.5 | ftr_amp extracted, other cells schematic |
| Largest trim step | <= 0.4 mV | 0.27 mV | 0.27 mV | ff_hot | 0.21 to 0.27 | ftr_amp extracted, other cells schematic |
| Trim range, 8 mismatch samples at tt | >= 10 mV | | 14.4 mV | tt | 14.4 to 14.7 | ftr_amp extracted, other cells schematic |
| Largest trim step, 8 mismatch samples at tt | <= 0.4 mV | | 0.26 mV | tt | 0.24 to 0.26 | ftr_amp extracted, other cells schematic |
| Output common-mode error, 8 mismatch samples at tt | <= 10 mV | | 5.1 mV | tt | 0.01 to 5.1 | ftr_amp extracted, other cells schematic |
| Gain at the pins, whole circuit | 1.98 to 2.02 | 1.999 | 1.999 | ss_cold | 1.999 to 2.000 | ftr_amp extracted, other cells schematic |
| Start-up, output common mode within 25 mV | <= 2 us | 1.16 us | 1.17 us | ss_hot | 1.09 to 1.17 | ftr_amp extracted, other cells schematic |
| Signal switch Ron at 0.9 V | <= 600 Ohm | 466 Ohm | 461 Ohm | ss_cold | 255 to 461 | ftr_sw schematic alone |
| Ron_f / Ron_i | 1.98 to 2.02 | 2.009 | 2.005 | ss_cold | 1.996 to 2.005 | ftr_sw schematic alone |
| Calibration decisions flip, also with 7 mV second-stage mismatch | flip | flip | flip | every corner | | ftr_amp extracted, other cells schematic |
| Reset residue with that mismatch | <= 20 mV | 9.5 mV | 9.8 mV | ss_cold | 1.1 to 9.8 | ftr_amp extracted, other cells schematic |
| Summing-node capacitance to avss, mismatch (stretch) | <= 2 % | | 0.24 % | drawn | | ftr_amp extraction alone |
| Unknown logic outputs after reset | 0 | 0 | 0 | Icarus | | the logic in Icarus |
| Logic bench around the model, failures (124 cases) | 0 | | 0 | Icarus | | the logic's RTL with the real-number model |
| Logic bench on the routed netlist, failures (124 cases) | 0 | | 0 | Icarus | | the flow's netlist with the kit's cell models |
| Routing and design-rule violations after the OpenROAD flow | 0 | | 0 | sky130_fd_sc_hd | | the flow |
| Worst setup slack, slow and fast, 5% derate | >= 0 ns | | 66.8 ns | ss_n40C_1v60 | | the flow |
| Worst hold slack, slow and fast, 5% derate | >= 0 ns | | 0.142 ns | ff_n40C_1v95 | | the flow |
| Model bandwidth against the transistors | <= 10 % | | 2.7 % | ff_hot | 0.02 to 2.7 | model, parameters from the same corner's transistors |
| Model's largest trim step from its bit weights | <= 0.4 mV | | 0.277 mV | ff_hot | 0.211 to 0.277 | model, parameters from the same corner's transistors |
| Long-record SNDR on the model (stretch, an estimate) | (printed) | | 66.5 dB | ff_hot | 66.5 to 68.1 | model |
| avdd to output common mode at 1 MHz (printed) | | | -14.0 dB | sf_cold | -18.7 to -14.0 | ftr_amp extracted, other cells schematic |
| avdd to differential output at 1 MHz (printed) | | | -69.7 dB | ff_hot | -74.0 to -69.7 | ftr_amp extracted, other cells schematic |
| THD stretch, tt | <= -80 dBc | -93.3 dBc | -95.2 dBc | tt | | ftr_amp extracted, other cells schematic |

The switch, decision and output-amplitude rows, the THD rows at the full
trim codes, over the input common mode and over mismatch at sf_cold, and the
trim and common-mode rows over mismatch, the model's trim step, the logic
bench on the routed netlist and the two printed supply rows are the project's
own; the rest are the specification's. The worst untrimmed offset fell from 6.2 to 3.8 mV with
the extraction, because the extracted netlist has a device for each finger
and each seed draws another circuit. At tt the rms of the 40 screening
offsets is 1.85 mV on the schematic and 1.56 mV extracted
(`signoff sim signoff/freshtrim.toml cal --corner tt`, with and without
`--schematic`), a difference within the spread of 40 samples.

`signoff run signoff/ftr_amp.toml` passed on its own: DRC with the kit's
KLayout deck and Magic's full rules, LVS, capacitance extraction, the planted
layout fault, and the row pm_dm_drawn at the five corners. The drawn cell is
100.0 x 182.0 um (18,199 um2); its notes and figures are in
[doc/layout.md](doc/layout.md).

![ftr_amp layout](doc/ftr_amp_layout.png)

The four planted faults were caught in the same run: `no_s1_reset` by
`decision_flip`, `dac_msb_units` by the model's trim step (3.07 to 3.89 mV)
and by `trim_step` on the transistors (3.07 to 3.90 mV), `sar_sign_ignored`
by the logic bench (117 failures), and `pair_gate_swap` by LVS of the drawn
ftr_amp. `signoff/pending` is empty.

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
simulate through its extraction. `make flow` takes the calibration logic
through the stock OpenROAD flow on sky130_fd_sc_hd in build/flow, prints its
violations and its setup and hold slack at the slow and fast corners, and
runs the logic's self-checking bench on the netlist it has just routed.
`make rtl-bench` runs the logic's reset test and its bench around the
real-number model in Icarus.

The configurations under `signoff/` run side by side, each on its own share of
the cores (`CORES_freshtrim`, `CORES_ftr_amp`) and in its own folder
`build/signoff/NAME`. Each log is kept in `build/signoff/NAME.log` and printed
when all have finished, and the target fails if any of them failed.

`bash .ci/run` installs the packages first, then calls `make check` and prints
`signoff/pending`. On a clean clone of e6a7eeb on this machine (8 cores) it
took 766 s of wall time (earlier clean-clone runs of this work took 787, 801
and 916 s). The packages, the tests and the logic benches took under 20 s,
and the two configurations ran side by side: freshtrim on 8 cores, its
benches 629 s and its four faults 125 s, and ftr_amp on 2 cores, about 55 s
in all. Each freshtrim bench took, per
run, from that run's deck to its last output:

| bench | runs | seconds per run |
|---|---|---|
| cal (40 screening runs and 3 searches a corner, two ngspice runs at a time) | 5 | 320 to 347 |
| system (power-up, calibration, steps) | 5 | 120 to 237 |
| trim (39 codes; 5 corners, and 8 samples at tt) | 13 | 46 to 119 |
| flow (stock OpenROAD flow, timing at two corners, gate-level bench) | 1 | 81 |
| thd_trim | 2 | 68 to 69 |
| model (five transistor runs, two at a time, then the model in Icarus) | 5 | 45 to 58 |
| thd (5 corners, and 8 samples at tt and at sf_cold) | 21 | 30 to 55 |
| thd_cm | 4 | 31 to 36 |
| decision | 5 | 15 to 17 |
| stb | 5 | 7 to 8 |
| noise | 5 | 8 to 10 |
| logic (reset test and the bench around the model) | 1 | 5 |
| ac, psrr | 5 | 3 to 4 |
| sw, sumcap | 5 | 1 or less |

The four faults rerun only the rows that they must fail: decision at five
corners, the model and the trim bench at five corners, and the logic bench.
`make plots` draws the datasheet's plots from the last sign-off run and from
`make datasheet`, and needs matplotlib. `make datasheet` runs the
datasheet's transistor benches outside CI (THD against frequency and
amplitude, the full-scale step, and the phase margins over the load, ibias
and the vcm source); it took about 5 minutes with `DATASHEET_JOBS=6`.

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
| `spice/` | One cell a file: ftr_amp, ftr_bias, ftr_sw, ftr_dac (typed out by `gen_ftr_dac.py`), ftr_latch, and the levels ftr_analog and freshtrim |
| `rtl/`, `tb/` | The trim search in SystemVerilog, its d_cosim wrapper, its Icarus reset test and its self-checking bench around the model |
| `model/` | The real-number model `ftr_model.sv` and its parameter extraction `ftr_params.py` |
| `benches/` | ngspice decks, the trim-search command `cal.py`, the model bench `model.py`, the logic bench `logic.py` and the measurement code |
| `flow/` | The OpenROAD flow's configuration for sky130hd, its constraints and the script `run.py` |
| `layout/` | The klayout.db script of ftr_amp and its picture script |
| `signoff/` | The configurations, the locked limits and `pending` |
| `tests/` | Tests of the measurement and extraction code, and the planted faults under `faults/` |
| `doc/` | Datasheet, plots, design review table, design failure notes |
