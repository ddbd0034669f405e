# Core layout

import os
import pya

# Set-point sizes
PAIR_UNIT_W = 1.0
PAIR_UNIT_L = 8.0
PAIR_TOP_UNITS = 4
PAIR_BOTTOM_UNITS = 24
DIODE_FINGER_W = 0.3
DIODE_FINGER_L = 16.0
DIODE_FINGERS = 480
SEGMENT_W = 1.0
SEGMENT_L = 250.0
UPPER_SEGMENTS = 5
LOWER_SEGMENTS = 6
XI_SEGMENTS = 3
CAP_SIDE = 18.0

# Set-point array
PAIR_ROWS = 4

# Routing grid
SEGMENT_PITCH = 2.1
TRACK = 0.3
PITCH = 0.6
STUB = 0.26
VIA = 0.19
PAD = 0.4
DEVICE_GAP = 1.0

OUTPUT = os.environ.get("CORE_GDS", "build/gds/core.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0),
}
LABELS = {"Metal2": (10, 25)}


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, left, bottom, right, top_edge):
    top.shapes(layer(name)).insert(pya.DBox(min(left, right), min(bottom, top_edge), max(left, right), max(bottom, top_edge)))


def square(name, x, y, side):
    box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(metal, text, x, y):
    top.shapes(layout.layer(*LABELS[metal])).insert(pya.DText(text, x, y))


def pcell(name, params, x, y, rotation=0):
    """Place one kit PCell and return its placed shapes by layer."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"error: no PCell {name} in SG13_dev (is KLAYOUT_PATH set?)")
    trans = pya.DCplxTrans(1, rotation, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def shapes(name):
        region = pya.Region(cell.begin_shapes_rec(layer(name))).transformed(trans.to_itrans(layout.dbu))
        return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each_merged()]

    return shapes


# Latch nodes that must see the same wiring, since 1 fF between outa and outx moves the trip by 3 mV
TWINS = {"outa": ["outx"], "outab": ["outxb"]}
TWINS.update({twin: [net] for net, twins in list(TWINS.items()) for twin in twins})


# Wires
class Channel:
    """Horizontal Metal2 tracks, one a net, stacked away from a row of devices."""

    def __init__(self, first_y, step, nets):
        self.y = {net: first_y + step * n for n, net in enumerate(nets)}
        self.span = {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def stub(self, net, x, y_from):
        """A Metal1 drop from a terminal at (x, y_from) to the net's track."""
        y = self.y[net]
        # Run a drop as far as its twin's track, so that both nets carry the same Metal1
        far = max([y] + [self.y[twin] for twin in TWINS.get(net, ()) if twin in self.y], key=lambda one: abs(one - y_from))
        end = far + (0.2 if y > y_from else -0.2)
        box("Metal1", x - STUB / 2, y_from, x + STUB / 2, end)
        square("Via1", x, y, VIA)
        self.reach(net, x)

    def match(self, *nets):
        """Give tracks that must load their nets alike the same span."""
        low = min(self.span[net][0] for net in nets)
        high = max(self.span[net][1] for net in nets)
        for net in nets:
            self.span[net] = (low, high)

    def draw(self):
        # Run shields (VSS:1, VSS:2 ...) the whole length of the channel
        low = min(span[0] for span in self.span.values())
        high = max(span[1] for span in self.span.values())
        for net in self.y:
            if ":" in net:
                self.span[net] = (min(low, self.span.get(net, (low, low))[0]), high)
        for net, (low, high) in self.span.items():
            if high - low < 0.6:
                middle = (low + high) / 2
                low, high = middle - 0.3, middle + 0.3
            y = self.y[net]
            box("Metal2", low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)


def spine(net, x, channels, extra=()):
    """A Metal3 riser joining a net's tracks in several channels."""
    ys = list(extra)
    for channel in channels:
        for key in channel.y:
            if key.split(":")[0] == net:
                channel.reach(key, x)
                ys.append(channel.y[key])
                square("Via2", x, channel.y[key], VIA)
        ys += [channel.y[twin] for twin in TWINS.get(net, ()) if twin in channel.y and net in channel.y]
    box("Metal3", x - TRACK / 2, min(ys) - 0.2, x + TRACK / 2, max(ys) + 0.2)


