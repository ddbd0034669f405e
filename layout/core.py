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
PAIR_SIDE_UNITS = 3
DIODE_ROW_FINGERS = 5
DIODE_BLOCKS = 4
DIODE_PAIRS = 12
DIODE_PAIR_PITCH = 2.9
if PAIR_ROWS * 2 * PAIR_SIDE_UNITS != PAIR_BOTTOM_UNITS or PAIR_ROWS != PAIR_TOP_UNITS:
    raise SystemExit("error: the pair rows do not hold the pair's units")
if DIODE_BLOCKS * DIODE_PAIRS * 2 * DIODE_ROW_FINGERS != DIODE_FINGERS:
    raise SystemExit("error: the diode rows do not hold the diode's fingers")

# Routing grid
SEGMENT_PITCH = 2.1
TRACK = 0.3
PITCH = 0.6
STUB = 0.26
VIA = 0.19
PAD = 0.4
DEVICE_GAP = 1.0
LATCH_GAP = 1.5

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


# Latch outputs that must see the same wiring. The cross-coupled nodes balance without this, as each takes
# the near track in one channel and the far one in the other.
TWINS = {"outab": ["outxb"]}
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
        device.x, device.right, device.column_x = x, metal[-1].right + 0.07, columns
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


# Latch devices, pMOS on the left and the cross-coupled pairs in the middle
latch = [
    Mos("pmos", 0.5, 0.13, 1, ["VOUT", "ph2b"], "PH2"),
    Mos("pmos", 1.0, 0.13, 1, ["VOUT", "clk"], "ph2b"),
    Mos("pmos", 0.5, 1.0, 1, ["VOUT", "tail"], "clk"),
    Mos("pmos", 8.0, 1.0, 2, ["p", "tail", "p"], "ALPHA"),
    Mos("pmos", 8.0, 1.0, 2, ["q", "tail", "q"], "XI"),
    Mos("pmos", 8.0, 1.0, 2, ["q", "tail", "q"], "XI"),
    Mos("pmos", 8.0, 1.0, 2, ["p", "tail", "p"], "ALPHA"),
    Mos("pmos", 1.0, 0.13, 1, ["VOUT", "ABOVE"], "outab"),
    Mos("pmos", 1.0, 0.13, 1, ["VOUT", "dum"], "outxb"),
    Mos("pmos", 0.5, 0.13, 1, ["VOUT", "outab"], "outa"),
    Mos("pmos", 0.5, 0.13, 1, ["VOUT", "outxb"], "outx"),
    Mos("pmos", 8.0, 0.5, 2, ["outa", "p", "outa"], "outx"),
    Mos("pmos", 8.0, 0.5, 2, ["outx", "q", "outx"], "outa"),
    gap(LATCH_GAP),
    Mos("nmos", 8.0, 2.0, 2, ["VSS", "outa", "VSS"], "outx"),
    Mos("nmos", 8.0, 2.0, 2, ["VSS", "outx", "VSS"], "outa"),
    Mos("nmos", 0.3, 0.13, 1, ["VSS", "outab"], "outa"),
    Mos("nmos", 0.3, 0.13, 1, ["VSS", "outxb"], "outx"),
    Mos("nmos", 1.2, 0.52, 1, ["VSS", "outa"], "clk"),
    Mos("nmos", 1.2, 0.52, 1, ["VSS", "outx"], "clk"),
    Mos("nmos", 0.5, 0.13, 1, ["VSS", "ABOVE"], "outab"),
    Mos("nmos", 0.5, 0.13, 1, ["VSS", "dum"], "outxb"),
    Mos("nmos", 1.2, 0.52, 1, ["VSS", "p"], "clk"),
    Mos("nmos", 1.2, 0.52, 1, ["VSS", "q"], "clk"),
    Mos("nmos", 0.3, 0.13, 1, ["VSS", "ph2b"], "PH2"),
    Mos("nmos", 0.5, 0.13, 1, ["VSS", "clk"], "ph2b"),
]
# Keep outa and outx short and apart, because each femtofarad on them raises the extracted trip by up to a
# millivolt at the slow corner. They take the tracks nearest the devices, with empty tracks (-) between
# them and the first grounded shield.
latch_upper_nets = ["outa", "-1", "outx", "-2", "VSS:1", "p", "q", "VSS", "outab", "outxb", "VSS:3",
                    "tail", "ph2b", "clk", "ABOVE", "dum", "VOUT"]
