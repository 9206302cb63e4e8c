# Draws the buffer cell from the SG13_dev PCells into build/gds/buffer.gds.
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import CONTACT_TO_GATE, PAD_WIDTH, Canvas, seg_height, seg_terminals, seg_width  # noqa: E402

# Device sizes: finger width and length in um, finger count
DEVICES = {
    "M2": ("pmos", 10.0, 0.5, 8),
    "M1": ("nmos", 3.0, 0.3, 8),
    "M3": ("nmos", 3.0, 0.3, 54),
    "ML": ("nmos", 0.5, 3.0, 120),
    "MD": ("nmos", 0.5, 3.0, 1),
    "MR": ("pmos", 0.3, 0.3, 6),
    "M4": ("pmos", 3.4, 0.3, 1),
    "MB": ("nmos", 0.8, 2.0, 12),
    "MS1": ("nmos", 0.8, 2.0, 26),
    "MS2": ("nmos", 0.8, 2.0, 12),
    "MSR": ("nmos", 0.8, 2.0, 12),
    "MBC": ("nmos", 2.0, 0.5, 4),
    "MS1C": ("nmos", 2.0, 0.5, 6),
    "MSB": ("nmos", 3.0, 0.3, 12),
    "MRT": ("nmos", 0.5, 2.0, 1),
}

# rppd width and segment length in um, straight segments in series
RESISTORS = {
    "RB": (0.5, 9.625, 4),
    "RC": (2.0, 15.0, 2),
    "RBT": (0.5, 36.0, 1),
}

# cap_cmim side in um
CAPACITORS = {"CC": 28.5, "CBT": 23.0}

# Drain, gate and source nets. MR is a series stack from VDD to vl with its gates on VSS.
NETS = {
    "M2": ("x", "IN", "OUT"),
    "M1": ("d1", "x", "VSS"),
    "M3": ("VDD", "x", "y"),
    "ML": ("OUT", "vl", "d1"),
    "MD": ("vl", "vl", "VSS"),
    "M4": ("OUT", "y", "VDD"),
    "MB": ("n0", "nb", "VSS"),
    "MS1": ("n1", "nb", "VSS"),
    "MS2": ("y", "nb", "VSS"),
    "MBC": ("nb", "IBIAS", "n0"),
    "MS1C": ("x", "IBIAS", "n1"),
    "MSB": ("x", "g", "VSS"),
    "MSR": ("g", "nb", "VSS"),
    "MRT": ("g", "VDD", "rt1"),
}
RESISTOR_ENDS = {"RB": ("IBIAS", "nb"), "RC": ("x", "c"), "RBT": ("nb", "rt1")}
# top plate first
CAPACITOR_ENDS = {"CC": ("c", "OUT"), "CBT": ("FORCE", "g")}
PORTS = ["VDD", "VSS", "IN", "OUT", "IBIAS", "FORCE"]
# Nets whose wiring load moves the edges, the highest impedance first. The first two in a row take
# its outermost and innermost tracks, where a track has one neighbour.
SENSITIVE = ["x", "g", "d1", "vl", "OUT"]
# each sensitive trunk between nets that run at other heights
TRUNK_ORDER = ["d1", "n1", "OUT", "n0", "vl", "c", "g", "rt1", "FORCE", "IN", "x", "IBIAS", "VDD", "y", "nb", "VSS"]

# Drawing pitches in um
SEGMENT_GAP = 1.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.38
TRUNK_PITCH = 1.0
ROW_GAP = 0.8
# the mirror and limiter rows are folded to this width
ROW_WIDTH = 86.5

canvas = Canvas("buffer")
rect, stub = canvas.rect, canvas.stub


# The PCells draw a finger under 0.3 um without contacts unless it is a multiple of 10 nm, and
# an rppd segment off the 5 nm grid, so such sizes are refused here.
for name, (_, width, length, _) in DEVICES.items():
    if width < 0.3 and round(width * 100, 6) % 1:
        raise ValueError(f"{name}: a finger under 0.3 um must be a multiple of 10 nm")
