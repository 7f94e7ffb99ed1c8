# ftr_amp layout

ftr_amp is drawn by `layout/ftr_amp.py` with klayout.db, straight from the
kit's layers, and `make layout` writes `build/gds/ftr_amp.gds`. The GDS is
never committed. `make layout-plot` draws the picture below from it.

![ftr_amp layout](ftr_amp_layout.png)

## Floorplan

The cell is 100.0 um wide and 182.0 um tall (18,199 um2). Every device of
the positive half sits left of the vertical axis and its twin is the mirror
image on the right. The CMFB pairs are the exception: each pair stands side by
side on the axis. The rows, from the bottom, are:

| row | contents |
|---|---|
| port channel | gp, cmi (left edge) and gn, vcm (right edge) on met3 |
| cm1 | Fast CMFB pair M10 as A B B A, one finger of M10A at each end, dummy poly beyond |
| cm2 | Integrator tail M15 on the axis, M14A and M14B either side of it |
| n1 | Input pair, first row in ABBA order with a dummy at each end |
| n2 | Input pair, second row in BAAB order |
| resistors | Rin and Rf units interleaved between two dummies, Rcm and the CMFB degeneration, Ccm and the integrator capacitors |
| n3 | M11A and M11B side by side on the axis between the two halves of the tail, then the sinks |
| n4 | NMOS cascodes, second-stage drivers and Rz |
| p1 | M12A and M12B side by side on the axis, M13A and M13B either side, fold cascodes, CMFB fold shares, integrator fold shares |
| p2 | M16A and M16B side by side on the axis, fixed fold sources and second-stage loads |
| Miller capacitors | The two 40 x 40 um Cc, mirrored |

Each device terminal drops on met1 to a met2 track of its net, in a band
below its row for sources and drains and above it for gates. A met3 spine
for each net joins its tracks in every row, and the spines of twin nets are
placed in mirrored pairs. Twins whose terminals stay on their own sides of the
axis share one track height. Each row taps the substrate or its n-well under
one track: the lowest one in the transistor rows and the highest one in the
resistor row. The avss taps of the rows below the resistors are joined by a
met3 spine at each cell edge, so no avss spine crosses the pair's gate tracks.

The input pair's dummies have their gate, source and drain on tail, and the
resistor dummies have both ends on avss, so LVS drops them. Rcm is drawn as
six segments of l = 30 um a side and the degeneration resistor as two of
l = 10 um, which LVS merges in series to the schematic's l = 180 um and
l = 20 um. M10A is drawn as two single fingers, which LVS merges in parallel.

## Summing nodes and shield

The spines of gp, gn, cmi and vcm rise from the port channel in four
device-free corridors (x = -8.5, -6.5, 6.5 and 8.5 um) and end at their gate
tracks. Their tracks are ordered so that gp and gn swap places between the two
pair rows (gn, tail, gp in n1 and gp, tail, gn in n2), and the spines of each
pair run to the same height. The tail spine stays on the axis, where it crosses
gp and gn alike.

A patterned ground shield on li1 lies under the whole of these routes and under
the cms track and its drops. The strips are 0.4 um wide at a 0.8 um pitch and
run across the route above them: vertical under the channel and the gate bands,
horizontal in the corridors and under the cms drops. The script merges the
shield and stops with an error unless it is one piece with no loop. The shield
meets avss at exactly one point, where its axis strip reaches the substrate tap
of row cm1. The substrate taps of rows cm1 to n2 are broken where a corridor
crosses them.

With the extraction of the sign-off run below, the capacitance to avss is
10.640 fF on gp and 10.665 fF on gn, a mismatch of 0.24%. Against every other
net, gp and gn differ by at most 0.02 fF once each net is compared with its
mirror twin (gp to fp with gn to fn, gp to cmi with gn to vcm).

## Crossovers

vop and von run side by side under the Rf units and change tracks at the axis
in a drawn crossover. Left of the axis vop takes the lower track and right of
it von does, so the two tracks are mirror images outside the crossover. Inside
it vop climbs on met1 and goes over on met3, and von drops on met3 and goes
under on met1. Each net leaves met2 for 2.1 um, vop with 1.2 um of it on met1
and von with 1.4 um of it on met3, because the two vias that change layer
cannot share the axis. The tail spine hops over the crossover on met4.

s1p and s1n stay on their own sides and never cross. fp and fn overlap in the
drain bands of the pair rows, where the 0.79 um contact pitch leaves no room for
a crossover. There they swap track order between the two rows (fn below fp in
n1, fp below fn in n2).

## Checks

In `.ci/run` on a clean clone (see the README), `signoff run
signoff/ftr_amp.toml` on 2 cores passed DRC (the kit's KLayout deck and
Magic's full rules), LVS, extraction with 1226 fF of wiring, the planted fault
and the row pm_dm_drawn, in about 50 s. Beside it, `signoff run
signoff/freshtrim.toml` ran every bench with the same extracted ftr_amp. The
figures of the drawn cell:

| corner | pm_dm_drawn | freshtrim: bandwidth | freshtrim: differential PM, crossover | freshtrim: common-mode PM, crossover |
|---|---|---|---|---|
| tt | 62.6 deg | 23.8 MHz | 62.6 deg, 13.7 MHz | 66.7 deg, 5.9 MHz |
| ss_cold | 64.3 deg | 22.0 MHz | 64.3 deg, 13.2 MHz | 69.3 deg, 5.2 MHz |
| ss_hot | 64.4 deg | 18.2 MHz | 64.4 deg, 10.7 MHz | 68.4 deg, 4.7 MHz |
| ff_hot | 61.7 deg | 25.1 MHz | 61.7 deg, 14.0 MHz | 62.8 deg, 6.8 MHz |
| sf_cold | 64.7 deg | 22.2 MHz | 64.7 deg, 13.4 MHz | 68.2 deg, 4.9 MHz |

pm_dm_drawn and freshtrim's pm_dm read the same stb body on the same
extraction, so they agree. Against the schematic with estimated wire loads,
the extracted cell lost 0.6 MHz of bandwidth at ss_hot and 1.0 deg of
differential and 1.2 deg of common-mode margin at ff_hot.

Magic counts the met4 to met3 overlap inside each Cc as wiring as well, which
adds about 137 fF across each Cc, about 4% of it.

## Planted fault

`tests/faults/pair_gate_swap.patch` puts the gate of the first active finger
of each input-pair row on the other side's gate track, and LVS refuses the
result.
