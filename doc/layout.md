# ftr_amp layout

ftr_amp is drawn by `layout/ftr_amp.py` with klayout.db, straight from the
kit's layers, and `make layout` writes `build/gds/ftr_amp.gds`. The GDS is
never committed. `make layout-plot` draws the picture below from it.

![ftr_amp layout](ftr_amp_layout.png)

## Floorplan

The cell is 100.0 um wide and 267.4 um tall (26,738 um2). Every device of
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
| resistors | Rcm and the CMFB degeneration, each sense bypass Ccm with its integrator capacitor stacked above it |
| feedback | Rin, Rin2 and Rf units in a common centroid, one dummy at each end |
| n3 | M11A and M11B side by side on the axis between the two halves of the tail, then the sinks |
| n4 | NMOS cascodes, second-stage drivers and Rz |
| p1 | M12A and M12B side by side on the axis, M13A and M13B either side, fold cascodes, CMFB fold shares, integrator fold shares |
| p2 | Fixed fold sources and second-stage loads |
| p3 | M16A and M16B side by side on the axis as B B A A, dummy poly at both ends |
| Miller capacitors | The fixed 34.64 x 34.64 um Cc, mirrored |
| switch band | Tracks of gsel_b, gsel, avss, avdd, zp and zrp (zn and zrn on the right) |
| removable Cc | The removable 20 x 20 um Cc on the inner side, its transmission gate beside it on the outer side, mirrored |

Rin, Rin2 and Rf are built of one unit of 3.75 kOhm, three res_high_po_1p41
strips of l = 47.8 um in parallel. Rin and Rin2 are two units in series and
Rf four, on each side. The feedback row holds the 48 strips at a 1.89 um
pitch. Each side reads Rf, Rin, Rin2, Rf, Rf, Rin2, Rin, Rf from the axis
outward, and the right side is the mirror image of the left. The two halves
meet at the axis without a gap in the pitch, and one dummy strip stands at
each outer end. The three strips of a unit are joined at both heads on met1.
vip and vin land on the outer Rin and Rin2 units, and vop and von on the Rf
units next to the axis, where they cross.

`make layout` reads the strips back from the GDS, traces the net at each
head through the metal to its label and prints each resistor's centroid.
The build stops if one is more than 2 nm off Rf's. The run of the committed
script gave these centroids:

| side | Rf | Rin | Rin2 | Rin with Rin2 |
|---|---|---|---|---|
| left | x = -22.680 um | +0.000 um from Rf | +0.000 um from Rf | +0.000 um from Rf |
| right | x = 22.680 um | +0.000 um from Rf | +0.000 um from Rf | +0.000 um from Rf |

Every strip has the same height, so the y centroids agree too. A linear
gradient in either direction then leaves both gain ratios as drawn.

Each resistor has nine times the area of its earlier form (one 7.5 kOhm
strip of the same width per 7.5 kOhm), because calibration cannot trim the Rf/Rin mismatch between the
halves, and that mismatch moves the offset with the input common mode. The
`offset_cm` bench on this layout (runs `signoff sim signoff/freshtrim.toml
offset_cm --corner tt -j 2 --out build/signoff/ocm_tt`, and the same at
ff_hot) gave these shifts from 0.9 V to 0.8 V and 1.0 V over 40 samples:

| corner | gain | 4 x RMS | largest of 40 | one sigma per 100 mV |
|---|---|---|---|---|
| tt | 2 | 0.208 mV | 0.136 mV | 0.052 mV |
| tt | 4 | 0.120 mV | 0.088 mV | 0.030 mV |
| ff_hot | 2 | 0.201 mV | -0.118 mV | 0.050 mV |
| ff_hot | 4 | 0.114 mV | 0.077 mV | 0.029 mV |

The wiring of the longer units costs loop margin, which the table under
Checks gives.

