# Draws the OTA cell from the SG13_dev PCells into build/gds/ota.gds.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import PAD_WIDTH, Canvas, seg_height, seg_terminals, seg_width  # noqa: E402

# Device sizes: finger width and length in um, finger count
DEVICES = {
    "MP0": ("pmos", 5.0, 1.0, 2),
    "MP1": ("pmos", 5.0, 1.0, 8),
    "MP2": ("pmos", 5.0, 1.0, 8),
    "MN3": ("nmos", 3.0, 1.0, 1),
    "MN4": ("nmos", 3.0, 1.0, 1),
    "MN5": ("nmos", 3.0, 2.0, 2),
    "MN6": ("nmos", 3.0, 2.0, 2),
    "MP7": ("pmos", 2.5, 1.0, 1),
    "MP8": ("pmos", 2.5, 1.0, 1),
    "MP9": ("pmos", 2.5, 0.5, 1),
    "MP10": ("pmos", 2.5, 0.5, 1),
    "MN11": ("nmos", 2.0, 0.18, 2),
    "MP12": ("pmos", 5.0, 1.0, 6),
}

# Drain, gate and source nets
NETS = {
    "MP0": ("TAIL", "VBP", "VDD"),
    "MP1": ("FN", "INN", "TAIL"),
    "MP2": ("FP", "INP", "TAIL"),
    "MN3": ("FN", "VBN", "VSS"),
    "MN4": ("FP", "VBN", "VSS"),
    "MN5": ("DN", "VBNC", "FN"),
    "MN6": ("X1", "VBNC", "FP"),
    "MP7": ("PN", "DN", "VDD"),
    "MP8": ("PP", "DN", "VDD"),
    "MP9": ("DN", "VBPC", "PN"),
    "MP10": ("X1", "VBPC", "PP"),
    "MN11": ("OUT", "X1", "VSS"),
    "MP12": ("OUT", "VBP", "VDD"),
}

# XRZ as two rppd segments in series: width, segment length, segments
RESISTOR = (1.0, 20.0, 2)
RESISTOR_ENDS = ("X1", "CZ")
# XCC side in um; top plate first
CAPACITOR = 26.0
CAPACITOR_ENDS = ("CZ", "OUT")

PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "VBN", "VBNC", "VBP", "VBPC"]

# Trunks from the devices outwards. INN and INP come first and reach only the bottom row, so no
# other track passes under them; VDD, OUT and the PMOS biases are kept farthest from them, and
# no two of FN, FP, DN and X1 are neighbours.
TRUNK_ORDER = ["INN", "INP", "TAIL", "FN", "VSS", "FP", "VBN", "DN", "VBNC", "X1", "CZ", "OUT", "VBPC", "VBP", "VDD"]

# Drawing pitches in um
SEGMENT_GAP = 1.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.38
TRUNK_PITCH = 1.0
ROW_GAP = 0.8

canvas = Canvas("ota")
rect, stub = canvas.rect, canvas.stub


# Segments

def segment(name, count=None):
    kind, width, length, total = DEVICES[name]
    drain, gate, source = NETS[name]
    count = total if count is None else count
    columns = [(source, drain)[index % 2] for index in range(count + 1)]
    return {"kind": kind, "width": width, "length": length, "columns": columns, "gates": [gate] * count}


def dummy(like, net, count=2):
    kind, width, length, _ = DEVICES[like]
    return {"kind": kind, "width": width, "length": length, "columns": [net] * (count + 1), "gates": [net] * count}


def pair_row():
    # ABBA twice in two-finger units, every source column on TAIL
    kind, width, length, total = DEVICES["MP1"]
    units = ["MP1", "MP2", "MP2", "MP1"] * 2
    if 2 * len(units) != total + DEVICES["MP2"][3]:
        raise ValueError("the input pair's units do not add up to its fingers")
    columns, gates = ["TAIL"], []
    for name in units:
        columns += [NETS[name][0], "TAIL"]
        gates += [NETS[name][1]] * 2
    core = {"kind": kind, "width": width, "length": length, "columns": columns, "gates": gates}
    return [dummy("MP1", "TAIL"), core, dummy("MP1", "TAIL")]


def mirror_pair(first, second, rail):
    # one finger each, sharing the source column between dummies
    kind, width, length, _ = DEVICES[first]
    core = {"kind": kind, "width": width, "length": length,
            "columns": [NETS[first][0], rail, NETS[second][0]], "gates": [NETS[first][1]] * 2}
    return [dummy(first, rail), core, dummy(first, rail)]


def resistor():
    width, length, count = RESISTOR
    return {"kind": "rppd", "width": width, "length": length, "count": count, "ends": RESISTOR_ENDS}


# Rows bottom up. Each row lists its tracks from the devices outwards, gate side and drain side,
# with None for an empty slot.
ROWS = [
    {"tap": "VSS"},
    # INN takes the track on its own gate straps, the shortest path to its trunk.
    {"segments": pair_row(), "well": "TAIL", "gap": 1.2,
     "below": ["INN", "INP", "TAIL"], "above": ["FN", None, "FP"]},
    # FN is kept off FP and DN off X1, because each of those couplings cost the 10 kOhm loop
    # about 1.3 degrees at ff_hot.
    {"segments": mirror_pair("MN4", "MN3", "VSS") + [segment("MN5"), segment("MN6"), segment("MN11")],
     "below": ["VBN", "VBNC", "X1", "VSS"], "above": ["FN", "DN", "VSS", "FP", "X1", "OUT"]},
    {"tap": "VSS"},
    {"segments": mirror_pair("MP8", "MP7", "VDD") + [segment("MP9"), segment("MP10"), segment("MP0"), segment("MP12")],
     "well": "VDD", "gap": 1.2, "below": ["DN", "VBPC", "VBP", "VDD"], "above": ["PP", "PN", "DN", "TAIL", "X1", "OUT"]},
    {"tap": "VSS"},
    {"segments": [resistor()], "below": ["X1"], "above": ["CZ"]},
]


