# freshtrim

freshtrim is a fully differential ADC driver for the column readout of an
image sensor, built from SKY130 1.8 V devices. It has a gain of 2 and drives
1.6 Vpp differential into the 2 pF sampling capacitor on each output at better
than -70 dBc THD. At power-up it nulls its own input offset with a 7-bit
successive-approximation trim, then holds the code and raises `done`.

```
            Rin 7.5k       Si                                      +-- 2 pF
 vip ──/\/\/\── rip ──[S]── gp ──┬──────────────────────┐          |
                                 │   folded cascode      ├── s1p ─ CS ──●── vop
                     Scm [S]─vcm │   lvt pair   fp fn    │   Cc, Rz     |
 vin ──/\/\/\── rin ──[S]── gn ──┴──────────────────────┘── s1n ─ CS ──●── von
                                        ▲                               |
           von ─/\/\/\─[S]─ gp      ftr_dac (7 bit)      CMFB ◄─ Rcm ───+
           vop ─/\/\/\─[S]─ gn          ▲                               +-- 2 pF
               Rf 15k   Sf = 2 Si       │
 clk, rst_n ──► ftr_sar (d_cosim) ──► run, orst, lclk, half, trim[6:0], done
                       ▲
                       └── cmp ◄── ftr_latch (StrongARM) ◄── vop, von
```

Every signal switch is a transmission gate: a pfet_01v8_lvt whose n-well is
tied to vcm, beside a small nfet_01v8_lvt. The summing nodes sit at
(2 vicm + vocm)/3, 0.83 to 0.97 V over the input common-mode range of 0.8 to
1.0 V. The PMOS carries the signal near 0.9 V, and the NMOS takes over as the
PMOS loses gate drive at the low end, so the on-resistance stays flat over the
range at every supply. Sf is two Si in series, so Ron_f = 2 Ron_i and the gain
(Rf + Ron_f)/(Rin + Ron_i) stays at 2.

The datasheet is [doc/datasheet.md](doc/datasheet.md). The design review's
findings and their covering tests are in
[doc/design_review.rst](doc/design_review.rst), and the failures met while
designing are in [doc/failures.md](doc/failures.md).

## Results

These figures come from the last full `signoff run signoff/freshtrim.toml`,
made before ftr_amp was drawn. Every figure is from the schematic with
estimated wire loads. ftr_amp is now drawn, and the figures of its extracted
layout are in [doc/layout.md](doc/layout.md). The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C),
ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C).

| Row | Limit | Worst | Where | Range over the corners |
|---|---|---|---|---|
| Closed-loop -3 dB bandwidth | >= 10 MHz | 18.8 MHz | ss_hot | 18.8 to 26.1 |
| Differential phase margin | >= 55 deg | 62.7 deg | ff_hot | 62.7 to 65.5 |
| Common-mode phase margin | >= 45 deg | 64.0 deg | ff_hot | 64.0 to 70.8 |
| THD, 1.6 Vpp differential, 200 kHz | <= -70 dBc | -85.6 dBc | ss_hot | -94.1 to -85.6 |
| THD, 8 mismatch samples at tt | <= -70 dBc | -90.0 dBc | tt | -93.3 to -90.0 |
| Dynamic range, 1 kHz to 100 MHz (an estimate from .noise) | >= 62 dB | 65.5 dB | ff_hot | 65.5 to 67.3 |
| Offset after calibration (nominal and the 2 worst of 40 seeds) | <= 0.6 mV | 0.11 mV | tt | 0 to 0.11 |
| Offset before calibration, same runs | (printed) | 6.18 mV | ss_cold | 0 to 6.18 |
| Calibration time from reset release | <= 10 us | 6.45 us | ss_cold | 6.45 |
| Supply current, amplify mode | <= 2 mA at tt | 0.64 mA | tt | |
| Trim range, smaller sign | >= 10 mV | 12.9 mV | ss_cold | 12.9 to 16.5 |
| Largest trim step | <= 0.4 mV | 0.27 mV | ff_hot | 0.21 to 0.27 |
| Gain at the pins, whole circuit | 1.98 to 2.02 | 1.999 | ss_hot | 1.999 to 2.000 |
| Start-up, output common mode within 25 mV | <= 2 us | 1.16 us | ss_hot | 1.09 to 1.16 |
| Unknown logic outputs after reset | 0 | 0 | Icarus | |
| THD stretch, tt | <= -80 dBc | -93.3 dBc | tt | |

The model, the logic bench around it, the logic's OpenROAD flow and the
summing-node capacitance are not built yet. Their rows are in
`signoff/pending`, which CI prints, so the verdict is SIGNOFF OPEN. The
project's own rows (switch resistance, decisions in calibration, THD at full
trim codes) are listed in the datasheet.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine,
besides ngspice 45 with d_cosim, Icarus Verilog and Python 3 with NumPy and
pytest. `signoff run` judges every row of `signoff/freshtrim.toml` against the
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
simulate through its extraction.

The configurations under `signoff/` run side by side, each on its own share of
the cores (`CORES_freshtrim`, `CORES_ftr_amp`) and in its own folder
`build/signoff/NAME`. Each log is kept in `build/signoff/NAME.log` and printed
when all have finished, and the target fails if any of them failed.

`bash .ci/run` installs the packages first, then calls `make check` and prints
`signoff/pending`. On this machine (8 cores) it took 339 s, before the fifth
corner and the trim bench's mismatch rows were added. `make plots` draws
the datasheet's plots from the last sign-off run, and needs matplotlib.

The trim bench reads the DAC at 39 codes: each carry at the lowest and the
highest magnitude where it occurs, and zero. `make trim-sweep` runs all 127
codes at one corner (`TRIM_CORNER=tt` by default) with the same figures, to
confirm it. `make crossings` runs the shortest bench of each block at the
crossings that the sign-off corners leave out (benches/crossings.toml), two
runs at a time. Narrow it with, for example,
`make crossings CROSSINGS=fs_cold CROSSING_BENCHES=trim`. Neither is part of CI.

## Files

| folder | contents |
|---|---|
| `spice/` | One cell a file: ftr_amp, ftr_bias, ftr_sw, ftr_dac (typed out by `gen_ftr_dac.py`), ftr_latch, and the levels ftr_analog and freshtrim |
| `rtl/`, `tb/` | The trim search in SystemVerilog, its d_cosim wrapper and its Icarus reset test |
| `benches/` | ngspice decks, the trim-search command `cal.py` and the measurement code |
| `layout/` | The klayout.db script of ftr_amp and its picture script |
| `signoff/` | The configurations, the locked limits and `pending` |
| `tests/` | Tests of the measurement code, and the planted fault under `faults/` |
| `doc/` | Datasheet, plots, design review table, design failure notes |
