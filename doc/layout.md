# ftr_amp layout

ftr_amp is drawn by `layout/ftr_amp.py` with klayout.db, straight from the
kit's layers, and `make layout` writes `build/gds/ftr_amp.gds`. The GDS is
never committed. `make layout-plot` draws the picture below from it.

![ftr_amp layout](ftr_amp_layout.png)

## Floorplan

The cell is 100.0 um wide and 187.2 um tall (18,721 um2). Every device of
the positive half sits left of the vertical axis and its twin is the mirror
image on the right. The rows, from the bottom, are:

| row | contents |
|---|---|
| port channel | gp, gn, cmi and cms on met3 to the cell edges, over a slotted met1 shield |
| resistors | Rin and Rf units interleaved between two dummies, Rcm and the CMFB degeneration, Ccm and the integrator capacitors |
| n1 | Input pair, first row in ABBA order with a dummy at each end, and the fast CMFB pair |
| n2 | Input pair, second row in BAAB order, the integrating CMFB pair and its tail |
| n3 | Tail, sinks and the fast CMFB tails |
| n4 | NMOS cascodes, second-stage drivers and Rz |
| p1 | Low-threshold PMOS: fold cascodes, CMFB fold shares, CMFB diodes and the integrator mirror |
| p2 | Fixed fold sources and second-stage loads |
| Miller capacitors | The two 40 x 40 um Cc, mirrored |

Each device terminal drops on met1 to a met2 track of its net, in a band
below its row for sources and drains and above it for gates. A met3 spine
for each net joins its tracks in every row. The spines of the differential
nets are placed in mirrored pairs. The lowest track of each row lies over the
row's substrate or well tap, so avss taps the substrate in every NMOS row and
in the resistor row, and avdd taps the n-well of the PMOS rows.

The input pair's dummies have their gate, source and drain on tail, and the
resistor dummies have both ends on avss, so LVS drops them. Rcm is drawn as
six segments of l = 30 um a side and the degeneration resistor as two of
l = 10 um, which LVS merges in series to the schematic's l = 180 um and
l = 20 um. The shield under the channel is a row of met1 strips across the
routes, joined at the bottom edge and tied to avss at one tap of the resistor
row.

## Checks

`signoff run signoff/ftr_amp.toml -j 2` passed DRC (the kit's KLayout deck
and Magic's full rules), LVS, extraction, the planted fault and the row
pm_dm_drawn in 21 s. Its figures on the extracted cell:

| corner | pm_dm_drawn |
|---|---|
| tt | 62.8 deg |
| ss_cold | 64.7 deg |
| ss_hot | 64.8 deg |
| ff_hot | 61.8 deg |
| sf_cold | 64.9 deg |

With the extracted ftr_amp in `signoff/freshtrim.toml`, the benches at tt
gave the following (`signoff sim signoff/freshtrim.toml ac --corner tt` and
`... stb --corner tt`). The schematic column is the same run with the
estimated wire loads already removed.

| figure | extracted | schematic |
|---|---|---|
| Closed-loop bandwidth | 23.8 MHz | 24.5 MHz |
| Differential phase margin, crossover | 62.8 deg, 13.7 MHz | 63.9 deg, 14.4 MHz |
| Common-mode phase margin, crossover | 66.3 deg, 5.8 MHz | 68.4 deg, 6.6 MHz |

Magic counts the met4 to met3 overlap inside each Cc as wiring as well, which
adds about 137 fF across each Cc, about 4% of it.

## Planted fault

`tests/faults/pair_gate_swap.patch` puts the gate of the first active finger
of each input-pair row on the other side's gate track, and LVS refuses the
result.
