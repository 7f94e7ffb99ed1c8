# ftr_amp layout
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "m2label": (69, 5), "m3label": (70, 5),
}

HALF_WIDTH = 50.0
TRACK_PITCH = 0.6
SPINE_PITCH = 0.8
SD = 0.29

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ftr_amp")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
target = [top]


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    target[0].shapes(index[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)),
                                           um(max(x1, x2)), um(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(index[layer]).insert(db.Text(text, db.Trans(um(x), um(y))))


def array(start, end, size, pitch):
    """Centres of as many cuts of size at pitch as fit between start and end."""
    count = max(1, int(math.floor((end - start - size) / pitch + 1e-6)) + 1)
    span = (count - 1) * pitch
    middle = (start + end) / 2
    return [middle - span / 2 + i * pitch for i in range(count)]


# Via stacks
def via1(x, y):
    square("via1", x, y, 0.15)
    square("m1", x, y, 0.32)
    square("m2", x, y, 0.37)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("m2", x, y, 0.37)
    square("m3", x, y, 0.4)


def via3(x, y):
    square("via3", x, y, 0.2)
    square("m3", x, y, 0.4)
    square("m4", x, y, 0.4)


# Every terminal lands on a track of its net in the band above or below its row.
class Row:
    def __init__(self, name, tap_net, below_gap=0.7, tap_side="below", order=None, guard=None):
        self.name = name
        self.tap_net = tap_net
        self.tap_side = tap_side
        self.order = order or {}
        self.guard = guard or {}
        self.below_gap = below_gap
        self.cell = layout.create_cell(name)
        self.stubs = {"below": [], "above": []}
        self.tracks = {}
        self.body_top = 0.0
        self.y = 0.0
        target[0] = self.cell

    def stub(self, side, net, x, y, layer="m1"):
        self.stubs[side].append((net, x, y, layer))


def mos(row, x0, y0, kind, w, l, nets, gates, bar=False):
    """Fingers left to right: nets are the diffusion nets, gates the gate nets.
    With bar, the gates of one net share one contact bar; returns the width."""
    nf = len(gates)
    width = nf * l + (nf + 1) * SD
    box("diff", x0, y0, x0 + width, y0 + w)
    implant = "psdm" if kind.startswith("p") else "nsdm"
    box(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + w + 0.125)
    if kind.endswith("lvt"):
        box("lvtn", x0 - 0.18, y0 - 0.18, x0 + width + 0.18, y0 + w + 0.18)
    # Gate contacts keep 0.235 um from p diffusion but only 0.19 um from n.
    lift = 0.045 if kind.startswith("p") else 0.0
    box("npc", x0 + SD - 0.1, y0 + w + 0.09 + lift, x0 + width - SD + 0.1, y0 + w + 0.46 + lift)

    # Draw the source and drain columns
    for j, net in enumerate(nets):
        xc = x0 + SD / 2 + j * (l + SD)
        cuts = array(y0 + 0.06, y0 + w - 0.08, 0.17, 0.34)
        for yc in cuts:
            square("licon", xc, yc, 0.17)
        vias = array(y0 + 0.08, y0 + w - 0.2, 0.17, 0.36)
        box("li", xc - 0.085, min(cuts[0] - 0.165, vias[0] - 0.085),
            xc + 0.085, max(cuts[-1] + 0.165, vias[-1] + 0.085))
        for yc in vias:
            square("mcon", xc, yc, 0.17)
        box("m1", xc - 0.13, vias[0] - 0.145, xc + 0.13, vias[-1] + 0.145)
        row.stub("below", net, xc, vias[0])

    head = y0 + w + 0.275 + lift

    # Fingers under 0.27 um hold no contact, so they hang from one poly bar
    if bar:
        for i in range(nf):
            gx = x0 + SD + i * (l + SD)
            box("poly", gx, y0 - 0.13, gx + l, head)
        box("poly", x0 + SD, head - 0.135, x0 + width - SD, head + 0.165)
        cuts = array(x0 + SD + 0.08, x0 + width - SD - 0.08, 0.17, 0.44)
        for xc in cuts:
            square("licon", xc, head, 0.17)
        box("li", cuts[0] - 0.165, head - 0.085, cuts[-1] + 0.165, head + 0.085)
        for xc in cuts:
            square("mcon", xc, head, 0.17)
        box("m1", cuts[0] - 0.145, head - 0.115, cuts[-1] + 0.145, head + 0.115)
        row.body_top = max(row.body_top, head + 0.165)
        return width

    # Draw the gates with their contact heads
    for i, net in enumerate(gates):
        gx = x0 + SD + i * (l + SD)
        box("poly", gx, y0 - 0.13, gx + l, y0 + w + 0.44 + lift)
        for xc in array(gx + 0.1, gx + l - 0.1, 0.17, 0.34):
            square("licon", xc, head, 0.17)
        box("li", gx, head - 0.085, gx + l, head + 0.085)
        square("mcon", gx + l / 2, head, 0.17)
        box("m1", gx + l / 2 - 0.145, head - 0.115, gx + l / 2 + 0.145, head + 0.115)
        row.stub("above", net, gx + l / 2, head)
    row.body_top = max(row.body_top, y0 + w + 0.44 + lift)
    return width


def resistor(row, xc, y0, w, l, bottom, top_net, stub=True):
    """One res_high_po unit standing on y0; returns the centres of its heads."""
    hw = w / 2
    y1 = y0 + 2.28
    y2 = y1 + l
    box("polyres", xc - hw, y1, xc + hw, y2)
    box("poly", xc - hw, y1 - 2.08, xc + hw, y2 + 2.08)
    slots = [xc] if w < 1 else [xc - 0.355, xc + 0.355]
    for sx in slots:
        box("licon", sx - 0.095, y1 - 2.0, sx + 0.095, y1)
        box("licon", sx - 0.095, y2, sx + 0.095, y2 + 2.0)
    columns = [xc] if w < 1 else array(xc - hw + 0.05, xc + hw - 0.05, 0.17, 0.36)
    heads = []
    for ya, yb in ((y1 - 2.08, y1 + 0.08), (y2 - 0.08, y2 + 2.08)):
        box("li", xc - hw, ya, xc + hw, yb)
        rows = array(ya + 0.1, yb - 0.1, 0.17, 0.36)
        for cx in columns:
            for cy in rows:
                square("mcon", cx, cy, 0.17)
        box("m1", xc - hw + 0.05, ya + 0.025, xc + hw - 0.05, yb - 0.03)
        heads.append((ya + yb) / 2)
    if stub:
        row.stub("below", bottom, xc, heads[0])
        row.stub("above", top_net, xc, heads[1])
    row.body_top = max(row.body_top, y2 + 2.28)
    return heads


def resistor_marks(x1, x2, y0, l):
    """Implants shared by a group of units standing on y0."""
    rpm_grow = max(0.2, (1.27 - (x2 - x1)) / 2)
    box("rpm", x1 - rpm_grow, y0, x2 + rpm_grow, y0 + l + 4.56)
    box("psdm", x1 - 0.11, y0 + 0.09, x2 + 0.11, y0 + l + 4.47)
    box("npc", x1 - 0.095, y0 + 0.105, x2 + 0.095, y0 + l + 4.455)


def mim(x0, y0, w, l):
    """MIM with its lower left capm corner at x0, y0; returns the plate box."""
    box("capm", x0, y0, x0 + w, y0 + l)
    box("m3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    box("m4", x0 + 0.1, y0 + 0.1, x0 + w - 0.1, y0 + l - 0.1)
    for xc in array(x0 + 0.3, x0 + w - 0.3, 0.2, 0.8):
        for yc in array(y0 + 0.3, y0 + l - 0.3, 0.2, 0.8):
            square("via3", xc, yc, 0.2)
    return (x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)


TAP_PADS = array(-49.5 + 0.3, 49.5 - 0.3, 0.32, 3.0)


def tap_strip(row, x1, x2, y, well, gaps=()):
    """Substrate or well tap under the tap track of a row, broken where a shield corridor crosses."""
    edges = [x1]
    for g1, g2 in sorted(gaps):
        edges += [g1, g2]
    edges.append(x2)
    row.pads = []
    for a, b in zip(edges[::2], edges[1::2]):
        box("tap", a, y - 0.205, b, y + 0.205)
        box("psdm" if well == "p" else "nsdm", a - 0.125, y - 0.33, b + 0.125, y + 0.33)
        cuts = array(a + 0.12, b - 0.12, 0.17, 0.34)
        for xc in cuts:
            square("licon", xc, y, 0.17)
        box("li", cuts[0] - 0.165, y - 0.085, cuts[-1] + 0.165, y + 0.085)
        row.pads += [xc for xc in TAP_PADS if a + 0.3 < xc < b - 0.3]
    for xc in row.pads:
        square("mcon", xc, y, 0.17)
        via1(xc, y)


def mirrored(row, x_inner, kind, w, l, left, right):
    """A left device ending x_inner from the axis and its mirror image on the right."""
    nf = len(left[1])
    width = nf * l + (nf + 1) * SD
    mos(row, -x_inner - width, 0.0, kind, w, l, left[0], left[1])
    mos(row, x_inner, 0.0, kind, w, l, right[0][::-1], right[1][::-1])
    return x_inner + width


def centred(row, kind, w, l, nets, gates):
    nf = len(gates)
    width = nf * l + (nf + 1) * SD
    mos(row, -width / 2, 0.0, kind, w, l, nets, gates)
    return width / 2


def pair_row(row, outer, inner):
    """One ABBA row of the input pair: four fingers of outer, eight of inner, four of outer."""
    drains = {"gp": "fp", "gn": "fn"}
    gates = ["tail"] + [outer] * 4 + [inner] * 8 + [outer] * 4 + ["tail"]
    nets = ["tail"]
    for i, gate in enumerate(gates):
        if gate == "tail":
            nets.append("tail")
        else:
            nets.append(drains[gate] if nets[-1] == "tail" else "tail")
    return centred(row, "nfet_lvt", 4.0, 0.5, nets, gates)


def dummy_poly(spans, w, l, implant):
    """Dummy poly of length l beyond both ends of each low-threshold device span."""
    for x1, x2 in spans:
        box("poly", x1 - SD - l, -0.13, x1 - SD, w + 0.13)
        box("poly", x2 + SD, -0.13, x2 + SD + l, w + 0.13)
        box(implant, x1 - SD - l - 0.125, -0.125, x2 + SD + l + 0.125, w + 0.125)
        box("lvtn", x1 - SD - l - 0.18, -0.18, x2 + SD + l + 0.18, w + 0.18)


def corridor_span(x):
    """Shield strips of a corridor, with their joining line on the outer side."""
    return (x - 0.9, x + 0.6) if x < 0 else (x - 0.6, x + 0.9)


def alternate(a, b, nf):
    return [a if i % 2 == 0 else b for i in range(nf + 1)]


# Shield corridors: the spines of the summing nodes and of the CMFB inputs rise
# from the port channel through the pair rows in device-free columns
CORRIDORS = {"gp": -8.5, "gn": 8.5, "cmi": -6.5, "vcm": 6.5}

# Draw the rows
# An avss track lowest in the band screens the gate track of gn, the highest
# of the pair row below, from cms.
res = Row("res", "avss", below_gap=1.2, tap_side="above", order={"below": ["avss"]},
          guard={"below": ["avss"]})

# Split the CM sense into six l=30 segments a side, linked head to head
RCM_UNIT = 30.0
RCM_SPAN = (14.7, 19.7)
for side, end in ((-1, "vop"), (1, "von")):
    resistor(res, side * 12.4, 0.0, 0.35, 10.0, "cta" if side < 0 else "ctb", "ctm")
    resistor_marks(side * 12.4 - 0.175, side * 12.4 + 0.175, 0.0, 10.0)
    xs = [side * (RCM_SPAN[0] + i) for i in range(6)]
    all_heads = [resistor(res, x, 0.0, 0.35, RCM_UNIT, None, None, stub=False) for x in xs]
    resistor_marks(min(xs) - 0.175, max(xs) + 0.175, 0.0, RCM_UNIT)
    res.stub("below", end, xs[0], all_heads[0][0])
    res.stub("below", "cms", xs[-1], all_heads[-1][0])
    for i in range(5):
        level = 1 if i % 2 == 0 else 0
        y = all_heads[i][level]
        box("m1", xs[i], y - 1.0, xs[i + 1], y + 1.0)

# Stack the CM sense bypass under the integrator capacitor, bottom plate tab on
# the inner side. The bypass reaches the lower tracks and the integrator the upper.
CAP_Y = 1.0
CAP_INNER = 27.0
caps = []
for side in (-1, 1):
    small = (CAP_Y, 10.0, "vop" if side < 0 else "von", "cms", "below")
    large = (CAP_Y + 15.5, 16.8 if side < 0 else 18.5, "cmx", "avdd" if side < 0 else "avss", "above")
    for y0, size, top_net, bottom_net, tracks in (small, large):
        x0 = CAP_INNER if side > 0 else -CAP_INNER - size
        plate = mim(x0, y0, size, size)
        caps.append((plate, tracks))
        bottom_x = x0 + 1.5 if side > 0 else x0 + size - 1.5
        top_x = x0 + size - 1.5 if side > 0 else x0 + 1.5
        if tracks == "below":
            res.stub(tracks, bottom_net, bottom_x, plate[1], layer="m3")
            res.stub(tracks, top_net, top_x, y0 + 0.5, layer="m4")
        else:
            res.stub(tracks, bottom_net, bottom_x, plate[3] - 0.3, layer="m3")
            res.stub(tracks, top_net, top_x, y0 + size - 0.5, layer="m4")

# Keep the upper tracks' vias 1.34 um from the capacitor plates (capm.11)
res.body_top = max(res.body_top, max(plate[3] for plate, _ in caps) + 0.86)

# Rin, Rin2 and Rf in a row of their own, every resistor made of 3.75 kOhm
# units of three strips. Each side reads Rf Rin Rin2 Rf Rf Rin2 Rin Rf from the
# axis outward, so Rin and Rin with Rin2 both have Rf's centroid, and the
# halves meet at the axis with one dummy at each outer end.
feedback = Row("feedback", "avss", below_gap=1.2, tap_side="above", order={"below": ["avss"]})
R_STRIP = 47.8
R_PITCH = 1.89
R_UNITS = (("von", "rfp1"), ("rip", "ripm"), ("rip2", "rip2m"), ("rfp2", "rfp1"),
           ("rfp2", "rfp3"), ("vip", "rip2m"), ("vip", "ripm"), ("rfp", "rfp3"))
R_TWIN = {"von": "vop", "vip": "vin"}


def right_net(net):
    """Twin on the right half of a left-half resistor net."""
    return R_TWIN.get(net) or net.replace("rip", "rin").replace("rfp", "rfn")


strip_count = 3 * len(R_UNITS)
for side in (-1, 1):
    for u, (bottom, top_net) in enumerate(R_UNITS):
        if side > 0:
            bottom, top_net = right_net(bottom), right_net(top_net)
        xs = [side * (R_PITCH / 2 + R_PITCH * (3 * u + k)) for k in range(3)]
        for x in xs:
            heads = resistor(feedback, x, 0.0, 1.41, R_STRIP, None, None, stub=False)

        # Join the three strips at both heads, one stub each from the middle strip
        for y in heads:
            box("m1", min(xs) - 0.655, y - 1.0, max(xs) + 0.655, y + 1.0)
        feedback.stub("below", bottom, xs[1], heads[0])
        feedback.stub("above", top_net, xs[1], heads[1])

    # Short the dummy to avss along its outer side
    x = side * (R_PITCH / 2 + R_PITCH * strip_count)
    heads = resistor(feedback, x, 0.0, 1.41, R_STRIP, None, None, stub=False)
    edge = x + side * 0.655
    box("m1", edge, heads[0] - 1.0, edge + side * 0.6, heads[1] + 1.0)
    feedback.stub("below", "avss", edge + side * 0.3, heads[0] - 1.0)
R_EDGE = R_PITCH / 2 + R_PITCH * strip_count + 0.705
resistor_marks(-R_EDGE, R_EDGE, 0.0, R_STRIP)

# Fast CMFB pair as A B B A on the axis, dummy poly at the ends
cm1 = Row("cm1", "avss", order={"above": ["cmi", "vcm"]})
centred(cm1, "nfet_lvt", 5.0, 0.5, alternate("cmd", "ctb", 2), ["vcm"] * 2)
edge = mirrored(cm1, 0.935 + 0.6, "nfet_lvt", 5.0, 0.5, (["cmc", "cta"], ["cmi"]), (["cmc", "cta"], ["cmi"]))
for side in (-1, 1):
    x = side * (edge + 0.29 + 0.25)
    box("poly", x - 0.25, -0.13, x + 0.25, 5.13)
box("nsdm", -edge - 0.125, -0.125, edge + 0.125, 5.125)
box("lvtn", -edge - 0.18, -0.18, edge + 0.18, 5.18)

# Integrating CMFB pair as A A B B, its tail M15, B B A A, so both halves of
# the pair share the axis as centroid. The pair stands outside the corridors,
# with dummy poly at both ends of each half.
cm2 = Row("cm2", "avss", order={"above": ["cmi", "vcm", "vbn"]})
centred(cm2, "nfet", 1.6, 4.0, ["qt", "avss"], ["vbn"])
CM2_INNER = 12.0
half = ["qt", "cmx", "qt", "qd", "qt"], ["cmi", "cmi", "vcm", "vcm"]
edge = mirrored(cm2, CM2_INNER, "nfet_lvt", 4.0, 2.0, half, half)
dummy_poly([(-edge, -CM2_INNER), (CM2_INNER, edge)], 4.0, 2.0, "nsdm")

# Input pair, first ABBA row
n1 = Row("n1", "avss", order={"above": ["gn", "tail", "gp"]})
pair_row(n1, "gp", "gn")

# Input pair, second row as BAAB, the integrating CMFB pair and its tail
n2 = Row("n2", "avss", order={"above": ["gp", "tail", "gn"], "below": ["avss", "fp", "fn"]})
pair_row(n2, "gn", "gp")

# Fast CMFB tails side by side on the axis between the halves of the tail, sinks
n3 = Row("n3", "avss")
edge = centred(n3, "nfet", 8.8, 4.0, ["cta", "avss", "ctb"], ["vbn"] * 2)
edge = mirrored(n3, edge + 1.2, "nfet", 8.0, 4.0, (["tail", "avss"] * 3, ["vbn"] * 5), (["tail", "avss"] * 3, ["vbn"] * 5))
mirrored(n3, edge + 1.5, "nfet", 8.0, 4.0,
         (alternate("avss", "ksp", 2), ["vbn"] * 2), (alternate("avss", "ksn", 2), ["vbn"] * 2))

# NMOS cascodes, second-stage drivers and Rz
n4 = Row("n4", "avss")
edge = mirrored(n4, 1.0, "nfet", 3.3, 0.5,
                (alternate("ksp", "s1p", 2), ["vbnc"] * 2), (alternate("ksn", "s1n", 2), ["vbnc"] * 2))
edge = mirrored(n4, edge + 1.5, "nfet", 5.0, 0.5,
                (alternate("vop", "avss", 4), ["s1p"] * 4), (alternate("von", "avss", 4), ["s1n"] * 4))
for side, bottom, top_net in ((-1, "vop", "zp"), (1, "von", "zn")):
    xc = side * (edge + 2.5)
    resistor(n4, xc, -0.3, 1.41, 2.0, bottom, top_net)
    resistor_marks(xc - 0.705, xc + 0.705, -0.3, 2.0)

# Low-threshold PMOS: CMFB diodes side by side on the axis with their cascodes
# either side, then the fold cascodes, CMFB fold shares and integrator shares
p1 = Row("p1", "avdd")
edge = centred(p1, "pfet_lvt", 5.0, 1.0, ["cpa", "avdd", "cpb"], ["cmc", "cmd"])
edge = mirrored(p1, edge + 0.6, "pfet_lvt", 3.6, 0.5, (["cmc", "cpa"], ["vbpc"]), (["cmd", "cpb"], ["vbpc"]))
box("psdm", -edge - 0.125, -0.125, edge + 0.125, 5.125)
box("lvtn", -edge - 0.18, -0.18, edge + 0.18, 5.18)
edge = mirrored(p1, edge + 1.2, "pfet_lvt", 3.3, 0.5,
                (alternate("fp", "s1p", 2), ["vbpc"] * 2), (alternate("fn", "s1n", 2), ["vbpc"] * 2))
edge = mirrored(p1, edge + 1.2, "pfet_lvt", 5.0, 1.0,
                (alternate("fp", "avdd", 5), ["cmc"] * 5), (alternate("fn", "avdd", 5), ["cmc"] * 5))
mirrored(p1, edge + 1.2, "pfet_lvt", 6.0, 2.0, (["fp", "avdd"], ["cmx"]), (["fn", "avdd"], ["cmx"]))

# Fixed fold sources and second-stage loads
p2 = Row("p2", "avdd")
edge = mirrored(p2, 1.2, "pfet", 4.5, 4.0,
                (alternate("avdd", "fp", 8), ["vbcm"] * 8), (alternate("avdd", "fn", 8), ["vbcm"] * 8))
mirrored(p2, edge + 1.2, "pfet", 4.0, 0.5,
         (alternate("vop", "avdd", 10), ["vbp2"] * 10), (alternate("von", "avdd", 10), ["vbp2"] * 10))

# Integrator mirror side by side on the axis as B B A A, dummy poly at the ends
p3 = Row("p3", "avdd")
edge = centred(p3, "pfet_lvt", 2.0, 8.0, ["avdd", "cmx", "avdd", "qd", "avdd"], ["qd"] * 4)
dummy_poly([(-edge, edge)], 2.0, 8.0, "psdm")
target[0] = top
rows = [cm1, cm2, n1, n2, res, feedback, n3, n4, p1, p2, p3]

# vop and von cross at the axis below the feedback units, each on a track of its own
SWAPPED = {(feedback, "below"): ("vop", "von")}


# Give each row its bands of tracks, one track a net, the tap net outermost. Twin
# nets that stay on their own sides of the axis share one track height.
TWINS = [("zp", "zn"), ("s1p", "s1n"), ("gp", "gn"), ("fp", "fn"), ("vop", "von"),
         ("cmi", "vcm"), ("ksp", "ksn"), ("cmc", "cmd"), ("cta", "ctb"), ("cpa", "cpb"),
         ("vip", "vin"), ("rip", "rin"), ("rip2", "rin2"), ("rfp", "rfn"), ("ripm", "rinm"),
         ("rip2m", "rin2m"), ("rfp1", "rfn1"), ("rfp2", "rfn2"), ("rfp3", "rfn3")]
BOTH_SIDES = ["cmx", "qd"]
twin_of = {}
for a, b in TWINS:
    twin_of[a], twin_of[b] = b, a


def sides(row, side, net):
    return {x > 0 for n, x, _, _ in row.stubs[side] if n == net}


for row in rows:
    for side in ("below", "above"):
        present = {stub[0] for stub in row.stubs[side]} | set(row.guard.get(side, []))
        fixed = [net for net in row.order.get(side, []) if net in present]
        nets = fixed + sorted(present - set(fixed))
        if side == row.tap_side:
            nets = [net for net in nets if net != row.tap_net]
            nets = [row.tap_net] + nets if side == "below" else nets + [row.tap_net]
        row.tracks[side] = nets
    target[0] = row.cell
    row.track_y = {}
    for side in ("below", "above"):
        level = {}
        for net in row.tracks[side]:
            twin = twin_of.get(net)
            crossing = net in SWAPPED.get((row, side), ())
            if twin in level and not crossing and len(sides(row, side, net) | sides(row, side, twin)) == 2 \
                    and len(sides(row, side, net)) == 1 == len(sides(row, side, twin)):
                level[net] = level[twin]
            else:
                level[net] = len(set(level.values()))
        count = len(set(level.values()))
        for net, k in level.items():
            if side == "below":
                row.track_y[(side, net)] = -row.below_gap - TRACK_PITCH * (count - 1 - k)
            else:
                row.track_y[(side, net)] = row.body_top + 0.7 + TRACK_PITCH * k
    tap_y = row.track_y[(row.tap_side, row.tap_net)]
    gaps = []
    if row in (cm1, cm2, n1, n2):
        for x in sorted(CORRIDORS.values()):
            a, b = corridor_span(x)
            if gaps and gaps[-1][1] > a - 0.35:
                gaps[-1] = (gaps[-1][0], b + 0.35)
            else:
                gaps.append((a - 0.35, b + 0.35))
    tap_strip(row, -49.5, 49.5, tap_y, "n" if row.tap_net == "avdd" else "p", gaps)
    below = [row.track_y[("below", net)] for net in row.tracks["below"]]
    above = [row.track_y[("above", net)] for net in row.tracks["above"]]
    row.bottom = min(below) - 0.6
    row.top = max(above + [row.body_top]) + (0.6 if row.tap_side == "above" else 0.4)
target[0] = top

# Stack the rows over the port channel
CHANNEL_LEVELS = 2
channel_bottom = 0.0
channel_top = channel_bottom + 1.0 + 0.8 * CHANNEL_LEVELS
ROW_GAP = 0.4
y = channel_top + 0.6
for row in rows:
    row.y = y - row.bottom
    y = row.y + row.top + ROW_GAP
    top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(0, um(row.y))))
