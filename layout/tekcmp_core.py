# =============================================================================
# tekcmp_core.py    Flat core layout from the kit's PCells
# =============================================================================

import os
import re
import sys

import pya

SPICE  = ["spice/tekcmp_cgc.sp", "spice/tekcmp_refmirror.sp",
          "spice/tekcmp_biasgen.sp"]
OUTPUT = globals().get("out", "build/layout/tekcmp_core.gds")
PORTS  = ["in", "b", "ith", "ibias", "ibn", "vdd", "vss"]

# -----------------------------------------------------------------------------
# Picture of the built layout (-rd png=FILE)
# -----------------------------------------------------------------------------

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(OUTPUT, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 860)
    sys.exit(0)

# -----------------------------------------------------------------------------
# Connections at core level
# -----------------------------------------------------------------------------

# drain, gate, source (resistors: both ends)
NETS = {
    "XM1":   ("in",   "in",    "vss"),
    "XM2":   ("d2",   "vcg",   "in"),
    "XM2C":  ("b",    "vcn",   "d2"),
    "XM3C":  ("b",    "vbpc",  "p3"),
    "XM3":   ("p3",   "vbp",   "vdd"),
    "XMR1C": ("ith",  "vcas",  "r1"),
    "XMR1":  ("r1",   "ith",   "vss"),
    "XMR2C": ("in",   "vcas",  "r2"),
    "XMR2":  ("r2",   "ith",   "vss"),
    "XRB":   ("ibias", "nb"),
    "XMNBC": ("nb",   "ibias", "nbm"),
    "XMNB":  ("nbm",  "nb",    "vss"),
    "XMNPC": ("vbpc", "ibias", "npm"),
    "XMNP":  ("npm",  "nb",    "vss"),
    "XMPR":  ("pr",   "vbp",   "vdd"),
    "XMPRC": ("vbp",  "vbpc",  "pr"),
    "XRP":   ("vbp",  "vbpc"),
    "XM3R":  ("p3r",  "vbp",   "vdd"),
    "XM3CR": ("br",   "vbpc",  "p3r"),
    "XM2CR": ("br",   "vcn",   "d2r"),
    "XM2R":  ("d2r",  "vcg",   "inr"),
    "XM1R":  ("inr",  "inr",   "vss"),
    "XRR":   ("br",   "vtrip"),
    "XNT":   ("vtrip", "vtrip", "vss"),
    "XPT":   ("vtrip", "vss",   "vdd"),
    "XMOT":  ("ot",   "nb",    "vss"),
    "XMOA":  ("oa",   "br",    "ot"),
    "XMOB":  ("ob",   "vtrip", "ot"),
    "XMOC":  ("oa",   "oa",    "vdd"),
    "XMOD":  ("ob",   "ob",    "vdd"),
    "XMOE":  ("vcg",  "oa",    "vdd"),
    "XMOF":  ("og",   "ob",    "vdd"),
    "XMOG":  ("og",   "og",    "vss"),
    "XMOH":  ("vcg",  "og",    "vss"),
    "XMCG":  ("vss",  "vcg",   "vss"),
    "XMSR":  ("sx",   "vbp",   "vdd"),
    "XMSC":  ("sx",   "inr",   "vss"),
    "XMSIN": ("sxb",  "sx",    "vss"),
    "XMSIP": ("sxb",  "sx",    "vdd"),
    "XMSP":  ("vcg",  "sxb",   "vdd"),
    "XMPVN": ("vcn",  "vbp",   "vdd"),
    "XMVN2": ("vcn",  "vcn",   "vnm"),
    "XMVN1": ("vnm",  "vnm",   "vss"),
    "XMPVC": ("vcas", "vbp",   "vdd"),
    "XMVC":  ("vcas", "vcas",  "vss"),
    "XMPN":  ("pn",   "vbp",   "vdd"),
    "XMPNC": ("ibn",  "vbpc",  "pn"),
}

# -----------------------------------------------------------------------------
# Layers and geometry (um)
# -----------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
METAL3PIN = (30, 2)
METAL3TXT = (30, 25)
NWELL     = (31, 0)
PSD       = (14, 0)

