# ftr_amp layout

ftr_amp is drawn by `layout/ftr_amp.py` with klayout.db, straight from the
kit's layers, and `make layout` writes `build/gds/ftr_amp.gds`. The GDS is
never committed. `make layout-plot` draws the picture below from it.

![ftr_amp layout](ftr_amp_layout.png)

## Floorplan

The cell is 100.0 um wide and 208.5 um tall (20,852 um2). Every device of
the positive half sits left of the vertical axis and its twin is the mirror
image on the right. The CMFB pairs and the integrator mirror are the
exception: each stands on the axis, either side by side or in a common
centroid. The rows, from the bottom, are:

| row | contents |
|---|---|
| port channel | gp, cmi (left edge) and gn, vcm (right edge) on met3 |
| cm1 | Fast CMFB pair M10 as A B B A, one finger of M10A at each end, dummy poly beyond |
| cm2 | Integrator pair as A A B B, its tail M15 on the axis, B B A A, outside the corridors, dummy poly at both ends of each half |
| n1 | Input pair, first row in ABBA order with a dummy at each end |
| n2 | Input pair, second row in BAAB order |
| resistors | Rin, Rin2 and Rf units interleaved between two dummies, Rcm and the CMFB degeneration, each sense bypass Ccm with its integrator capacitor stacked above it |
| n3 | M11A and M11B side by side on the axis between the two halves of the tail, then the sinks |
| n4 | NMOS cascodes, second-stage drivers and Rz |
| p1 | M12A and M12B side by side on the axis, M13A and M13B either side, fold cascodes, CMFB fold shares, integrator fold shares |
| p2 | Fixed fold sources and second-stage loads |
| p3 | M16A and M16B side by side on the axis as B B A A, dummy poly at both ends |
| Miller capacitors | The fixed 34.64 x 34.64 um Cc, mirrored |
| switch band | Tracks of gsel_b, gsel, avss, avdd, zp and zrp (zn and zrn on the right) |
| removable Cc | The removable 20 x 20 um Cc on the inner side, its transmission gate beside it on the outer side, mirrored |

The resistor array holds ten units of l = 31.5 um at a 2.2 um pitch. From
the left edge they are a dummy, RFP1, RIP, RFP2 and RIP2, and the right half
is the mirror image (RIN2, RFN2, RIN, RFN1 and a dummy). Rin sits at the
centroid of its two Rf units, so the gain-2 ratio holds in a linear gradient.
RIP2 and RIN2 stand next to the axis, where their bottom ends on vip and vin
face each other and the ends on rfp and rfn stay clear of the vop and von
crossover.

The transmission gate of each side is XMCP_n (six fingers of 6 x 0.15 um)
on the outer side and XMCP_p (eight fingers of 9 x 0.35 um) in an n-well of
its own, tapped to avdd. The fingers of each device hang from one poly bar,
because a 0.15 um finger cannot hold a contact. The body taps lie under the
avss and avdd tracks of the switch band. zp reaches the switch through a
met3 tab from the top edge of the fixed plate, and zrp through a tab from the
bottom edge of the removable plate. A met4 strap joins the two top plates of
each side on s1p or s1n. gsel and gsel_b cross the axis in the switch band,
between the fixed and the removable capacitors. zp, zn, zrp and zrn are
labelled on their switch-band tracks, so the extracted netlist keeps these
names for probes.

Each device terminal drops on met1 to a met2 track of its net, in a band
below its row for sources and drains and above it for gates. A met3 spine
for each net joins its tracks in every row, and the spines of twin nets are
placed in mirrored pairs. Twins whose terminals stay on their own sides of the
axis share one track height. vbn, cmx and qd rise in one spine on each side of
the axis, so that fp and fn see the same CMFB wiring. Each row taps the
substrate or its n-well under one track: the lowest one in the transistor rows
and the highest one in the resistor row.

The supplies run on met3 at both cell edges: avss at x = -49.0 and 49.0 um,
avdd at x = -48.2 and 48.2 um. Every avss and avdd track, including those of
the switch band, runs out to both edges and lands on both spines. No supply
spine runs inside the cell, so no avss spine crosses the pair's gate tracks
and both halves see the same supply wiring. The spines of vop and von are kept
over the Rcm units, about 7 um from the integrator capacitors, whose bottom plates
are avdd on the left and avss on the right.

The input pair's dummies have their gate, source and drain on tail, and the
resistor dummies have both ends on avss, so LVS drops them. Rcm is drawn as
six segments of l = 30 um a side and the degeneration resistor as two of
l = 10 um, which LVS merges in series to the schematic's l = 180 um and
l = 20 um. M10A is drawn as two single fingers, which LVS merges in parallel.

The integrating CMFB pair M14A and M14B (four fingers of 4 x 2 um each) is
split into two halves of four fingers, one each side of its tail. Each half
holds two fingers of M14A on the outer side and two of M14B on the inner side,
all sharing qt, so both devices have their centroid on the axis and each has
fingers in both current directions. The halves stand outside the corridors of
gp and gn, at 12.0 to 21.5 um from the axis, and the gate tracks of cmi and vcm
cross both corridors to reach them. The integrator mirror M16A and M16B (two
fingers of 2 x 8 um each) is too long for row p2 and has a row of its own. Its
fingers read avdd, cmx, avdd, qd, avdd from the left, so M16B lies left of the
axis and M16A right of it, both with their fingers in the same two
directions.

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

## Mirrored pairs