cap_bottom = y + 1.6

# Miller capacitors: the fixed part over the rows, the removable part above it
# on the inner side, its switch beside it on the outer side
CC_FIXED = 34.64
CC_REMOVABLE = 20.0
PLATE_X = (-6.5 - CC_FIXED, -6.5)
switch_band = {}
for k, net in enumerate(("gsel_b", "gsel", "avss", "avdd", "z", "zr")):
    switch_band[net] = cap_bottom + CC_FIXED + 0.8 + 0.6 * k
removable_bottom = switch_band["zr"] + 1.0
cell_top = removable_bottom + CC_REMOVABLE + 0.5


class Switch:
    """Stubs of the switch of one side."""

    def __init__(self):
        self.stubs = {"below": [], "above": []}
        self.body_top = 0.0

    def stub(self, side, net, x, y, layer="m1"):
        self.stubs[side].append((net, x, y, layer))


def tap_piece(x1, x2, y, well, pads):
    box("tap", x1, y - 0.205, x2, y + 0.205)
    box("psdm" if well == "p" else "nsdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    cuts = array(x1 + 0.12, x2 - 0.12, 0.17, 0.34)
    for xc in cuts:
        square("licon", xc, y, 0.17)
    box("li", cuts[0] - 0.165, y - 0.085, cuts[-1] + 0.165, y + 0.085)
    for xc in pads:
        square("mcon", xc, y, 0.17)
        via1(xc, y)


# Draw the transmission gate of each side, NMOS outer, PMOS in its own n-well
SWITCH_Y = switch_band["zr"] + 0.7
N_SWITCH = (6.0, 0.15, 6)
P_SWITCH = (9.0, 0.35, 8)
switch_tracks = {}
switch_tabs = {}
for side, z, zr in ((-1, "zp", "zrp"), (1, "zn", "zrn")):
    switch = Switch()
    target[0] = top
    for kind, (w, l, nf), inner, gate in (("nfet_lvt", N_SWITCH, 37.4, "gsel_b"), ("pfet_lvt", P_SWITCH, 29.8, "gsel")):
        width = nf * l + (nf + 1) * SD
        x0 = -inner - width if side < 0 else inner
        nets = alternate(z, zr, nf)
        mos(switch, x0, SWITCH_Y, kind, w, l, nets, [gate] * nf, bar=True)
        head = SWITCH_Y + w + 0.275 + (0.045 if kind.startswith("p") else 0.0)

        # Run the gate bar out to a strip on the far side from the other device
        outward = (kind == "nfet_lvt") == (side < 0)
        strip = x0 - 0.6 if outward else x0 + width + 0.6
        box("m1", min(strip, x0 + SD) - 0.13, head - 0.115, max(strip, x0 + width - SD) + 0.13, head + 0.115)
        box("m1", strip - 0.13, switch_band[gate], strip + 0.13, head)
        via1(strip, switch_band[gate])
        switch_tracks.setdefault(gate, []).append(strip)

        # Tap the body under the device on the supply track
        well = "n" if kind.startswith("p") else "p"
        supply = "avdd" if well == "n" else "avss"
        pads = array(x0 + 0.4, x0 + width - 0.4, 0.32, 1.2)
        tap_piece(x0 + 0.1, x0 + width - 0.1, switch_band[supply], well, pads)
        switch_tracks.setdefault((side, supply), []).extend(pads)
        if well == "n":
            box("nwell", x0 - 0.4, switch_band["avdd"] - 0.6, x0 + width + 0.4, SWITCH_Y + w + 0.4)

    # Land the diffusion stubs on the z and zr tracks
    for net, x, y, layer in switch.stubs["below"]:
        track = switch_band["z" if net == z else "zr"]
        box("m1", x - 0.13, track, x + 0.13, y)
        via1(x, track)
        switch_tracks.setdefault(net, []).append(x)
    switch_tabs[z] = side * 36.3
    switch_tabs[zr] = side * 25.5
    switch_tracks[z].append(switch_tabs[z])
    switch_tracks[zr].append(switch_tabs[zr])

# Draw one n-well over the PMOS rows
box("nwell", -49.9, p1.y + p1.track_y[("below", "avdd")] - 0.4, 49.9, p3.y + p3.body_top + 0.2)

# vop and von change tracks at the axis in a crossover of their own
CROSS_HALF = 0.75
CROSS_M1 = 0.55


def track_level(row, side, net, x):
    """Track height of a net at x; the left-hand net of a crossed pair is low left of the axis."""
    pair = SWAPPED.get((row, side), ())
    if net not in pair:
        return row.y + row.track_y[(side, net)]
    levels = sorted(row.track_y[(side, other)] for other in pair)
    lower = (net == pair[0]) == (x < 0)
    return row.y + (levels[0] if lower else levels[1])


def crossover(row, side):
    """Left net rises from the low track to the high one, the right net falls, both through met1 and met3."""
    left, right = SWAPPED[(row, side)]
    low, high = sorted(row.y + row.track_y[(side, net)] for net in (left, right))
    d1, d3 = CROSS_M1, CROSS_HALF
    rise, fall = high + 0.08, low - 0.08
    # left net: met1 up to the rise height, met3 over to the high track
    via1(-d1, low)
    box("m1", -d1 - 0.13, low, -d1 + 0.13, rise + 0.13)
    box("m1", -d1 - 0.13, rise - 0.13, 0.0, rise + 0.13)
    via1(0.0, rise)
    via2(0.0, rise)
    box("m3", 0.0, rise - 0.2, d3 + 0.2, rise + 0.2)
    box("m3", d3 - 0.2, high - 0.2, d3 + 0.2, rise + 0.2)
    via2(d3, high)
    # right net: met3 down to the fall height, met1 over to the low track
    via2(-d3, high)
    box("m3", -d3 - 0.2, fall - 0.2, -d3 + 0.2, high + 0.2)
    box("m3", -d3 - 0.2, fall - 0.2, 0.0, fall + 0.2)
    via2(0.0, fall)
    via1(0.0, fall)
    box("m1", 0.0, fall - 0.13, d1 + 0.13, fall + 0.13)
    box("m1", d1 - 0.13, fall - 0.13, d1 + 0.13, low)
    via1(d1, low)


# Join the tracks of a net in every row with one vertical met3 spine
slots = {}
preferred = {}
for row in rows:
    for side in ("below", "above"):
        for net in row.tracks[side]:
            home = -1.0 if net == SWAPPED.get((row, side), ("",))[0] else 1.0
            slots.setdefault(net, []).append(track_level(row, side, net, home))
        for net, x, _, _ in row.stubs[side]:
            preferred.setdefault(net, []).append(x)

CHANNEL_NETS = ["gp", "gn", "cmi", "vcm"]

# Join every supply track at both cell edges, so that the two halves see the
# same supply wiring and no avss spine crosses the gate tracks of the pair rows
EDGES = {"avss": HALF_WIDTH - 1.0, "avdd": HALF_WIDTH - 1.8}
edge_slots = {net: slots.pop(net) + [switch_band[net]] for net in EDGES}

extent = {}
for net, ys in slots.items():
    low, high = min(ys), max(ys)
    if net in CHANNEL_NETS:
        low = channel_bottom
    if net in ("zp", "zn"):
        high = cap_bottom + 0.5
    if net in ("s1p", "s1n"):
        high = cap_bottom - 1.6
    if len(ys) > 1 or low < min(ys) or high > max(ys):
        extent[net] = (low, high)

# Run both spines of a corridor pair to the same height, so they see the same shield
for left, right in (("gp", "gn"), ("cmi", "vcm")):
    high = max(extent[left][1], extent[right][1])
    extent[left] = (extent[left][0], high)
    extent[right] = (extent[right][0], high)

blocked = []
for (x1, y1, x2, y2), _ in caps:
    blocked.append((x1 - 1.5, res.y + res.bottom, x2 + 1.5, res.y + res.top))

# Keep other spines out of the crossovers and the corridors. The tail spine
# stays on the axis, where it crosses both pair rows' gate tracks alike, and
# hops over the crossover on met4.
spines = {"tail": (0.0, extent["tail"])}
extra_spines = []
hops = []
for row, side in SWAPPED:
    ys = [row.y + row.track_y[(side, net)] for net in SWAPPED[(row, side)]]
    blocked.append((-CROSS_HALF - 0.8, min(ys) - 1.0, CROSS_HALF + 0.8, max(ys) + 1.0))
    hops.append((min(ys) - 0.9, max(ys) + 0.9))
corridor_top = {}
for net, x in CORRIDORS.items():
    spines[net] = (x, extent[net])
    corridor_top[net] = extent[net][1]
    a, b = corridor_span(x)
    blocked.append((a - 0.6, channel_bottom, b + 0.6, extent[net][1] + 0.6))

def free(net, x):
    low, high = extent[net]
    if abs(x) > min(EDGES.values()) - 0.8:
        return False
    others = list(spines.items()) + [(other, (ox, extent[other])) for other, ox in extra_spines]
    for other, (ox, (olow, ohigh)) in others:
        if abs(ox - x) < SPINE_PITCH and low < ohigh + 0.6 and high > olow - 0.6:
            return False
    for x1, y1, x2, y2 in blocked:
        if x1 - 0.2 < x < x2 + 0.2 and low < y2 and high > y1:
            return False
    if net in ("vop", "von") and not RCM_SPAN[0] < abs(x) < RCM_SPAN[1]:
        return False
    if net in ("zp", "s1p") and not PLATE_X[0] + 1.0 < x < PLATE_X[1] - 1.0:
        return False
    if net in ("zn", "s1n") and not -PLATE_X[1] + 1.0 < x < -PLATE_X[0] - 1.0:
        return False
    return True


def place(nets):
    """Nearest free x to the first net's terminals, mirrored for its twin."""
    xs = preferred[nets[0]]
    want = sum(xs) / len(xs)
    candidates = sorted((i * 0.4 for i in range(-124, 125)), key=lambda x: abs(x - want))
    for x in candidates:
        positions = [x, -x][:len(nets)]
        if len(nets) == 2 and abs(x) < SPINE_PITCH:
            continue
        if all(free(net, pos) for net, pos in zip(nets, positions)):
            for net, pos in zip(nets, positions):
                spines[net] = (pos, extent[net])
            return
    sys.exit(f"no room for the spine of {nets}")


def place_both(net, start):
    """A spine at x and its copy at -x, searched from start outward."""
    for x in sorted(i * 0.4 for i in range(int(start / 0.4), 124)):
        if free(net, x) and free(net, -x):
            spines[net] = (-x, extent[net])
            extra_spines.append((net, x))
            return
    sys.exit(f"no room for the spines of {net}")


# vbn rises outside the corridors on both sides, so it crosses gp and gn alike
place_both("vbn", 10.0)


order = [net for pair in TWINS for net in pair] + sorted(extent, key=lambda n: -(extent[n][1] - extent[n][0]))
for net in order:
    if net not in extent or net in spines or net in BOTH_SIDES:
        continue
    twin = twin_of.get(net)
    if twin in extent and twin not in spines:
        place([net, twin])
    else:
        place([net])

# The CMFB integrator's nets reach both halves through a spine on each side
for net in BOTH_SIDES:
    place_both(net, 1.0)


# Twins on one track height must rise on their own sides
for row in rows:
    for side in ("below", "above"):
        for net in row.tracks[side]:
            twin = twin_of.get(net)
            shared = twin in row.tracks[side] and row.track_y[(side, net)] == row.track_y[(side, twin)]
            if shared and net in spines and {spines[net][0] > 0} != sides(row, side, net):
                sys.exit(f"the spine of {net} crosses to its twin's side in row {row.name}")

# Run the channel nets to the cell edges, outer spines on the higher levels
lefts = sorted((spines[n][0], n) for n in CHANNEL_NETS if spines[n][0] < 0)
rights = sorted(((spines[n][0], n) for n in CHANNEL_NETS if spines[n][0] >= 0), reverse=True)
channel_labels = {}
for group, edge in ((lefts, -HALF_WIDTH), (rights, HALF_WIDTH)):
    for k, (x, net) in enumerate(group):
        level = channel_top - 0.6 - 0.8 * k
        box("m3", min(x, edge), level - 0.2, max(x, edge), level + 0.2)
        spines[net] = (x, (level, spines[net][1][1]))
        channel_labels[net] = ("m3label", edge - 0.3 if edge > 0 else edge + 0.3, level)
for net, (x, (low, high)) in spines.items():
    pieces = [(low - 0.2, high + 0.2)]
    if net == "tail":
        for hop_low, hop_high in hops:
            pieces = [(pieces[0][0], hop_low + 0.2), (hop_high - 0.2, pieces[0][1])]
            via3(x, hop_low)
            via3(x, hop_high)
            box("m4", x - 0.2, hop_low - 0.2, x + 0.2, hop_high + 0.2)
    for bottom, top_y in pieces:
        box("m3", x - 0.2, bottom, x + 0.2, top_y)
    for y in slots[net]:
        via2(x, y)
for net, x in extra_spines:
    low, high = spines[net][1]
    box("m3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
    for y in slots[net]:
        via2(x, y)

for net, edge in EDGES.items():
    for x in (-edge, edge):
        box("m3", x - 0.2, min(edge_slots[net]) - 0.2, x + 0.2, max(edge_slots[net]) + 0.2)
        for y in edge_slots[net]:
            via2(x, y)

# Draw the tracks and the stubs that land on them
for (row, side), (left, right) in SWAPPED.items():
    if not spines[left][0] < 0 < spines[right][0]:
        sys.exit(f"the spines of {left} and {right} must lie on their own sides")
    crossover(row, side)
for row in rows:
    for side in ("below", "above"):
        for net in row.tracks[side]:
            xs = [x for n, x, _, _ in row.stubs[side] if n == net]
            if net in spines:
                xs.append(spines[net][0])
            xs += [x for other, x in extra_spines if other == net]
            if net == row.tap_net and side == row.tap_side:
                xs += [-49.5, 49.5]
            if net in EDGES:
                xs += [-EDGES[net], EDGES[net]]
            if net in SWAPPED.get((row, side), ()):
                for half in (-1, 1):
                    ty = track_level(row, side, net, half)
                    low = ty == min(track_level(row, side, other, half) for other in SWAPPED[(row, side)])
                    ends = [x for x in xs if x * half > 0] + [half * (CROSS_M1 if low else CROSS_HALF)]
                    box("m2", min(ends) - 0.185, ty - 0.185, max(ends) + 0.185, ty + 0.185)
                continue
            ty = row.y + row.track_y[(side, net)]
            box("m2", min(xs) - 0.185, ty - 0.185, max(xs) + 0.185, ty + 0.185)
        for net, x, y, layer in row.stubs[side]:
            ty = track_level(row, side, net, x)
            sy = row.y + y
            if layer == "m1":
                box("m1", x - 0.13, min(ty, sy), x + 0.13, max(ty, sy))
                pad = min(row.pads, key=lambda p: abs(p - x))
                if side == row.tap_side and net == row.tap_net and abs(pad - x) < 0.7:
                    # land on the tap's own via, two vias this close would merge
                    box("m1", min(x, pad) - 0.13, ty - 0.16, max(x, pad) + 0.13, ty + 0.16)
                else:
                    via1(x, ty)
            elif layer == "m3":
                box("m3", x - 0.3, ty, x + 0.3, sy + 0.1)
                via2(x, ty)
            elif layer == "m4":
                box("m4", x - 0.3, ty, x + 0.3, sy)
                via3(x, ty)
                via2(x, ty)
                square("m3", x, ty, 0.5)

# Draw the mirrored Miller capacitors on their spines
for side, top_net, bottom_net in ((-1, "s1p", "zp"), (1, "s1n", "zn")):
    x0 = PLATE_X[0] if side < 0 else -PLATE_X[1]
    mim(x0, cap_bottom, CC_FIXED, CC_FIXED)
    x = spines[top_net][0]
    high = spines[top_net][1][1]
    via3(x, high)
    box("m4", x - 0.3, high - 0.2, x + 0.3, cap_bottom + 0.5)

    # Removable part on the inner side, its top plate strapped to the fixed one
    inner = 6.5 if side > 0 else -6.5 - CC_REMOVABLE
    mim(inner, removable_bottom, CC_REMOVABLE, CC_REMOVABLE)
    strap = side * 16.5
    box("m4", strap - 1.0, cap_bottom + CC_FIXED - 1.0, strap + 1.0, removable_bottom + 1.0)

# Drop the switch's plate tabs on met3 to their tracks
for net, x in switch_tabs.items():
    track = switch_band["zr" if net.startswith("zr") else "z"]
    plate_edge = removable_bottom - 0.1 if net.startswith("zr") else cap_bottom + CC_FIXED + 0.1
    box("m3", x - 0.2, min(track, plate_edge), x + 0.2, max(track, plate_edge))
    via2(x, track)

# Draw the switch band's tracks, the gates across the axis and the supplies out to the edges
for key, xs in switch_tracks.items():
    if isinstance(key, tuple):
        side, net = key
        xs = xs + [side * EDGES[net]]
    else:
        net = key
    track = switch_band[net if net in switch_band else ("zr" if net.startswith("zr") else "z")]
    box("m2", min(xs) - 0.185, track - 0.185, max(xs) + 0.185, track + 0.185)

# Patterned ground shield on li1 under the channel, the corridors and the gate
# bands of gp, gn, cmi and vcm. Strips run across the route above them and hang
# from one joining line each, so the shield is one tree, tied to avss only where
# the axis strip meets the substrate tap of the lowest row.
STRIP = 0.4
STRIP_PITCH = 0.8
shield = []


def strip_row(k):
    return channel_bottom + 0.1 + k * STRIP_PITCH


def joining_line(x):
    a, b = corridor_span(x)
    return (a, a + 0.3) if x < 0 else (b - 0.3, b)


def vertical_strips(y1, y2, keep_out, keep_to=None, offset=0.0):
    """Strips across horizontal routes from y1 to y2, each side of the axis; keep_out
    holds x ranges with the highest top there (-1 to leave the range free) or, as a
    fourth item, the lowest bottom. A strip beside a free range is narrowed to fit."""
    for j in range(-63, 63):
        x = (j + offset) * STRIP_PITCH
        if abs(x) > HALF_WIDTH - 0.4 or (j == 0 and offset == 0.0 and keep_to is None):
            continue
        left, right = x - STRIP / 2, x + STRIP / 2
        bottom_y, top_y = y1, y2
        for x1, x2, limit, *start in keep_out:
            if left < x2 + 0.2 and right > x1 - 0.2:
                if start:
                    bottom_y = max(bottom_y, start[0])
                elif limit >= 0:
                    top_y = min(top_y, limit)
                elif x < (x1 + x2) / 2:
                    right = min(right, x1 - 0.2)
                else:
                    left = max(left, x2 + 0.2)
        if j == 0 and offset == 0.0:
            top_y = keep_to
        if top_y - bottom_y >= 0.4 and right - left >= 0.2:
            shield.append((left, bottom_y, right, top_y))


first_tap = cm1.y + cm1.track_y[("below", "avss")]
region_top = res.y
region_backbone = int((region_top - STRIP - channel_bottom - 0.1) // STRIP_PITCH)

# Corridors: strips across each spine, joined along the outer side
columns = {}
for net, x in CORRIDORS.items():
    level = spines[net][1][0]
    first = int(math.ceil((level - 0.4 - channel_bottom - 0.1) / STRIP_PITCH))
    last = int((corridor_top[net] + 0.3 - channel_bottom - 0.1) // STRIP_PITCH)
    a, b = corridor_span(x)
    for k in range(first, last + 1):
        shield.append((a, strip_row(k), b, strip_row(k) + STRIP))
    line = joining_line(x)
    # the summing-node corridors also carry the gate band shields above them
    high = strip_row(region_backbone) if net in ("gp", "gn") else strip_row(last) + STRIP
    shield.append((line[0], strip_row(0), line[1], high))
    columns[net] = (a, b, strip_row(first), strip_row(last) + STRIP)

# Channel: strips across the port routes, the axis strip runs on to the tap
keep_out = []
for net, (a, b, low, high) in columns.items():
    line = joining_line(CORRIDORS[net])
    keep_out.append((line[0], line[1], -1.0))
    keep_out.append((a, b, low - 0.2))
shield.append((-HALF_WIDTH + 0.3, strip_row(0), HALF_WIDTH - 0.3, strip_row(0) + STRIP))
vertical_strips(strip_row(0) + STRIP, first_tap - 0.3, keep_out, keep_to=first_tap)

# Gate bands of the CMFB rows and of the first pair row: strips hang from a
# joining line at the top of the band, each piece of which meets one corridor
def band(row, above_row, shielded):
    low = row.y + row.body_top + 0.12
    tap = above_row.y + above_row.track_y[("below", "avss")]
    k = int((tap - 0.3 - STRIP - channel_bottom - 0.1) // STRIP_PITCH)
    y = strip_row(k)
    reach = max(abs(x) for net, x, _, _ in row.stubs["above"] if net in shielded)
    reach = max([reach] + [abs(spines[net][0]) for net in shielded if net in spines])
    keep = []
    passing = []
    for net, (a, b, c_low, c_high) in columns.items():
        if c_low < y and c_high > y + STRIP:
            passing.append((min(abs(a), abs(b)), max(abs(a), abs(b))))
            keep.append((a, b, -1.0))
        elif low < c_high <= y:
            keep.append((a, b, None, c_high + 0.2))
    passing = sorted(set(passing))
    for side in (-1, 1):
        pieces = [(0.2, passing[0][0])]
        for (inner, outer), following in zip(passing, passing[1:] + [(reach + 0.6, None)]):
            end = following[0] - 0.25 if following[1] is not None else following[0]
            if end - outer >= STRIP:
                pieces.append((outer, end))
        for x1, x2 in pieces:
            shield.append((min(side * x1, side * x2), y, max(side * x1, side * x2), y + STRIP))
    limit = [(-HALF_WIDTH, -reach - 0.6, -1.0), (reach + 0.6, HALF_WIDTH, -1.0)]
    vertical_strips(low, y, keep + limit, offset=0.5)


for row, above_row, shielded in ((cm1, cm2, ("cmi", "vcm")), (cm2, n1, ("cmi", "vcm")),
                                 (n1, n2, ("gp", "gn"))):
    band(row, above_row, shielded)

# Gate band of the second pair row and the resistor row's lower tracks (cms)
for side in (-1, 1):
    y = strip_row(region_backbone)
    shield.append((min(side * 0.2, side * (HALF_WIDTH - 0.3)), y,
                   max(side * 0.2, side * (HALF_WIDTH - 0.3)), y + STRIP))
region_keep = []
for net, (a, b, low, high) in columns.items():
    line = joining_line(CORRIDORS[net])
    if net in ("gp", "gn"):
        region_keep.append((line[0], line[1], -1.0))
    region_keep.append((a, b, -1.0))
region_bottom = n2.y + n2.body_top + 0.12

# Under the drops from the Rcm ends and the sense capacitors to the cms track
# the strips turn across again, hung from the joining line at the top
cms_y = res.y + res.track_y[("below", "cms")]
first = int((cms_y - 0.3 - channel_bottom - 0.1) // STRIP_PITCH)
for _, x, _, _ in [stub for stub in res.stubs["below"] if stub[0] == "cms"]:
    # edges on the slots of the strips beside
    reach = abs(x)
    near = STRIP_PITCH * math.floor((reach - 0.75 - 1.0) / STRIP_PITCH) + 1.0
    far = STRIP_PITCH * math.ceil((reach + 0.75 + 0.2) / STRIP_PITCH) - 0.2
    a, b = (-far, -near) if x < 0 else (near, far)
    for k in range(first, region_backbone):
        shield.append((a, strip_row(k), b, strip_row(k) + STRIP))
    line = (a, a + 0.3) if x < 0 else (b - 0.3, b)
    shield.append((line[0], strip_row(first), line[1], strip_row(region_backbone)))
    region_keep.append((a, b, -1.0))
for net, (a, b, low, high) in columns.items():
    # above each corridor's end the strips hang on down to it
    span = [(x1, x2, lim) for x1, x2, lim in region_keep if (x1, x2) != (a, b)]
    shield_start = len(shield)
    vertical_strips(max(high + 0.2, region_bottom), strip_row(region_backbone), span, offset=0.5)
    shield[shield_start:] = [s for s in shield[shield_start:] if s[2] > a - 0.2 and s[0] < b + 0.2]
vertical_strips(region_bottom, strip_row(region_backbone), region_keep, offset=0.5)

# Check that the shield is one tree and draw it
shield_region = db.Region()
for x1, y1, x2, y2 in shield:
    shield_region.insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
shield_region.merge()
holes = sum(polygon.holes() for polygon in shield_region.each())
if shield_region.count() != 1 or holes:
    for polygon in shield_region.each():
        print("shield piece", polygon.bbox().to_dtype(layout.dbu), "with", polygon.holes(), "loops")
    sys.exit(f"shield is {shield_region.count()} pieces with {holes} loops")
top.shapes(index["li"]).insert(shield_region)

# Label the ports on metal in the top cell
PORTS = ("vip vin rip rin rip2 rin2 rfp rfn gp gn s1p s1n vop von cms cmi vcm fp fn "
         "vbn vbnc vbpc vbp2 vbcm gsel gsel_b avdd avss cmx").split()
for net in PORTS:
    if net in EDGES:
        layer, x, y = "m3label", -EDGES[net], (min(edge_slots[net]) + max(edge_slots[net])) / 2
    elif net in ("gsel", "gsel_b"):
        layer, x, y = "m2label", 0.0, switch_band[net]
    elif net in channel_labels:
        layer, x, y = channel_labels[net]
    elif net in spines:
        x, (low, high) = spines[net]
        layer, y = "m3label", (low + high) / 2
    else:
        row = next(r for r in rows if net in r.tracks["below"] + r.tracks["above"])
        side = "below" if net in row.tracks["below"] else "above"
        xs = [x for n, x, _, _ in row.stubs[side] if n == net]
        layer, x, y = "m2label", xs[0], row.y + row.track_y[(side, net)]
    label(layer, net, x, y)

# Label the Miller nodes, which the benches probe
for net, x in switch_tabs.items():
    label("m2label", net, x, switch_band["zr" if net.startswith("zr") else "z"])

# Label the resistor mid nodes on their tracks, so the extraction keeps their names
for net in ("ripm rinm rip2m rin2m rfp1 rfn1 rfp2 rfn2 rfp3 rfn3").split():
    side = "below" if net in feedback.tracks["below"] else "above"
    xs = [x for n, x, _, _ in feedback.stubs[side] if n == net]
    label("m2label", net, xs[0], feedback.y + feedback.track_y[(side, net)])

# Flatten, merge and write
top.flatten(True)
for name in ("nwell", "m1", "m2", "m3", "m4", "psdm", "nsdm", "lvtn", "npc", "rpm", "li"):
    region = db.Region(top.shapes(index[name]))
    top.shapes(index[name]).clear()
    top.shapes(index[name]).insert(region.merged())
bbox = top.dbbox()
output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ftr_amp.gds"
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
print(f"ftr_amp: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2, {output}")