latch_lower_nets = ["outx", "-1", "outa", "-2", "VSS:1", "ALPHA", "XI", "VSS:2", "outab", "outxb",
                    "VSS:3", "clk", "ph2b", "PH2"]


# Pair and diode builders
def strip(units, first, last):
    return Mos("nmos", PAIR_UNIT_W * units, PAIR_UNIT_L, units, [first] + [None] * (units - 1) + [last], "VOUT")


def dummy():
    return Mos("nmos", PAIR_UNIT_W, PAIR_UNIT_L, 1, [], "VSS", dummy=True)


def pair_row(chain):
    """One pair row: an M2 unit between two M1 strips, with a dummy at each end."""
    sizes = [PAIR_SIDE_UNITS, 1, PAIR_SIDE_UNITS]
    return [dummy()] + [strip(size, *nets) for size, nets in zip(sizes, chain)] + [dummy()]


def diode_block(x, y):
    """Diode rows in mirrored pairs that share their rails: TOP between pairs, VOUT in the middle of each."""
    ng = DIODE_ROW_FINGERS
    cell = layout.create_cell("nmos", "SG13_dev", {"w": f"{DIODE_FINGER_W * ng:.3f}u", "l": f"{DIODE_FINGER_L:.3f}u", "ng": ng})
    local = lambda name: [p.bbox().to_dtype(layout.dbu) for p in pya.Region(cell.begin_shapes_rec(layer(name))).each_merged()]
    columns = sorted(local("Metal1"), key=lambda one: one.left)
    gates = local("GatPoly")
    rails = []
    for pair in range(DIODE_PAIRS):
        base = y + pair * DIODE_PAIR_PITCH
        middle = base + DIODE_PAIR_PITCH / 2
        rails += [("TOP", base), ("VOUT", middle)]
        for mirrored in (False, True):
            active = base + 1.9 if mirrored else base + 0.7
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, mirrored, x, active + (0.3 if mirrored else 0))))
            source_rail = base + DIODE_PAIR_PITCH if mirrored else base
            # Drains go to the VOUT rail, sources to the TOP rail
            for n, column in enumerate(columns):
                end = middle if n % 2 == 0 else source_rail
                box("Metal1", x + column.left, active + 0.15, x + column.right, end)

        # Join each gate of both rows to the VOUT rail
        for gate in gates:
            box("GatPoly", x + gate.left, base + 1.0, x + gate.right, base + 1.9)
            square("Cont", x + gate.center().x, middle, 0.16)
    rails.append(("TOP", y + DIODE_PAIRS * DIODE_PAIR_PITCH))
    return rails, x + columns[-1].right


def draw_rails(rails, x_right, spines):
    for net, y in rails:
        width = 0.4 if net == "TOP" else 0.3
        box("Metal1", spines[net] - 0.2, y - width / 2, x_right, y + width / 2)
        stack(spines[net], y, 1, 3)


def tap_strip(left, right, y):
    pcell("ptap1", {"w": "0.6u", "l": f"{right - left:.3f}u"}, right, y - 0.3, 90)
    return y, left


