# ftr_amp resistor centroids
import sys

import klayout.db as db

LAYERS = {"li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
          "via2": (69, 44), "m3": (70, 20), "polyres": (66, 13)}
LABELS = {"m2": (69, 5), "m3": (70, 5)}

# Nets at the ends of each resistor's units, left half; the right half is its twin
RESISTORS = {
    "Rin": ({"vip", "ripm"}, {"ripm", "rip"}),
    "Rin2": ({"vip", "rip2m"}, {"rip2m", "rip2"}),
    "Rf": ({"von", "rfp1"}, {"rfp1", "rfp2"}, {"rfp2", "rfp3"}, {"rfp3", "rfp"}),
}
TWIN = {"vip": "vin", "von": "vop"}
TOLERANCE = 0.002


def right(net):
    return TWIN.get(net) or net.replace("rip", "rin").replace("rfp", "rfn")


path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ftr_amp.gds"
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
print(f"centroids: reading the resistor strips of {top.name} from {path}")

# Trace the head metal from li up to met3, with the labels as net names
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
regions = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items() if name != "polyres"}
texts = {name: l2n.make_text_layer(layout.layer(*pair), name + "_label") for name, pair in LABELS.items()}
stack = ["li", "mcon", "m1", "via1", "m2", "via2", "m3"]
for name in stack:
    l2n.connect(regions[name])
for lower, upper in zip(stack, stack[1:]):
    l2n.connect(regions[lower], regions[upper])
for name, text in texts.items():
    l2n.connect(regions[name], text)
l2n.extract_netlist()


def net_at(x, y):
    net = l2n.probe_net(regions["li"], db.DPoint(x, y))
    return net.expanded_name() if net is not None else None


# Name each strip by the nets of its two heads
strips = []
for shape in top.shapes(layout.layer(*LAYERS["polyres"])).each():
    box = shape.dbbox()
    xc = box.center().x
    ends = {net_at(xc, box.bottom - 1.0), net_at(xc, box.top + 1.0)}
    strips.append((box, ends))
print(f"centroids: {len(strips)} strips")


def centroid(boxes):
    area = sum(b.area() for b in boxes)
    return (sum(b.center().x * b.area() for b in boxes) / area,
            sum(b.center().y * b.area() for b in boxes) / area)


failed = False
for side, name_of in (("left", lambda net: net), ("right", right)):
    found = {}
    for resistor, units in RESISTORS.items():
        boxes = []
        for ends in units:
            unit = [box for box, nets in strips if nets == {name_of(net) for net in ends}]
            if len(unit) != 3:
                sys.exit(f"centroids: {resistor} unit {sorted(ends)} on the {side} has {len(unit)} strips, not 3")
            boxes += unit
        found[resistor] = boxes
    found["Rin+Rin2"] = found["Rin"] + found["Rin2"]
    reference = centroid(found["Rf"])
    for resistor, boxes in found.items():
        x, y = centroid(boxes)
        dx, dy = round(x - reference[0], 3) + 0.0, round(y - reference[1], 3) + 0.0
        print(f"centroids: {side} {resistor:8s} at x = {x:8.3f} um, y = {y:8.3f} um, "
              f"{dx:+.3f} / {dy:+.3f} um from Rf")
        failed = failed or abs(dx) > TOLERANCE or abs(dy) > TOLERANCE

if failed:
    sys.exit("centroids: a resistor is off Rf's centroid")
print("centroids: Rin and Rin with Rin2 on Rf's centroid on both sides")
