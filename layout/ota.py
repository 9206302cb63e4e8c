# Draws the OTA cell from the SG13_dev PCells into build/gds/ota.gds.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CONTACT_TO_GATE, Canvas, um  # noqa: E402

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
RESISTOR_GAP = 1.0
RESISTOR_END = 0.61
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.38
TRUNK_PITCH = 1.0
TRUNK_WIDTH = 0.6
ROW_GAP = 0.8

canvas = Canvas("ota")
rect, square, via, stub, pcell = canvas.rect, canvas.square, canvas.via, canvas.stub, canvas.pcell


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


# Terminals and extents

def seg_width(seg):
    if seg["kind"] == "rppd":
        return seg["length"] + 2 * RESISTOR_END
    return len(seg["gates"]) * (seg["length"] + CONTACT_TO_GATE) + 0.3


def seg_height(seg):
    if seg["kind"] == "rppd":
        return seg["count"] * seg["width"] + (seg["count"] - 1) * RESISTOR_GAP + 0.2
    return seg["width"] + 0.18


def seg_terminals(seg):
    """(net, x, y, side) in segment coordinates: where a stub leaves for a track above or below."""
    if seg["kind"] == "rppd":
        first, last = seg["ends"]
        step, count, width = seg["width"] + RESISTOR_GAP, seg["count"], seg["width"]
        right = seg_width(seg) - RESISTOR_END + 0.28
        far = RESISTOR_END - 0.28 if count % 2 else right
        return [(first, right, width / 2, "down"), (last, far, (count - 1) * step + width / 2, "up")]
    pitch = seg["length"] + CONTACT_TO_GATE
    terminals = [(net, 0.15 + index * pitch, seg["width"], "up") for index, net in enumerate(seg["columns"])]
    terminals += [(net, 0.34 + index * pitch + seg["length"] / 2, -0.35, "down") for index, net in enumerate(seg["gates"])]
    return terminals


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


def draw_resistor(seg, x, y):
    step, length, width = seg["width"] + RESISTOR_GAP, seg["length"], seg["width"]
    x += RESISTOR_END
    for index in range(seg["count"]):
        pcell("rppd", x, y + index * step, flip=True, w=um(width), l=um(length), b="0")
        if index:
            head = (-0.43, -0.13) if index % 2 else (length + 0.13, length + 0.43)
            rect("Metal1", x + head[0], y + (index - 1) * step + 0.02, x + head[1], y + index * step + width - 0.02)


# Rows, bottom up

y_top, row_boxes = 0.0, []
for row in ROWS:
    if "tap" in row:
        y = y_top + ROW_GAP
        tracks.append((row["tap"], canvas.tap("ptap1", 0.0, y, cell_width), 0.2, None))
        y_top = y + 1.03
        row_boxes.append(db.DBox(0.0, y, cell_width, y_top))
        continue
    heights, low, high = plan(row)
    well = row.get("well")
    y = y_top + row.get("gap", ROW_GAP) - low
    ends = {}
    for seg in row["segments"]:
        if seg["kind"] == "rppd":
            draw_resistor(seg, seg["x"], y)
        else:
            canvas.fingers(seg["kind"], seg["width"], seg["length"], seg["gates"], seg["x"], y)
            if seg["length"] < 0.3:
                # A gate strap under a short finger is as wide as the gate, which leaves the
                # contact 0.01 um of poly (Cnt.d asks 0.07), so each contact gets its own pad.
                for _, tx, ty, side in seg_terminals(seg):
                    if side == "down":
                        rect("GatPoly", seg["x"] + tx - 0.15, y - 0.5, seg["x"] + tx + 0.15, y - 0.18)
                        rect("Metal1", seg["x"] + tx - 0.13, y - 0.48, seg["x"] + tx + 0.13, y - 0.22)
        for net, tx, ty, side in seg_terminals(seg):
            x = seg["x"] + tx
            if (side, net) == ("up", well):
                rect("Metal1", x - 0.08, y + ty, x + 0.08, y + heights[side, net])
                continue
            stub(x, y + ty, y + heights[side, net])
            left, right = ends.get((side, net), (x, x))
            ends[side, net] = (min(left, x), max(right, x))
    for (side, net), (left, right) in ends.items():
        tracks.append((net, y + heights[side, net], left - 0.3, right + 0.3 if net in local else None))
    if well:
        width = max(row["width"], 4.0)
        left = cell_width - width
        tracks.append((well, canvas.tap("ntap1", left, y + heights["up", well] - 0.5, width), left + 0.2, None))
        rect("NWell", left - 0.31, y - 0.31, cell_width + 0.31, y + heights["up", well] + 0.74)
    y_top = y + high
    row_boxes.append(db.DBox(row["left"] - 1.0, y + low, cell_width, y_top))