def diode_stack(y):
    """Half of the diode's blocks, each on a tap strip so that every row lies within 20 um of one (LU.b)."""
    rails = []
    for block in range(DIODE_BLOCKS // 2):
        taps.append(tap_strip(device_x - 0.5, device_x + diode_width + 0.5, y))
        block_rails, right = diode_block(device_x, y + 1.2)
        draw_rails(block_rails, right + 0.2, spines)
        rails += block_rails
        y = block_rails[-1][1] + 1.2
    return rails, y


# Global spines between the divider and the devices
resistor_right = (UPPER_SEGMENTS + LOWER_SEGMENTS + XI_SEGMENTS + 2) * SEGMENT_PITCH
spine_nets = ["VSS", "ALPHA", "XI", "VSS", "VOUT", "TOP", "mid"]
spine_x = [resistor_right + 1.5 + PITCH * n for n, _ in enumerate(spine_nets)]
spines = {net: x for net, x in zip(spine_nets, spine_x) if net != "VSS"}
spines["VSS"] = spine_x[0]
device_x = spine_x[-1] + 4.0

# Place the pair rows between two halves of the diode
diode_width = DIODE_ROW_FINGERS * (DIODE_FINGER_L + 0.38)
pair_x = device_x + 0.5
taps = []
channels = []
print(f"core: placing {DIODE_BLOCKS * DIODE_PAIRS * 2} diode rows of {DIODE_ROW_FINGERS} fingers and {PAIR_ROWS} pair rows")
lower_rails, lower_end = diode_stack(0.0)

# Chain M2 up through the rows and M1 down through them
row_y = lower_end + 2.2
top_nodes = ["VOUT"] + [f"a{k}" for k in range(1, PAIR_ROWS)] + ["mid"]
bottom_nodes = ["mid"] + [f"m{k}" for k in range(1, 2 * PAIR_ROWS)] + ["VSS"]
pair_rows = []
for row in range(PAIR_ROWS):
    chain = [bottom_nodes[2 * row:2 * row + 2], top_nodes[row:row + 2], bottom_nodes[2 * row + 1:2 * row + 3]]
    nets = list(dict.fromkeys(net for pair in chain for net in pair))
    upper, lower, _, tap_y = place_row(pair_row(chain), pair_x, row_y, nets, ["VOUT"])
    pair_rows.append(upper)
    channels += [upper, lower]
    taps.append((tap_y, pair_x - 0.5))
    row_y = max(upper.y.values()) + 3.2

# Join neighbouring rows in alternate lanes, so that the risers of two junctions never meet
for row in range(PAIR_ROWS - 1):
    for n, net in enumerate([top_nodes[row + 1], bottom_nodes[2 * row + 2]]):
        spine(net, pair_x - 1.0 - PITCH * (2 * (row % 2) + n), pair_rows[row:row + 2])

upper_rails, column_top = diode_stack(max(pair_rows[-1].y.values()) + 1.4)
taps.append(tap_strip(device_x - 0.5, device_x + diode_width + 0.5, column_top))
diode_rails = lower_rails + upper_rails

# Interleave the divider and xi segments, their upper ends level with the top of the column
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
resistor_y = column_top + 1.0 - SEGMENT_L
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

# Place the latch under the divider's ALPHA and XI ends
finger = max(device.w / device.ng for device in latch if device.kind != "gap")
latch_height = finger + 1.0 + PITCH * (len(latch_upper_nets) - 1) + 3.0
latch_y = min(res_lower.y.values()) - 1.5 - latch_height
print("core: placing the latch")
latch_upper, latch_lower, latch_right, latch_tap = place_row(latch, device_x, latch_y, latch_upper_nets, latch_lower_nets)
channels += [latch_upper, latch_lower]
taps.append((latch_tap, device_x - 0.5))

# Tie the pMOS well to VOUT
pmos = [device for device in latch if device.kind == "pmos"]
well_left, well_right = pmos[0].x, pmos[-1].right
ntap_y = latch_upper.y["VOUT"] + 1.0
pcell("ntap1", {"w": "1u", "l": f"{well_right - well_left:.3f}u"}, well_right, ntap_y, 90)
box("NWell", well_left - 0.7, latch_y - 0.8, well_right + 0.7, ntap_y + 1.5)
vout_columns = [x for device in pmos for x, net in zip(device.column_x, device.columns) if net == "VOUT"]
for x in range(int(well_left) + 2, int(well_right), 8):
    # Step aside from the drops of VOUT sources, whose vias would overlap
    x = next(x + 0.5 * k for k in range(1, 16) if all(abs(x + 0.5 * k - column) > 0.8 for column in vout_columns))
    latch_upper.stub("VOUT", x, ntap_y + 0.5)

# Join each latch node's tracks over the cross-coupled pairs, outa and outx either side of the well edge
boundary = pmos[-1].right + (DEVICE_GAP + LATCH_GAP) / 2
for x, net in zip([-3.4, -2.2, -0.6, 0.6, 2.2, 3.4], ["clk", "outab", "outa", "outx", "outxb", "ph2b"]):
    spine(net, boundary + x, [latch_upper, latch_lower])

# Place the filter capacitors under the diode and feed them alike from the divider's lower ends
cap_y = resistor_y + 4.0
if cap_y + CAP_SIDE + 2.0 > 0:
    raise SystemExit("error: no room for the filter capacitors under the diode")
for n, net in enumerate(["ALPHA", "XI"]):
    cap_x = device_x + n * (CAP_SIDE + 8.0)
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

# Join the blocks with the spines
print("core: routing")
for net, x in zip(spine_nets, spine_x):
    extra = []
    if net == "VSS" and x == spine_x[0]:
        extra = [tie(x, tap_y, tap_left) for tap_y, tap_left in taps]
    if net in ("VOUT", "TOP"):
        extra = [y for rail, y in diode_rails if rail == net]
    spine(net, x, channels, extra)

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