# Extents

for row in ROWS:
    x = 0.0
    for seg in row.get("segments", []):
        seg["x"] = x
        x += seg_width(seg) + SEGMENT_GAP
    row["width"] = x - SEGMENT_GAP

# Rows end at the trunks, so a short row gets short tracks.
cell_width = max(row["width"] for row in ROWS)
for row in ROWS:
    row["left"] = cell_width - row["width"] if "segments" in row else 0.0
    for seg in row.get("segments", []):
        seg["x"] += row["left"]
trunk_x = {net: cell_width + 1.5 + TRUNK_PITCH * index for index, net in enumerate(TRUNK_ORDER)}

# A net that is not a port and stays on one side of one row gets a local track and no trunk.
sides = {}
for index, row in enumerate(ROWS):
    for seg in row.get("segments", []):
        for net, _, _, side in seg_terminals(seg):
            if net != row.get("well") or side != "up":
                sides.setdefault(net, set()).add((index, side))
local = {net for net, places in sides.items() if len(places) == 1 and net not in PORTS}
local -= {row.get("well") for row in ROWS} | set(CAPACITOR_ENDS)
missing = set(sides) - local - set(trunk_x)
if missing:
    raise ValueError(f"nets without a trunk: {sorted(missing)}")
tracks = []


def plan(row):
    """Track heights from the row's active edge, keyed by side and net, and the row's extent."""
    segments = row["segments"]
    nets = {side: set() for side in ("down", "up")}
    for seg in segments:
        for net, _, _, side in seg_terminals(seg):
            nets[side].add(net)
    well = row.get("well")
    below = [net for net in row["below"] if net is None or net in nets["down"]]
    above = [net for net in row["above"] if net is None or net in nets["up"] and net != well]
    if set(below) - {None} != nets["down"] or set(above) - {None} != nets["up"] - {well}:
        raise ValueError(f"row tracks {row['below']} {row['above']} do not match its terminals")
    has_gates = any(seg["kind"] != "rppd" for seg in segments)
    device_top = max(seg_height(seg) for seg in segments)
    heights = {("down", net): (-0.35 if has_gates else -0.55) - TRACK_PITCH * index for index, net in enumerate(below) if net}
    heights |= {("up", net): device_top + 0.55 + TRACK_PITCH * index for index, net in enumerate(above) if net}
    if well:
        heights["up", well] = device_top + 0.55 + TRACK_PITCH * (len(above) - 1) + 1.2
    low = min([-0.5] + [height - TRACK_WIDTH / 2 for height in heights.values()])
    high = max([device_top] + [height + (0.74 if key == ("up", well) else TRACK_WIDTH / 2) for key, height in heights.items()])
    return heights, (min(low, -0.31) if well else low), high


# Rows, bottom up

y_top, row_boxes = 0.0, []
for row in ROWS:
    if "tap" in row:
        y = y_top + ROW_GAP
        tracks.append((row["tap"], canvas.tap("ptap1", 0.0, y, cell_width), 0.2))
        y_top = y + 1.03
        row_boxes.append(db.DBox(0.0, y, cell_width, y_top))
        continue
    heights, low, high = plan(row)
    well = row.get("well")
    y = y_top + row.get("gap", ROW_GAP) - low
    ends = {}
    for seg in row["segments"]:
        canvas.segment(seg, seg["x"], y)
        for net, tx, ty, side in seg_terminals(seg):
            x = seg["x"] + tx
            if (side, net) == ("up", well):
                rect("Metal1", x - 0.08, y + ty, x + 0.08, y + heights[side, net])
                continue
            stub(x, y + ty, y + heights[side, net])
            left, right = ends.get((side, net), (x, x))
            ends[side, net] = (min(left, x), max(right, x))
    for (side, net), (left, right) in ends.items():
        height = y + heights[side, net]
        if net in local:
            rect("Metal2", left - 0.3, height - TRACK_WIDTH / 2, right + 0.3, height + TRACK_WIDTH / 2)
        else:
            tracks.append((net, height, left - 0.3))
    if well:
        width = max(row["width"], 4.0)
        left = cell_width - width
        tracks.append((well, canvas.tap("ntap1", left, y + heights["up", well] - 0.5, width), left + 0.2))
        rect("NWell", left - 0.31, y - 0.31, cell_width + 0.31, y + heights["up", well] + 0.74)
    y_top = y + high
    row_boxes.append(db.DBox(row["left"] - 1.0, y + low, cell_width, y_top))

# Miller capacitor above the rows, tapped on Metal4 to the right, the top plate through TopMetal1
# and Metal5 at mid-height and the bottom plate through Metal5 at its lower edge.

mim_x = 0.6
band_right = mim_x + CAPACITOR + PAD_WIDTH + 1.0
floor = max(box.top for box in row_boxes if box.left < band_right) + 1.0
taps = canvas.mim(mim_x, floor, CAPACITOR, floor + CAPACITOR / 2 - 1.0, trunk_x[CAPACITOR_ENDS[0]],
                  floor + 0.3, trunk_x[CAPACITOR_ENDS[1]])
for net, heights in zip(CAPACITOR_ENDS, taps):
    tracks.extend((net, height, None) for height in heights)

# Tracks on Metal2 and trunks on Metal3

canvas.trunks(tracks, trunk_x, PORTS)
canvas.write()