FINGER_SPACE = 0.6
GROUP_SPACE  = 1.6
TRACK_PITCH  = 0.6
TRACK_WIDTH  = 0.3
STUB_WIDTH   = 0.26
VIA_SIZE     = 0.19
BUS_PITCH    = 0.8
RAIL_WIDTH   = 1.2
TAP_HEIGHT   = 1.0
ROW_SPACE    = 0.6
QUIET_SPACE  = 0.6
QUIET        = {"b", "in"}

# -----------------------------------------------------------------------------
# Sizes from the schematic
# -----------------------------------------------------------------------------

def read_sizes():
    sizes = {}
    for path in SPICE:
        for line in open(path):
            if not re.match(r"X\w+\s", line):
                continue
            name = line.split()[0]
            model = line.split("w=")[0].split()[-1]
            width = float(re.search(r"\bw=([\d.]+)u", line).group(1))
            length = float(re.search(r"\bl=([\d.]+)u", line).group(1))
            fingers = re.search(r"\bng=(\d+)", line)
            sizes[name] = (model, width, length, int(fingers.group(1)) if fingers else 1)
    return sizes


SIZES = read_sizes()


# One PCell: a single gate, or two gates around a shared middle strip
class Finger:
    def __init__(self, kind, width, length, strips, gate, name):
        self.kind, self.width, self.length = kind, width, length
        self.strips, self.gate, self.name = strips, gate, name
        self.gates = len(strips) - 1