for name, (_, length, _) in RESISTORS.items():
    if round(length * 200, 6) % 1:
        raise ValueError(f"{name}: segments of {length} um are off the 5 nm grid")


def split(count, parts):
    sizes = sorted((count // parts + (index < count % parts) for index in range(parts)), reverse=True)
    return [size for size in sizes[0::2] + sizes[1::2][::-1] if size]


def span(segments):
    return sum(seg_width(seg) for seg in segments) + SEGMENT_GAP * (len(segments) - 1)


# Row descriptions

def segment(name, count=None):
    kind, width, length, total = DEVICES[name]
    drain, gate, source = NETS[name]
    count = total if count is None else count
    columns = [(source, drain)[index % 2] for index in range(count + 1)]
    return {"name": name, "kind": kind, "width": width, "length": length, "columns": columns, "gates": [gate] * count}


def dummy(like, count=2):
    kind, width, length, _ = DEVICES[like]
    return {"kind": kind, "width": width, "length": length, "columns": ["VSS"] * (count + 1), "gates": ["VSS"] * count}


def stack(name, top_net, bottom_net, gate):
    kind, width, length, count = DEVICES[name]
    inner = [f"{name.lower()}{index}" for index in range(1, count)]
    return {"kind": kind, "width": width, "length": length, "columns": [top_net, *inner, bottom_net], "gates": [gate] * count}


def resistor(name):
    width, length, count = RESISTORS[name]
    return {"name": name, "kind": "rppd", "width": width, "length": length, "count": count, "ends": RESISTOR_ENDS[name]}


def interleave(counts):
    total, placed, order = sum(counts.values()), dict.fromkeys(counts, 0), []
    for step in range(total):
        name = max(counts, key=lambda key: (counts[key] * (step + 1) / total - placed[key], counts[key]))
        placed[name] += 1
        order.append(name)
    return order


def mirror_row(counts):
    # Every finger shares the VSS source and the gate. Drain columns serve two fingers each, so a
    # device with an odd count takes a row end, where its column serves one. The trunk end goes
    # first, which keeps that device's track short.
    names = list(counts)
    odd = [name for name in names if counts[name] % 2]
    if len(odd) > 2:
        raise ValueError(f"more than two mirror devices with odd finger counts in a row: {counts}")
    pairs = interleave({name: counts[name] // 2 for name in names if counts[name] >= 2})
    columns = [NETS[name][0] for name in odd[1:]] + ["VSS"]
    for name in pairs:
        columns += [NETS[name][0], "VSS"]
    columns += [NETS[name][0] for name in odd[:1]]
    kind, width, length, _ = DEVICES[names[0]]
    main = {"kind": kind, "width": width, "length": length, "columns": columns, "gates": [NETS[names[0]][1]] * (len(columns) - 1)}
    return [dummy(names[0]), main, dummy(names[0])]


def mirror_rows(names):
    # Each row holds its share of every device, so each row is interdigitated on its own.
    sizes = {DEVICES[name][1:3] for name in names}
    gates = {NETS[name][1:] for name in names}
    if len(sizes) != 1 or len(gates) != 1:
        raise ValueError(f"mirror fingers differ in size or nets: {names}")
    parts = 1
    while True:
        # the odd fingers left over go to the rows in turn
        counts, offset = [{} for _ in range(parts)], 0
        for name in names:
            total = DEVICES[name][3]
            for part in range(parts):
                counts[part][name] = total // parts + ((part - offset) % parts < total % parts)
            offset += total % parts
        # A row has two ends for devices with odd counts; a finger moved between two rows where
        # a device is odd makes it even in both.
        for part, row in enumerate(counts):
            while sum(row[name] % 2 for name in names) > 2:
                name, other = next((name, other) for name in names for other in range(parts)
                                   if row[name] % 2 and other != part and counts[other][name] % 2)
                row[name], counts[other][name] = row[name] - 1, counts[other][name] + 1
        rows = [mirror_row(row) for row in counts]
        if max(span(row) for row in rows) <= ROW_WIDTH or parts >= min(DEVICES[name][3] for name in names):
            return rows
        parts += 1


def cascode_row(names):
    # The cascodes share only their gate, so each two-finger unit keeps its own diffusion, with the
    # sources outside; an odd finger goes to the end.
    if len({DEVICES[name][1:3] for name in names}) != 1:
        raise ValueError(f"cascode fingers differ in size: {names}")
    units = [segment(name, 2) for name in interleave({name: DEVICES[name][3] // 2 for name in names})]
    units += [segment(name, 1) for name in names if DEVICES[name][3] % 2]
    return [dummy(names[0]), *units, dummy(names[0])]


def centroid_row(small, large):
    # Three groups of the small device between four of the large one, symmetric about the middle
    groups = [segment(large, count) for count in split(DEVICES[large][3], 4)]
    for place, count in zip((1, 3, 5), split(DEVICES[small][3], 3)):
        groups.insert(place, segment(small, count))
    return [dummy(small), *groups, dummy(small)]


def limiter_rows():
    # MD sits in the middle row in the room of a few limiter fingers.
    pitch = DEVICES["ML"][2] + CONTACT_TO_GATE
    room = math.ceil((seg_width(segment("MD")) + 2 * SEGMENT_GAP) / pitch)
    total = DEVICES["ML"][3] + room
    counts = split(total, math.ceil(total / int((ROW_WIDTH - 0.3) / pitch)))
    rows = [[segment("ML", count)] for count in counts]
    middle = len(rows) // 2
    count = counts[middle] - room
    rows[middle] = [segment("ML", count // 2), segment("MD"), segment("ML", count - count // 2)]
    # MRT, of the limiter's finger width, in the room left of the shortest row
    shortest = min(range(len(rows)), key=lambda index: span(rows[index]))
    rows[shortest] = [segment("MRT"), *rows[shortest]]
    return rows


# Rows bottom up; the capacitors sit left of the short rows at the top.
ROWS = [
    {"tap": "VSS"},
    *({"segments": row} for row in mirror_rows(["MB", "MS1", "MS2", "MSR"])),
    {"segments": centroid_row("M1", "M3") + cascode_row(["MBC", "MS1C"]) + [segment("MSB")]},
    {"tap": "VSS"},
    *({"segments": row} for row in limiter_rows()),
    {"tap": "VSS"},
    {"segments": [resistor("RB"), resistor("RBT"), resistor("RC")]},
    {"segments": [stack("MR", "VDD", "vl", "VSS"), segment("M4")], "well": "VDD", "gap": 1.2},
    {"segments": [segment("M2")], "well": "OUT", "gap": 2.4},
]


# Terminals and extents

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
routed |= {net for ends in CAPACITOR_ENDS.values() for net in ends}

# Rows end at the trunks, so a short row gets short tracks.
cell_width = max(row["width"] for row in ROWS)
for row in ROWS:
    row["left"] = cell_width - row["width"] if "segments" in row else 0.0
    for seg in row.get("segments", []):
        seg["x"] += row["left"]
trunk_x = {net: cell_width + 1.5 + TRUNK_PITCH * index for index, net in enumerate(TRUNK_ORDER)}
missing = routed - set(trunk_x)
if missing:
    raise ValueError(f"nets without a trunk: {sorted(missing)}")
tracks = []


def outward(keys):
    """Track order from the devices out, with sensitive nets first and last."""
    sensitive = sorted((key for key in keys if key[1] in SENSITIVE), key=lambda key: SENSITIVE.index(key[1]))
    return sensitive[1:2] + sensitive[2:] + [key for key in keys if key[1] not in SENSITIVE] + sensitive[:1]


def plan(row):
    """Track heights from the row's active edge, keyed by side and net, and the row's extent."""
    segments = row.get("segments", [])
    counts = {}
    for seg in segments:
        for net, _, _, side in seg_terminals(seg):
            if net in routed:
                counts[side, net] = counts.get((side, net), 0) + 1
    well = row.get("well")
    below = sorted((key for key in counts if key[0] == "down"), key=lambda key: -counts[key])
    above = sorted(key for key in counts if key[0] == "up" and key[1] != well)
    below = below[:1] + outward(below[1:])
    above = outward(above)
    has_gates = any(seg["kind"] != "rppd" for seg in segments)
    device_top = max(seg_height(seg) for seg in segments)
    heights = {key: (-0.35 if has_gates else -0.55) - TRACK_PITCH * index for index, key in enumerate(below)}
    heights |= {key: device_top + 0.55 + TRACK_PITCH * index for index, key in enumerate(above)}
    if well:
        heights["up", well] = device_top + 0.55 + TRACK_PITCH * (len(above) - 1) + 1.2
    low = min([-0.5] + [height - TRACK_WIDTH / 2 for height in heights.values()])
    high = max([device_top] + [height + (0.74 if key == ("up", well) else TRACK_WIDTH / 2) for key, height in heights.items()])
    return heights, (min(low, -0.31) if well else low), high


def draw_tap(kind, net, left, y, width):
    tracks.append((net, canvas.tap(kind, left, y, width), left + 0.2))


# Rows, bottom up

y_top, row_boxes = 0.0, []
for row in ROWS:
    if "tap" in row:
        y = y_top + ROW_GAP
        draw_tap("ptap1", row["tap"], 0.0, y, cell_width)
        y_top = y + 1.03
        row_boxes.append(db.DBox(0.0, y, cell_width, y_top))
        continue
    heights, low, high = plan(row)
    well = row.get("well")
    y = y_top + row.get("gap", ROW_GAP) - low
    lefts = {}
    for seg in row["segments"]:
        canvas.segment(seg, seg["x"], y)
        for net, tx, ty, side in seg_terminals(seg):
            x = seg["x"] + tx
            if (side, net) not in heights and side == "up":
                # An unwired inner column of a stack is lengthened to the minimum Metal1 area.
                rect("Metal1", x - 0.08, y, x + 0.08, y + max(seg["width"], 0.6))
            elif (side, net) == ("up", well):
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
    row_boxes.append(db.DBox(row["left"] - 1.0, y + low, cell_width, y_top))

# Capacitors side by side in the top left corner, the largest first, each tapped on Metal4 to the
# right: the top plate through TopMetal1 and Metal5, the bottom plate through Metal5. A capacitor
# with lower ones to its right has both taps near its top, above their plates; the last one has
# them apart, which keeps its two bars from coupling.

MIM_GAP = 6.9
TAPS_HEIGHT = 4.4


def draw_mim(x, y, side, top_net, bottom_net, plate_y, bottom_y):
    taps = canvas.mim(x, y, side, plate_y, trunk_x[top_net], bottom_y, trunk_x[bottom_net])
    for net, heights in zip((top_net, bottom_net), taps):
        tracks.extend((net, height, None) for height in heights)


order = sorted(CAPACITORS, key=lambda name: -CAPACITORS[name])
mim_x, x = {}, 0.6
for name in order:
    mim_x[name] = x
    x += CAPACITORS[name] + MIM_GAP
band_right = x - MIM_GAP + PAD_WIDTH + 1.0
floor = max(box.top for box in row_boxes if box.left < band_right) + 1.0
for index, name in enumerate(order):
    side = CAPACITORS[name]
    lower = [CAPACITORS[other] for other in order[index + 1:]]
    if lower:
        high = max(floor + side, floor + max(lower) + 0.9 + TAPS_HEIGHT)
        taps = (high - 2.6, high - TAPS_HEIGHT)
    else:
        high = floor + side
        taps = (high - side / 2 - 1.0, high - side + 0.3)
    draw_mim(mim_x[name], high - side, side, *CAPACITOR_ENDS[name], *taps)

# Tracks on Metal2 and trunks on Metal3

canvas.trunks(tracks, trunk_x, PORTS)
canvas.write()