The internal nodes of the chains are labelled on their tracks (ripm, rip2m,
rfp1, rfp2 and rfp3 on the left, rinm, rin2m, rfn1, rfn2 and rfn3 on the
right), so the extracted netlist keeps their names.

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
and the highest one in the two resistor rows. The
resistor row also keeps an avss track lowest in its lower band, which
screens the gate track of gn in the second pair row below from cms.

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
signoff/freshtrim.toml sumcap -j 1 --out build/signoff/ext_sumcap`:

| pair | positive | negative | mismatch |
|---|---|---|---|
| gp / gn | 10.571 fF | 10.555 fF | 0.16% |
| rip / rin | 1.676 fF | 1.677 fF | 0.09% |
| rip2 / rin2 | 1.606 fF | 1.606 fF | 0.00% |
| rfp / rfn | 2.127 fF | 2.128 fF | 0.06% |
| ripm / rinm | 6.320 fF | 6.320 fF | 0.00% |
| rip2m / rin2m | 3.377 fF | 3.377 fF | 0.02% |
| rfp1 / rfn1 | 3.546 fF | 3.546 fF | 0.01% |
| rfp2 / rfn2 | 3.858 fF | 3.858 fF | 0.00% |
| rfp3 / rfn3 | 3.988 fF | 3.988 fF | 0.00% |
| fp / fn | 6.111 fF | 6.136 fF | 0.41% |
| s1p / s1n | 8.977 fF | 8.977 fF | 0.00% |
| zp / zn | 22.276 fF | 22.276 fF | 0.00% |
| zrp / zrn | 8.209 fF | 8.209 fF | 0.00% |
| vop / von | 20.779 fF | 20.914 fF | 0.65% |

The worst pair is vop and von, whose spines still see the avdd and avss
plates of the integrator capacitors. In the same extraction fp and fn couple
0.90 fF each to cmx and 8.08 and 8.11 fF to qd (the qd spines now cross
the feedback row as well), and s1p and s1n couple 1.37 fF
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

`signoff run signoff/ftr_amp.toml -j 2 --out build/signoff/ftr_amp` passed
DRC (the kit's KLayout deck and Magic's full rules), LVS (97 devices and 28
ports), extraction with 1686 fF of wiring, the planted fault and the row
pm_dm_drawn, in under a minute on 2 cores. The loop figures of the drawn cell
below are from `signoff sim signoff/freshtrim.toml ac stb ac_g4 stb_g4
--corner tt,ss_cold,ss_hot,ff_hot,sf_cold --samples 0 -j 2 --out
build/signoff/res_loops`, with ftr_amp extracted and the other cells as
schematics:

| corner | pm_dm_drawn | bandwidth | differential PM, crossover | common-mode PM, crossover |
|---|---|---|---|---|
| tt | 60.3 deg | 24.2 MHz | 60.3 deg, 13.5 MHz | 65.1 deg, 5.2 MHz |
| ss_cold | 61.8 deg | 22.5 MHz | 61.8 deg, 13.0 MHz | 67.6 deg, 4.5 MHz |
| ss_hot | 62.1 deg | 18.6 MHz | 62.1 deg, 10.6 MHz | 67.0 deg, 4.2 MHz |
| ff_hot | 59.7 deg | 25.4 MHz | 59.7 deg, 13.9 MHz | 61.0 deg, 6.1 MHz |
| sf_cold | 62.0 deg | 22.7 MHz | 62.0 deg, 13.2 MHz | 65.8 deg, 4.2 MHz |

In gain 4 (g4 high, the removable Cc switched out), the same run gave:

| corner | bandwidth | differential PM, crossover | common-mode PM, crossover |
|---|---|---|---|
| tt | 18.4 MHz | 68.6 deg, 11.3 MHz | 63.9 deg, 6.6 MHz |
| ss_cold | 17.3 MHz | 69.4 deg, 10.8 MHz | 67.5 deg, 5.8 MHz |
| ss_hot | 13.9 MHz | 69.9 deg, 8.7 MHz | 66.1 deg, 5.4 MHz |
| ff_hot | 19.0 MHz | 68.5 deg, 11.5 MHz | 58.6 deg, 7.6 MHz |
| sf_cold | 17.4 MHz | 69.6 deg, 11.0 MHz | 66.7 deg, 5.5 MHz |

pm_dm_drawn and freshtrim's pm_dm read the same stb body on the same
extraction, so they agree. The larger resistor units cost 1.8 to 2.9 deg of
differential margin in gain 2 and 1.5 to 2.3 deg in gain 4 against the
1.41 um units of one strip, and the lower margin raised the bandwidth by
0.3 to 0.9 MHz. Against the schematic, which carries no wire loads (runs
`signoff sim signoff/freshtrim.toml stb stb_g4 --corner ff_hot --schematic
-j 2 --out build/signoff/sch_stb` and the same with ac and ac_g4 at ss_hot,
out folder build/signoff/sch_ac), the extracted cell lost 1.5 deg of
differential and 2.1 deg of common-mode margin at ff_hot in gain 2 (61.2 and
63.1 deg on the schematic), 1.0 and 1.6 deg in gain 4 (69.5 and 60.2 deg),
and 0.4 MHz of gain-4 bandwidth at ss_hot (14.3 MHz on the schematic).

Magic counts the met4 to met3 overlap inside each Cc as wiring as well, which
adds about 104 fF across each fixed Cc and 35 fF across each removable Cc,
about 4% of each. zp and zrp couple 17 fF through the switch band and the
facing plate edges, which stays across the open switch in gain 4, about 2% of
the removable part.

## Planted fault

`tests/faults/pair_gate_swap.patch` puts the gate of the first active finger
of each input-pair row on the other side's gate track, and LVS refuses the
result.