def stack(x, y, low, high):
    """Vias from metal low to metal high at one point, with pads between."""
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via1", "Via2", "Via3", "Via4"]
    for level in range(low, high):
        square(vias[level - 1], x, y, VIA)
        if level > low:
            square(names[level - 1], x, y, PAD)


# MOS rows
class Mos:
    def __init__(self, kind, w, l, ng, columns, gate, dummy=False):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.columns, self.gate, self.dummy = columns, gate, dummy


def place_row(devices, x0, y0, upper_nets, lower_nets, ptap=True):
    """Place a row of MOS devices, their gate bars and the drops to the tracks above and below."""
    upper = Channel(y0 + max(device.w / device.ng for device in devices) + 1.0, PITCH, upper_nets)
    lower = Channel(y0 - 1.3, -PITCH, lower_nets)
    tap_y = y0 - 1.3 - PITCH * len(lower_nets) - 0.3
    x = x0
    for device in devices:
        if device.kind == "gap":
            x += device.w
            continue
        # Stop on a finger width that the PCell would draw without contacts
        finger = device.w / device.ng
        if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise SystemExit(f"error: {device.kind} fingers of {finger:.4f} um are no multiple of 10 nm")
        shapes = pcell(device.kind, {"w": f"{device.w:.3f}u", "l": f"{device.l:.3f}u", "ng": device.ng}, x, y0)
        metal = sorted(shapes("Metal1"), key=lambda one: one.left)
        poly = shapes("GatPoly")
        columns = [(one.left + one.right) / 2 for one in metal]
        if len(columns) != device.ng + 1:
            raise SystemExit(f"error: {device.kind} w={device.w} ng={device.ng} has {len(columns)} contact columns")

        # Join the fingers under the active
        poly_bottom = min(one.bottom for one in poly)
        left, right = min(one.left for one in poly), max(one.right for one in poly)
        gate_x = (left + right) / 2
        box("GatPoly", min(left, gate_x - 0.15), y0 - 0.65, max(right, gate_x + 0.15), poly_bottom + 0.01)
        square("Cont", gate_x, y0 - 0.47, 0.16)
        box("Metal1", gate_x - 0.13, y0 - 0.60, gate_x + 0.13, y0 - 0.34)

        # Connect the terminals
        if device.dummy:
            for column in columns + [gate_x]:
                box("Metal1", column - STUB / 2, tap_y, column + STUB / 2, y0 + 0.1)
        else:
            lower.stub(device.gate, gate_x, y0 - 0.5)
            for column, net in zip(columns, device.columns):
                if net:
                    upper.stub(net, column, y0 + 0.1)
                else:
                    # Give floating contacts between series gates the minimum Metal1 area
                    box("Metal1", column - 0.13, y0, column + 0.13, y0 + 0.45)
        device.x, device.right = x, metal[-1].right + 0.07
        x = device.right + DEVICE_GAP
    right_end = x - DEVICE_GAP
    if ptap:
        pcell("ptap1", {"w": "0.6u", "l": f"{right_end - x0 + 1.0:.3f}u"}, right_end + 0.5, tap_y - 0.3, 90)
    return upper, lower, right_end, tap_y


def tie(x, tap_y, tap_left):
    """Carry a tap strip's Metal1 out to the ground spine at x."""
    box("Metal1", x - 0.2, tap_y - 0.2, tap_left + 1.0, tap_y + 0.2)
    square("Via1", x, tap_y, VIA)
    square("Metal2", x, tap_y, PAD)
    square("Via2", x, tap_y, VIA)
    return tap_y


def gap(width):
    return Mos("gap", width, 0, 1, [], None)