# Miller capacitor above the rows, tapped on Metal4 to the right, the top plate through TopMetal1
# and Metal5 at mid-height and the bottom plate through Metal5 at its lower edge.

PAD_WIDTH = 5.2


def draw_mim(x, y, side, top_net, bottom_net, plate_y, bottom_y):
    pcell("cmim", x, y, w=um(side), l=um(side))
    edge = x + side

    # The PCell's own TopMetal1 sits 0.16 to 0.51 um inside the MIM edge, depending on the side,
    # so the pad starts well inside it.
    plate = (plate_y, plate_y + 2.0)
    rect("TopMetal1", edge - 1.5, plate[0], edge + PAD_WIDTH, plate[1])
    rect("Metal5", edge + 2.2, plate[0], edge + PAD_WIDTH, plate[1])
    rect("Metal4", edge + 2.2, plate[0] + 0.25, trunk_x[top_net] + TRUNK_WIDTH / 2, plate[1] - 0.25)
    square("TopVia1", edge + 4.4, sum(plate) / 2, 0.21)
    for line in range(3):
        via("Via4", edge + 2.7, plate[0] + 0.55 + 0.45 * line)
        via("Via3", trunk_x[top_net], plate[0] + 0.55 + 0.45 * line)
    tracks.extend([(top_net, plate[0] + 0.55, None, None), (top_net, plate[1] - 0.55, None, None)])

    bottom = (bottom_y, bottom_y + 1.5)
    rect("Metal5", edge + 0.6, bottom[0], edge + 3.0, bottom[1])
    rect("Metal4", edge + 1.0, bottom[0], trunk_x[bottom_net] + TRUNK_WIDTH / 2, bottom[1])
    for line in range(3):
        via("Via3", trunk_x[bottom_net], bottom[0] + 0.3 + 0.45 * line)
        for column in range(3):
            via("Via4", edge + 1.3 + 0.45 * column, bottom[0] + 0.3 + 0.45 * line)
    tracks.extend([(bottom_net, bottom[0] + 0.3, None, None), (bottom_net, bottom[1] - 0.3, None, None)])


mim_x = 0.6
band_right = mim_x + CAPACITOR + PAD_WIDTH + 1.0
floor = max(box.top for box in row_boxes if box.left < band_right) + 1.0
draw_mim(mim_x, floor, CAPACITOR, *CAPACITOR_ENDS, floor + CAPACITOR / 2 - 1.0, floor + 0.3)

# Tracks on Metal2 and trunks on Metal3. Every port trunk reaches down to the lowest track, so the
# level above can run it straight out of the cell's bottom edge.

spans = {}
for net, height, left, right in tracks:
    if right is not None:
        rect("Metal2", left, height - TRACK_WIDTH / 2, right, height + TRACK_WIDTH / 2)
        continue
    spans.setdefault(net, []).append(height)
    if left is None:
        continue
    rect("Metal2", left, height - TRACK_WIDTH / 2, trunk_x[net] + TRUNK_WIDTH / 2, height + TRACK_WIDTH / 2)
    via("Via2", trunk_x[net], height)
bottom = min(min(heights) for heights in spans.values())
for net, heights in spans.items():
    x = trunk_x[net]
    low = bottom if net in PORTS else min(heights)
    rect("Metal3", x - TRUNK_WIDTH / 2, low - 0.3, x + TRUNK_WIDTH / 2, max(heights) + 0.3)
for net in PORTS:
    if net not in spans:
        raise ValueError(f"port {net} has no wiring")
    canvas.label("Metal3.label", net, trunk_x[net], (bottom + max(spans[net])) / 2)

canvas.write()
