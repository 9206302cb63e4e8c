# Draws the bias cell from the SG13_dev PCells into build/gds/bias.gds.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CONTACT_TO_GATE, Canvas, um  # noqa: E402

# Device sizes: finger width and length in um. Every device keeps the single finger of its
# schematic, so the references match the ota's and buffer's units finger for finger.
DEVICES = {
    "MN0": ("nmos", 2.0, 1.0),
    "MN1": ("nmos", 2.0, 1.0),
    "MN3": ("nmos", 2.0, 4.0),
    "MNC0": ("nmos", 2.0, 0.5),
    "MNC1": ("nmos", 2.0, 0.5),
    "MP1": ("pmos", 5.0, 1.0),
    "MP4": ("pmos", 5.0, 1.0),
    "MP3": ("pmos", 2.5, 1.0),
    "MPC1": ("pmos", 5.0, 0.5),
    "MPC4": ("pmos", 5.0, 0.5),
}

# Drain, gate and source nets
NETS = {
    "MN0": ("n0", "VBN", "VSS"),
    "MN1": ("n1", "VBN", "VSS"),
    "MN3": ("VBPC", "VBN", "VSS"),
    "MNC0": ("VBN", "VBNC", "n0"),
    "MNC1": ("VBP", "VBNC", "n1"),
    "MP1": ("p1", "VBP", "VDD"),
    "MP4": ("p4", "VBP", "VDD"),
    "MP3": ("pc2", "pc2", "VDD"),
    "MPC1": ("VBP", "VBPC", "p1"),
    "MPC4": ("IBUF", "VBPC", "p4"),
}

# rppd width and length in um, each one straight segment, and its two ends
RESISTORS = {
    "XRC": (0.5, 38.0, ("IREF", "VBN")),
    "XRJ": (2.0, 2.0, ("IREF", "VBNC")),
    "XRPC": (0.5, 76.0, ("pc2", "VBPC")),
}

# cap_cmim, top plate first, each bypass to its own rail
MIM_SIDE = 10.0
CAPACITORS = {"CBN": ("VBN", "VSS"), "CBNC": ("VBNC", "VSS"), "CBP": ("VDD", "VBP"), "CBPC": ("VDD", "VBPC")}

PORTS = ["VDD", "VSS", "IREF", "VBN", "VBNC", "VBP", "VBPC", "IBUF"]
# rails outermost, VBN and VBP each beside the rail it is bypassed to
TRUNK_ORDER = ["VSS", "VBN", "n0", "VBNC", "IREF", "n1", "VBPC", "pc2", "IBUF", "p4", "p1", "VBP", "VDD"]

# Drawing pitches in um
SEGMENT_GAP = 1.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.38
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.6
ROW_GAP = 0.8
RESISTOR_END = 0.61

canvas = Canvas("bias")
rect, square, via, stub, pcell = canvas.rect, canvas.square, canvas.via, canvas.stub, canvas.pcell


# Segments: one diffusion of fingers, or one rppd

def device(name, flip=False):
    kind, width, length = DEVICES[name]
    drain, gate, source = NETS[name]
    columns = [drain, source] if flip else [source, drain]
    return {"kind": kind, "width": width, "length": length, "columns": columns, "gates": [gate]}


def pair(left, right):
    # two mirror units on one diffusion, their shared source in the middle
    kind, width, length = DEVICES[left]
    if DEVICES[right] != DEVICES[left] or NETS[right][1:] != NETS[left][1:]:
        raise ValueError(f"{left} and {right} cannot share a diffusion")
    drain, gate, source = NETS[left]
    return {"kind": kind, "width": width, "length": length, "columns": [drain, source, NETS[right][0]], "gates": [gate] * 2}


def dummy(like, net, count=2):
    kind, width, length = DEVICES[like]
    return {"kind": kind, "width": width, "length": length, "columns": [net] * (count + 1), "gates": [net] * count}


def resistor(name):
    width, length, ends = RESISTORS[name]
    return {"kind": "rppd", "width": width, "length": length, "ends": ends}


def seg_width(seg):
    if seg["kind"] == "rppd":
        return seg["length"] + 2 * RESISTOR_END
    return len(seg["gates"]) * (seg["length"] + CONTACT_TO_GATE) + 0.3


def seg_height(seg):
    return seg["width"] + (0.2 if seg["kind"] == "rppd" else 0.18)