# Place the latch, its pMOS on the left
latch = [
    Mos("pmos", 0.5, 0.13, 1, ["VOUT", "ph2b"], "PH2"),
    Mos("pmos", 1.0, 0.13, 1, ["VOUT", "clk"], "ph2b"),
    Mos("pmos", 0.5, 1.0, 1, ["VOUT", "tail"], "clk"),
    Mos("pmos", 8.0, 1.0, 2, ["p", "tail", "p"], "ALPHA"),
    Mos("pmos", 8.0, 1.0, 2, ["q", "tail", "q"], "XI"),
    Mos("pmos", 8.0, 1.0, 2, ["q", "tail", "q"], "XI"),
    Mos("pmos", 8.0, 1.0, 2, ["p", "tail", "p"], "ALPHA"),
    Mos("pmos", 8.0, 0.5, 2, ["outa", "p", "outa"], "outx"),
    Mos("pmos", 8.0, 0.5, 2, ["outx", "q", "outx"], "outa"),
    Mos("pmos", 0.5, 0.13, 1, ["VOUT", "outab"], "outa"),
    Mos("pmos", 0.5, 0.13, 1, ["VOUT", "outxb"], "outx"),
    Mos("pmos", 1.0, 0.13, 1, ["VOUT", "ABOVE"], "outab"),
    Mos("pmos", 1.0, 0.13, 1, ["VOUT", "dum"], "outxb"),
    gap(3.0),
    Mos("nmos", 8.0, 2.0, 2, ["VSS", "outa", "VSS"], "outx"),
    Mos("nmos", 8.0, 2.0, 2, ["VSS", "outx", "VSS"], "outa"),
    Mos("nmos", 1.2, 0.52, 1, ["VSS", "p"], "clk"),
    Mos("nmos", 1.2, 0.52, 1, ["VSS", "q"], "clk"),
    Mos("nmos", 1.2, 0.52, 1, ["VSS", "outa"], "clk"),
    Mos("nmos", 1.2, 0.52, 1, ["VSS", "outx"], "clk"),
    Mos("nmos", 0.3, 0.13, 1, ["VSS", "ph2b"], "PH2"),
    Mos("nmos", 0.5, 0.13, 1, ["VSS", "clk"], "ph2b"),
    Mos("nmos", 0.3, 0.13, 1, ["VSS", "outab"], "outa"),
    Mos("nmos", 0.3, 0.13, 1, ["VSS", "outxb"], "outx"),
    Mos("nmos", 0.5, 0.13, 1, ["VSS", "ABOVE"], "outab"),
    Mos("nmos", 0.5, 0.13, 1, ["VSS", "dum"], "outxb"),
]
# Each differential pair of tracks lies between two grounded shields
latch_upper_nets = ["VSS", "p", "q", "VSS:1", "outa", "outx", "VSS:2", "outab", "outxb", "VSS:3",
                    "tail", "ph2b", "clk", "ABOVE", "dum", "VOUT"]
latch_lower_nets = ["VSS:0", "ALPHA", "XI", "VSS:1", "outa", "outx", "VSS:2", "outab", "outxb", "VSS:3",
                    "clk", "ph2b", "PH2"]
print("core: placing the latch")
latch_upper, latch_lower, latch_right, latch_tap = place_row(latch, 0.0, 0.0, latch_upper_nets, latch_lower_nets)
channels = [latch_upper, latch_lower]

# Tie the pMOS well to VOUT
pmos = [device for device in latch if device.kind == "pmos"]
well_left, well_right = pmos[0].x, pmos[-1].right
ntap_y = latch_upper.y["VOUT"] + 1.0
pcell("ntap1", {"w": "1u", "l": f"{well_right - well_left:.3f}u"}, well_right, ntap_y, 90)
box("NWell", well_left - 0.7, -0.8, well_right + 0.7, ntap_y + 1.5)
for x in range(int(well_left) + 2, int(well_right), 8):
    latch_upper.stub("VOUT", x + 0.5, ntap_y + 0.5)