def fingers(name, split=1, shared=None):
    model, width, length, count = SIZES[name]
    count *= split
    finger_width = round(width / count, 3)
    if abs(finger_width * 100 - round(finger_width * 100)) > 1e-6:
        raise SystemExit("%s: finger of %.3f um is no multiple of 10 nm" % (name, finger_width))
    kind = "pmos" if "pmos" in model else "nmos"
    drain, gate, source = NETS[name]
    if shared and count % 2 == 0:
        strips = (source, drain, source) if shared == "drain" else (drain, source, drain)
        return [Finger(kind, finger_width, length, strips, gate, name)] * (count // 2)
    return [Finger(kind, finger_width, length, (source, drain), gate, name)] * count


def dummy(finger):
    rail = "vdd" if finger.kind == "pmos" else "vss"
    return Finger(finger.kind, finger.width, finger.length, (rail, rail), rail, "dummy")


def plain(*names):
    return [finger for name in names for finger in fingers(name)]


# Half of each device's fingers is spread evenly over the left half of the
# group, the right half mirrors it, and odd fingers sit in the middle.
def centroid(names, split=1, dummies=True, shared=None):
    per_device = [fingers(name, split, shared) for name in names]
    ranked = []
    for order, group in enumerate(per_device):
        half = len(group) // 2
        ranked += [((index + 0.5) / half, order) for index in range(half)]
    left = [per_device[order][0] for _, order in sorted(ranked)]
    middle = [group[0] for group in per_device if len(group) % 2]
    row = left + middle + left[::-1]
    if dummies:
        row = [dummy(row[0])] + row + [dummy(row[-1])]
    return row


def resistor(name):
    model, width, length, _ = SIZES[name]
    return (model, width, length) + NETS[name]

# -----------------------------------------------------------------------------
# Floorplan, bottom row first
# -----------------------------------------------------------------------------

ROWS = [
    [[resistor("XRB"), resistor("XRR")], plain("XMNB", "XMNBC"), plain("XMNP", "XMNPC"),
     plain("XMVN1", "XMVN2", "XMVC"), plain("XMSC", "XMSIN")],
    [[resistor("XRP")], plain("XMOT"), centroid(["XMOA", "XMOB"], split=2, dummies=False),
     plain("XMOG", "XMOH", "XNT", "XMCG")],
    [centroid(["XM1", "XM1R"], shared="drain")],
    [centroid(["XMR1", "XMR2"]), centroid(["XMR1C", "XMR2C"], shared="drain"),
     centroid(["XM2", "XM2R"], shared="source")],
    [centroid(["XM2C", "XM2CR"], shared="drain")],
    [plain("XMOC", "XMOD", "XMOE", "XMOF", "XPT"),
     centroid(["XM3C", "XM3CR", "XMPRC"], shared="drain"), plain("XMPNC")],
    [centroid(["XM3", "XM3R", "XMPN", "XMPR", "XMPVN", "XMPVC"]), plain("XMSR", "XMSIP", "XMSP")],
]

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("tekcmp_core")
pcells = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(kind, x, y, rotation=0, **parameters):
    key = (kind,) + tuple(sorted(parameters.items()))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", parameters)
    top.insert(pya.DCellInstArray(pcells[key].cell_index(),
                                  pya.DTrans(rotation, False, x, y)))


def um(value):
    return "%gu" % value


def is_row_of(kind, row):
    return any(isinstance(item, Finger) and item.kind == kind
               for segment in row for item in segment)


def extent(item):
    if isinstance(item, Finger):
        return item.gates * (item.length + 0.38) + 0.3, FINGER_SPACE
    return item[2] + 1.22, GROUP_SPACE


def row_width(row):
    return sum(sum(sum(extent(item)) for item in segment) - extent(segment[-1])[1]
               for segment in row) + GROUP_SPACE * (len(row) - 1)


# Tracks next to a quiet net are spaced wider, to keep its wiring capacitance low.
def stack(nets, start):
    positions = []
    for index, net in enumerate(nets):
        if index:
            start += TRACK_PITCH
            if QUIET & {net, nets[index - 1]}:
                start += QUIET_SPACE
        positions.append(start)
    return positions

# -----------------------------------------------------------------------------
# Rows: tap strip, gate tracks, devices, drain and source tracks
# -----------------------------------------------------------------------------

tracks = {}
stubs = []
wells = []
right = max(row_width(row) for row in ROWS) + 1.0
y = 0.0

for row in ROWS:
    pmos = is_row_of("pmos", row)
    rail = "vdd" if pmos else "vss"
    items = [item for segment in row for item in segment]
    above = [net for item in items for net in
             (item.strips if isinstance(item, Finger) else item[3:])]
    above = sorted(dict.fromkeys(above), key=lambda net: net != rail)
    below = list(dict.fromkeys(item.gate for item in items if isinstance(item, Finger)))

    tap_y = y
    gate_y = stack(below, tap_y + TAP_HEIGHT + 0.5)
    device_y = (gate_y[-1] if gate_y else tap_y + TAP_HEIGHT) + 1.1
    height = max(item.width if isinstance(item, Finger) else 0.9 for item in items)
    drain_y = stack(above, device_y + height + 0.5)
    track_y = dict(zip(below, gate_y))
    track_y.update({("above", net): value for net, value in zip(above, drain_y)})

    x = right - row_width(row)
    for segment in row:
        # one pSD over the segment, because the PCells' own leave notches under 0.31 um
        if pmos:
            tallest = max(item.width for item in segment)
            box(PSD, x - 0.18, device_y - 0.3, x + row_width([segment]) + 0.18,
                device_y + tallest + 0.3)
        for item in segment:
            if isinstance(item, Finger):
                pitch = item.length + 0.38
                place(item.kind, x, device_y, w=um(item.width * item.gates),
                      l=um(item.length), ng=str(item.gates))
                for index in range(item.gates):
                    gate_x = x + 0.34 + index * pitch + item.length / 2
                    box(GATPOLY, gate_x - item.length / 2, device_y - 0.66,
                        gate_x + item.length / 2, device_y - 0.18)
                    square(CONT, gate_x, device_y - 0.48, 0.16)
                    square(METAL1, gate_x, device_y - 0.48, STUB_WIDTH)
                    stubs.append((gate_x, device_y - 0.48, item.gate, track_y[item.gate]))
                for index, net in enumerate(item.strips):
                    stubs.append((x + 0.15 + index * pitch, device_y + item.width - 0.2, net,
                                  track_y[("above", net)]))
            else:
                model, width, length, end_a, end_b = item
                place(model, x + 0.61, device_y + 0.7, rotation=3,
                      w=um(width), l=um(length), b="0")
                for end_x, net in ((x + 0.33, end_a), (x + length + 0.89, end_b)):
                    stubs.append((end_x, device_y + 0.45, net, track_y[("above", net)]))
            x += sum(extent(item))
        x += GROUP_SPACE - extent(segment[-1])[1]

    for net, value in zip(above, drain_y):
        tracks.setdefault(net, []).append(value)
    for net, value in zip(below, gate_y):
        tracks.setdefault(net, []).append(value)
    wells.append((pmos, tap_y, drain_y[-1] + 0.15 + ROW_SPACE / 2))
    y = drain_y[-1] + 0.15 + ROW_SPACE

# -----------------------------------------------------------------------------
# Bus columns on Metal3 beside the rows
# -----------------------------------------------------------------------------

bus_nets = ["b", "in"] + [net for net in PORTS if net not in ("b", "in", "vss", "vdd")]
bus_nets += sorted(net for net, values in tracks.items()
                   if len(values) > 1 and net not in bus_nets + ["vss", "vdd"])
bus_nets += ["vss", "vdd"]
bus_x = {}
x = right + 1.0
for net in bus_nets:
    width = RAIL_WIDTH if net in ("vss", "vdd") else TRACK_WIDTH
    bus_x[net] = x + width / 2
    x += width + BUS_PITCH - TRACK_WIDTH
width_total = x + 0.5

for net in bus_nets:
    half = (RAIL_WIDTH if net in ("vss", "vdd") else TRACK_WIDTH) / 2
    low, high = min(tracks[net]), max(tracks[net])
    box(METAL3, bus_x[net] - half, low - 0.3, bus_x[net] + half, high + 0.3)
    for value in tracks[net]:
        square(VIA2, bus_x[net], value, VIA_SIZE)

# -----------------------------------------------------------------------------
# Stubs on Metal1, tracks on Metal2
# -----------------------------------------------------------------------------

spans = {}
for stub_x, stub_y, net, value in stubs:
    low, high = min(stub_y, value - 0.15), max(stub_y, value + 0.15)
    box(METAL1, stub_x - STUB_WIDTH / 2, low, stub_x + STUB_WIDTH / 2, high)
    square(VIA1, stub_x, value, VIA_SIZE)
    span = spans.setdefault(value, [stub_x, stub_x])
    span[0], span[1] = min(span[0], stub_x), max(span[1], stub_x)

for net, values in tracks.items():
    for value in values:
        low, high = spans[value]
        if net in bus_x:
            high = max(high, bus_x[net])
        box(METAL2, low - 0.25, value - TRACK_WIDTH / 2, high + 0.25, value + TRACK_WIDTH / 2)

# -----------------------------------------------------------------------------
# Substrate and well ties, N-well
# -----------------------------------------------------------------------------

for pmos, low, high in wells:
    place("ntap1" if pmos else "ptap1", 0.0, low, w=um(round(width_total, 2)), l=um(TAP_HEIGHT))
    rail = "vdd" if pmos else "vss"
    for offset in (-0.3, 0.3):
        square(VIA1, bus_x[rail] + offset, low + TAP_HEIGHT / 2, VIA_SIZE)
        square(VIA2, bus_x[rail] + offset, low + TAP_HEIGHT / 2, VIA_SIZE)
    box(METAL2, bus_x[rail] - 0.5, low + 0.2, bus_x[rail] + 0.5, low + TAP_HEIGHT - 0.2)
    if pmos:
        box(NWELL, -0.6, low - 0.6, width_total + 0.6, high)
    tracks[rail].append(low + TAP_HEIGHT / 2)

for rail in ("vss", "vdd"):
    low, high = min(tracks[rail]), max(tracks[rail])
    box(METAL3, bus_x[rail] - RAIL_WIDTH / 2, low - 0.5, bus_x[rail] + RAIL_WIDTH / 2, high + 0.5)

# -----------------------------------------------------------------------------
# Flatten, ports, output
# -----------------------------------------------------------------------------

top.flatten(-1, True)
for index in layout.layer_indexes():
    shapes = top.shapes(index)
    for shape in [shape for shape in shapes.each() if shape.is_text()]:
        shapes.erase(shape)

for net in PORTS:
    half = (RAIL_WIDTH if net in ("vss", "vdd") else TRACK_WIDTH) / 2
    high = max(tracks[net]) + 0.3
    box(METAL3PIN, bus_x[net] - half, high - 0.6, bus_x[net] + half, high)
    for layer in (METAL3PIN, METAL3TXT):
        top.shapes(layout.layer(*layer)).insert(
            pya.DText(net, pya.DTrans(bus_x[net], high - 0.3)))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
size = top.dbbox()
print("tekcmp_core: %.2f x %.2f um, %.0f um2" % (size.width(), size.height(),
                                                   size.width() * size.height()))