def seg_terminals(seg):
    """(net, x, y, side) in segment coordinates: where a stub leaves for a track above or below."""
    if seg["kind"] == "rppd":
        first, last = seg["ends"]
        middle = seg["width"] / 2
        return [(first, seg_width(seg) - RESISTOR_END + 0.28, middle, "down"), (last, RESISTOR_END - 0.28, middle, "up")]
    pitch = seg["length"] + CONTACT_TO_GATE
    terminals = [(net, 0.15 + index * pitch, seg["width"], "up") for index, net in enumerate(seg["columns"])]
    terminals += [(net, 0.34 + index * pitch + seg["length"] / 2, -0.35, "down") for index, net in enumerate(seg["gates"])]
    return terminals


# Rows bottom up, each ending at the trunks

ROWS = [
    {"tap": "VSS"},
    {"segments": [dummy("MN0", "VSS"), pair("MN0", "MN1"), dummy("MN0", "VSS"), device("MN3")]},
    {"segments": [dummy("MNC0", "VSS"), device("MNC0", flip=True), device("MNC1"), dummy("MNC0", "VSS")]},
    {"tap": "VSS"},
    {"segments": [resistor("XRPC")]},
    {"segments": [resistor("XRC"), resistor("XRJ")]},
    {
        "segments": [
            dummy("MP1", "VDD"), pair("MP1", "MP4"), dummy("MP1", "VDD"), device("MP3"),
            dummy("MPC1", "VDD"), device("MPC1", flip=True), device("MPC4"), dummy("MPC1", "VDD"),
        ],
        "well": "VDD",
        "gap": 1.2,
    },
]

for row in ROWS:
    x = 0.0
    for seg in row.get("segments", []):
        seg["x"] = x
        x += seg_width(seg) + SEGMENT_GAP
    row["width"] = x - SEGMENT_GAP

uses = {}
for row in ROWS:
    for seg in row.get("segments", []):
        for net, *_ in seg_terminals(seg):
            uses[net] = uses.get(net, 0) + 1
routed = {net for net, count in uses.items() if count > 1} | set(PORTS)
missing = routed - set(TRUNK_ORDER)
if missing:
    raise ValueError(f"nets without a trunk: {sorted(missing)}")

cell_width = max(row["width"] for row in ROWS)
for row in ROWS:
    row["left"] = cell_width - row["width"] if "segments" in row else 0.0
    for seg in row.get("segments", []):
        seg["x"] += row["left"]
trunk_x = {net: cell_width + 1.5 + TRUNK_PITCH * index for index, net in enumerate(TRUNK_ORDER)}
tracks = []


def plan(row):
    """Track heights from the row's active edge, keyed by side and net, and the row's extent."""
    counts = {}
    for seg in row["segments"]:
        for net, _, _, side in seg_terminals(seg):
            if net in routed:
                counts[side, net] = counts.get((side, net), 0) + 1
    well = row.get("well")
    below = sorted((key for key in counts if key[0] == "down"), key=lambda key: (-counts[key], key[1]))
    above = sorted(key for key in counts if key[0] == "up" and key[1] != well)
    has_gates = any(seg["kind"] != "rppd" for seg in row["segments"])
    device_top = max(seg_height(seg) for seg in row["segments"])
    heights = {key: (-0.35 if has_gates else -0.55) - TRACK_PITCH * index for index, key in enumerate(below)}
    heights |= {key: device_top + 0.55 + TRACK_PITCH * index for index, key in enumerate(above)}
    if well:
        heights["up", well] = device_top + 0.55 + TRACK_PITCH * (len(above) - 1) + 1.2
    low = min([-0.5] + [height - TRACK_WIDTH / 2 for height in heights.values()])
    high = max([device_top] + [height + (0.74 if key == ("up", well) else TRACK_WIDTH / 2) for key, height in heights.items()])
    return heights, (min(low, -0.31) if well else low), high


def draw_segment(seg, y):
    if seg["kind"] == "rppd":
        pcell("rppd", seg["x"] + RESISTOR_END, y, flip=True, w=um(seg["width"]), l=um(seg["length"]), b="0")
    else:
        canvas.fingers(seg["kind"], seg["width"], seg["length"], seg["gates"], seg["x"], y)


def draw_tap(kind, net, left, y, width):
    tracks.append((net, canvas.tap(kind, left, y, width), left + 0.2))


# Rows