The sumcap bench reads the extracted ftr_amp and prints the capacitance to
avss of every mirrored pair. The project's own row mirror_cap_mismatch in
`signoff/freshtrim.toml` holds the worst pair's mismatch to at most 2%. The
figures below are from the extracted layout, run `signoff sim
signoff/freshtrim.toml sumcap -j 1 --out build/signoff/lay2_sumcap`:

| pair | positive | negative | mismatch |
|---|---|---|---|
| gp / gn | 10.554 fF | 10.534 fF | 0.19% |
| rip / rin | 0.702 fF | 0.702 fF | 0.00% |
| rip2 / rin2 | 0.747 fF | 0.747 fF | 0.00% |
| rfp / rfn | 0.870 fF | 0.870 fF | 0.00% |
| fp / fn | 4.449 fF | 4.471 fF | 0.49% |
| s1p / s1n | 8.977 fF | 8.977 fF | 0.00% |
| vop / von | 15.546 fF | 15.665 fF | 0.77% |

The worst pair is vop and von, whose spines still see the avdd and avss
plates of the integrator capacitors. In the same extraction fp and fn couple
0.90 fF each to cmx and 5.36 and 5.39 fF to qd, and s1p and s1n couple 1.37 fF
each to avdd. The CMFB outputs cmc and cmd keep one spine each, in a mirrored
pair, so fp couples 1.89 fF to cmc and 0.19 fF to cmd against 1.69 and 0.38 fF
on fn. A trial layout with a spine of each on both sides made these equal,
but it added 33 fF to cmc, mostly to cmd beside it, and its stb run at ff_hot
gave 2.1 deg less common-mode margin.

Against every other net, gp and gn differ by at most 0.02 fF once each net is
compared with its mirror twin (gp to fp with gn to fn), except cmi and vcm.
Because both halves of the integrating pair hold fingers of both devices, the
gate tracks of cmi and vcm each cross both corridors at two heights. gp couples
4.74 fF to cmi and 0.14 fF to vcm, and gn 4.80 fF to vcm and 0.08 fF to cmi, so
each couples 4.88 fF to the two together.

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

`signoff run -j 2 signoff/ftr_amp.toml` (out folder build/signoff/lay2_ftr_amp)
passed DRC (the kit's KLayout deck and Magic's full rules), LVS (57 devices
and 28 ports), extraction with 1538 fF of wiring, the planted fault and the
row pm_dm_drawn, in about 25 s on 2 cores. The loop figures of the drawn cell
below are from `signoff sim signoff/freshtrim.toml ac stb ac_g4 stb_g4
--corner tt,ss_cold,ss_hot,ff_hot,sf_cold -j 2 --out build/signoff/lay2_loops`,
with ftr_amp extracted and the other cells as schematics:

| corner | pm_dm_drawn | bandwidth | differential PM, crossover | common-mode PM, crossover |
|---|---|---|---|---|
| tt | 62.6 deg | 23.7 MHz | 62.6 deg, 13.6 MHz | 65.2 deg, 5.2 MHz |
| ss_cold | 64.7 deg | 21.8 MHz | 64.7 deg, 13.1 MHz | 67.6 deg, 4.5 MHz |
| ss_hot | 64.6 deg | 18.1 MHz | 64.6 deg, 10.6 MHz | 67.1 deg, 4.2 MHz |
| ff_hot | 61.5 deg | 25.1 MHz | 61.5 deg, 14.0 MHz | 61.2 deg, 6.1 MHz |
| sf_cold | 64.9 deg | 22.0 MHz | 64.9 deg, 13.3 MHz | 65.7 deg, 4.2 MHz |

In gain 4 (g4 high, the removable Cc switched out), the same run gave:

| corner | bandwidth | differential PM, crossover | common-mode PM, crossover |
|---|---|---|---|
| tt | 17.7 MHz | 70.5 deg, 11.3 MHz | 64.0 deg, 6.6 MHz |
| ss_cold | 16.4 MHz | 71.6 deg, 10.9 MHz | 67.5 deg, 5.8 MHz |
| ss_hot | 13.3 MHz | 71.9 deg, 8.8 MHz | 66.1 deg, 5.4 MHz |
| ff_hot | 18.4 MHz | 70.0 deg, 11.5 MHz | 58.7 deg, 7.6 MHz |
| sf_cold | 16.5 MHz | 71.9 deg, 11.1 MHz | 66.7 deg, 5.5 MHz |

pm_dm_drawn and freshtrim's pm_dm read the same stb body on the same
extraction, so they agree. Against the schematic, which carries no wire loads
(run `signoff sim signoff/freshtrim.toml stb stb_g4 ac_g4 --corner
ff_hot,ss_hot --schematic -j 2 --out build/signoff/lay2_sch`), the extracted
cell lost 1.1 deg of differential and 2.0 deg of common-mode margin at ff_hot
in gain 2 (62.6 and 63.1 deg on the schematic), 0.7 and 1.6 deg in gain 4
(70.7 and 60.3 deg), and 0.4 MHz of gain-4 bandwidth at ss_hot (13.7 MHz on
the schematic).

Magic counts the met4 to met3 overlap inside each Cc as wiring as well, which
adds about 104 fF across each fixed Cc and 35 fF across each removable Cc,
about 4% of each. zp and zrp couple 17 fF through the switch band and the
facing plate edges, which stays across the open switch in gain 4, about 2% of
the removable part.

## Planted fault

`tests/faults/pair_gate_swap.patch` puts the gate of the first active finger
of each input-pair row on the other side's gate track, and LVS refuses the
result.