# Split the pair and the diode over the rows
def spread(total, parts):
    return [total // parts + (1 if n < total % parts else 0) for n in range(parts)]


def balanced(counts):
    """Order strip lengths so that they mirror about the middle row."""
    counts = sorted(counts, reverse=True)
    return counts[0::2] + counts[1::2][::-1]


top_units = balanced(spread(PAIR_TOP_UNITS, PAIR_ROWS))
bottom_units = balanced(spread(PAIR_BOTTOM_UNITS, PAIR_ROWS))
diode_side = DIODE_FINGERS // (2 * PAIR_ROWS)
if diode_side * 2 * PAIR_ROWS != DIODE_FINGERS:
    raise SystemExit(f"error: {DIODE_FINGERS} diode fingers do not split over {2 * PAIR_ROWS} instances")


def strip(units, first, last):
    return Mos("nmos", PAIR_UNIT_W * units, PAIR_UNIT_L, units, [first] + [None] * (units - 1) + [last], "VOUT")


def diode():
    columns = ["TOP" if n % 2 else "VOUT" for n in range(diode_side + 1)]
    return Mos("nmos", DIODE_FINGER_W * diode_side, DIODE_FINGER_L, diode_side, columns, "VOUT")


def dummy():
    return Mos("nmos", PAIR_UNIT_W * 2, PAIR_UNIT_L, 2, [], "VSS", dummy=True)


# Place the pair strips in the middle of each row and the diode fingers on both sides
LANES = 4
lane_width = LANES * PITCH + 1.0
row_y = ntap_y + 5.0
rows = []
print(f"core: placing {PAIR_ROWS} pair rows, {diode_side} diode fingers a side")
for row in range(PAIR_ROWS):
    top_in = "VOUT" if row == 0 else f"top{row}"
    top_out = "mid" if row == PAIR_ROWS - 1 else f"top{row + 1}"
    bottom_in = "mid" if row == PAIR_ROWS - 1 else f"bottom{row + 1}"
    bottom_out = "VSS" if row == 0 else f"bottom{row}"
    # Even rows hold the bottom strip on the left, odd rows on the right
    if row % 2 == 0:
        pair = [strip(bottom_units[row], bottom_out, bottom_in), gap(DEVICE_GAP), strip(top_units[row], top_out, top_in)]
    else:
        pair = [strip(top_units[row], top_in, top_out), gap(DEVICE_GAP), strip(bottom_units[row], bottom_in, bottom_out)]
    devices = [dummy(), diode(), dummy(), gap(lane_width)] + pair + [dummy(), diode(), dummy()]
    nets = ["VOUT", "TOP"] + [net for net in dict.fromkeys([top_in, top_out, bottom_in, bottom_out]) if net not in ("VOUT",)]
    upper, lower, right, tap_y = place_row(devices, 0.0, row_y, nets, ["VOUT"])
    lanes_x = devices[2].right + 0.5 + PITCH * (0.5 + 0.5 * LANES)
    rows.append((upper, lower, right, tap_y, lanes_x))
    channels += [upper, lower]
    row_y = max(upper.y.values()) + 3.2

# Join the chains from row to row, in alternate lanes so that neighbouring risers never meet
for row in range(1, PAIR_ROWS):
    below, here = rows[row - 1], rows[row]
    lane_x = here[4]
    spine(f"top{row}", lane_x - PITCH * (row % 2), [below[0], here[0]])
    spine(f"bottom{row}", lane_x - PITCH * (2 + row % 2), [below[0], here[0]])
array_right = max(row[2] for row in rows)
array_top = row_y

# Interleave the divider and xi segments
chains = {
    "upper": (UPPER_SEGMENTS, "TOP", "ALPHA"),
    "lower": (LOWER_SEGMENTS, "ALPHA", "VSS"),
    "xi": (XI_SEGMENTS, "mid", "XI"),
}
slots = sorted((((n + 0.5) / count, name, n) for name, (count, _, _) in chains.items() for n in range(count)))
segments = [("dummy", 0)] + [(name, n) for _, name, n in slots] + [("dummy", 0)]


def segment_nets(name, n):
    """The nets at the bottom and top of one segment. Every chain meets ALPHA and XI at the bottom."""
    if name == "dummy":
        return "VSS", "VSS"
    count, first, last = chains[name]
    enters_below = name == "lower" or count % 2 == 0
    nodes = [first] + [f"{name}{k}" for k in range(1, count)] + [last]
    entry, leaving = nodes[n], nodes[n + 1]
    below = enters_below == (n % 2 == 0)
    return (entry, leaving) if below else (leaving, entry)


bottom_nets, top_nets = [], []
for name, n in segments:
    below, above = segment_nets(name, n)
    bottom_nets.append(below)
    top_nets.append(above)
order = ["VSS:1", "ALPHA", "XI", "VSS", "TOP", "mid"]
bottom_order = [net for net in order if net in bottom_nets or ":" in net] + sorted(set(bottom_nets) - set(order))
top_order = [net for net in order if net in top_nets] + sorted(set(top_nets) - set(order))
resistor_y = array_top + 1.2 + PITCH * len(bottom_order)
res_lower = Channel(resistor_y - 1.2, -PITCH, bottom_order)
res_upper = Channel(resistor_y + SEGMENT_L + 1.2, PITCH, top_order)
channels += [res_lower, res_upper]
print(f"core: placing {len(segments)} rhigh segments")
for k, (name, n) in enumerate(segments):
    x = k * SEGMENT_PITCH
    pcell("rhigh", {"w": f"{SEGMENT_W:.3f}u", "l": f"{SEGMENT_L:.3f}u", "b": 0}, x, resistor_y)
    middle = x + SEGMENT_W / 2
    res_lower.stub(bottom_nets[k], middle, resistor_y - 0.28)
    res_upper.stub(top_nets[k], middle, resistor_y + SEGMENT_L + 0.28)
for net in set(bottom_nets + top_nets):
    if net in res_lower.y and net in res_upper.y and net not in ("VSS", "TOP", "mid", "ALPHA", "XI"):
        raise SystemExit(f"error: {net} reaches both resistor channels")
resistor_right = len(segments) * SEGMENT_PITCH

# Place the filter capacitors side by side and feed them alike
cap_y = resistor_y + 4.0
for n, net in enumerate(["ALPHA", "XI"]):
    cap_x = resistor_right + 6.0 + n * (CAP_SIDE + 8.0)
    pcell("cmim", {"w": f"{CAP_SIDE:.3f}u", "l": f"{CAP_SIDE:.3f}u"}, cap_x, cap_y)
    feed_x, feed_y = cap_x + CAP_SIDE / 2, res_lower.y[net]
    res_lower.reach(net, feed_x)
    stack(feed_x, feed_y, 2, 5)
    square("Metal5", feed_x, feed_y, 1.0)
    square("TopVia1", feed_x, feed_y, 0.42)
    box("TopMetal1", feed_x - 1.0, feed_y - 1.0, feed_x + 1.0, cap_y + 2.0)
    ground_x, ground_y = cap_x + 1.0, res_lower.y["VSS"]
    res_lower.reach("VSS", ground_x)
    stack(ground_x, ground_y, 2, 5)
    box("Metal5", ground_x - 0.5, ground_y - 0.5, ground_x + 0.5, cap_y)
cap_right = resistor_right + 6.0 + 2 * CAP_SIDE + 8.0

# Join the blocks with risers on the left
print("core: routing")
left = -2.0
for net in ["VOUT", "VSS", "TOP", "mid"]:
    extra = []
    if net == "VSS":
        extra = [tie(left, latch_tap, -0.5)] + [tie(left, row[3], -0.5) for row in rows]
    spine(net, left, channels, extra)
    left -= PITCH

# Shield each pair of risers with grounded ones
for group in (["ALPHA", "XI"], ["outa", "outx"], ["outab", "outxb"], ["clk", "ph2b"]):
    spine("VSS", left, channels)
    left -= PITCH
    for net in group:
        spine(net, left, [latch_lower, res_lower] if net in ("ALPHA", "XI") else [latch_upper, latch_lower])
        left -= PITCH

# Balance the inputs and the latch's own pairs
res_lower.match("ALPHA", "XI")
latch_lower.match("ALPHA", "XI")
for channel in (latch_upper, latch_lower):
    channel.match("outa", "outx")
    channel.match("outab", "outxb")
latch_upper.match("p", "q")

for channel in channels:
    channel.draw()

# Label the ports
label("Metal2", "VOUT", latch_upper.span["VOUT"][0], latch_upper.y["VOUT"])
label("Metal2", "VSS", latch_upper.span["VSS"][0], latch_upper.y["VSS"])
label("Metal2", "PH2", latch_lower.span["PH2"][0], latch_lower.y["PH2"])
label("Metal2", "ABOVE", latch_upper.span["ABOVE"][0], latch_upper.y["ABOVE"])

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
size = top.dbbox()
print(f"core: wrote {OUTPUT}, {size.width():.1f} x {size.height():.1f} um")