y_top = 0.0
for row in ROWS:
    if "tap" in row:
        y = y_top + ROW_GAP
        draw_tap("ptap1", row["tap"], 0.0, y, cell_width)
        y_top = y + 1.03
        continue
    heights, low, high = plan(row)
    well = row.get("well")
    y = y_top + row.get("gap", ROW_GAP) - low
    lefts = {}
    for seg in row["segments"]:
        draw_segment(seg, y)
        for net, tx, ty, side in seg_terminals(seg):
            x = seg["x"] + tx
            if (side, net) == ("up", well):
                rect("Metal1", x - 0.08, y + ty, x + 0.08, y + heights[side, net])
            else:
                stub(x, y + ty, y + heights[side, net])
                lefts[side, net] = min(lefts.get((side, net), x), x)
    for key, left in lefts.items():
        tracks.append((key[1], y + heights[key], left - 0.3))
    if well:
        width = max(row["width"], 4.0)
        left = cell_width - width
        draw_tap("ntap1", well, left, y + heights["up", well] - 0.5, width)
        rect("NWell", left - 0.31, y - 0.31, cell_width + 0.31, y + heights["up", well] + 0.74)
    y_top = y + high

# Capacitors side by side above the rows. Each is tapped in the gap to its right and rises on
# Metal4 to a pair of bars above the band; the leftmost takes the highest pair, so no bar
# crosses another capacitor's riser. Bottom-plate bars sit under their top-plate bars for the
# same reason.

MIM_GAP = 6.9
BAR_WIDTH = 1.0
BAR_PITCH = 1.5


def draw_mim(x, y, top_net, bottom_net, top_bar, bottom_bar):
    pcell("cmim", x, y, w=um(MIM_SIDE), l=um(MIM_SIDE))
    edge = x + MIM_SIDE

    # top plate: TopMetal1 out to a TopVia1, Metal5 down to Metal4
    plate = y + 6.0
    rect("TopMetal1", edge - 1.5, plate, edge + 5.2, plate + 2.0)
    rect("Metal5", edge + 2.2, plate, edge + 5.2, plate + 2.0)
    square("TopVia1", edge + 4.4, plate + 1.0, 0.21)
    for line in range(3):
        via("Via4", edge + 2.7, plate + 0.55 + 0.45 * line)
    rect("Metal4", edge + 2.2, plate + 0.25, edge + 3.2, top_bar + BAR_WIDTH / 2)

    # bottom plate: Metal5 straight down to Metal4
    bottom = y + 0.5
    rect("Metal5", edge + 0.4, bottom, edge + 3.0, bottom + 1.5)
    for line in range(3):
        for column in range(3):
            via("Via4", edge + 1.3 + 0.45 * column, bottom + 0.3 + 0.45 * line)
    rect("Metal4", edge + 1.0, bottom, edge + 5.0, bottom + 1.5)
    rect("Metal4", edge + 4.0, bottom, edge + 5.0, bottom_bar + BAR_WIDTH / 2)

    for net, height, start in ((top_net, top_bar, edge + 2.2), (bottom_net, bottom_bar, edge + 4.0)):
        rect("Metal4", start, height - BAR_WIDTH / 2, trunk_x[net] + TRUNK_WIDTH / 2, height + BAR_WIDTH / 2)
        for offset in (-0.23, 0.23):
            via("Via3", trunk_x[net], height + offset)
        tracks.append((net, height, None))


floor = y_top + 1.6
order = list(CAPACITORS)
for index, name in enumerate(order):
    level = 2 * (len(order) - 1 - index)
    bottom_bar = floor + MIM_SIDE + 1.2 + BAR_PITCH * level
    draw_mim(0.6 + index * (MIM_SIDE + MIM_GAP), floor, *CAPACITORS[name], bottom_bar + BAR_PITCH, bottom_bar)

# Tracks on Metal2 and trunks on Metal3. Every port trunk reaches down to the lowest Metal3,
# since the top extends it straight down out of the cell.

spans = {}
for net, height, left in tracks:
    spans.setdefault(net, []).append(height)
    if left is None:
        continue
    rect("Metal2", left, height - TRACK_WIDTH / 2, trunk_x[net] + TRUNK_WIDTH / 2, height + TRACK_WIDTH / 2)
    via("Via2", trunk_x[net], height)
for net in PORTS:
    if net not in spans:
        raise ValueError(f"port {net} has no wiring")
bottom = min(min(heights) for heights in spans.values())
for net, heights in spans.items():
    x = trunk_x[net]
    low = bottom if net in PORTS else min(heights)
    rect("Metal3", x - TRUNK_WIDTH / 2, low - 0.45, x + TRUNK_WIDTH / 2, max(heights) + 0.45)
for net in PORTS:
    canvas.label("Metal3.label", net, trunk_x[net], (bottom + max(spans[net])) / 2)

canvas.write()
