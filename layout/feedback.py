# Draws the feedback network from the SG13_dev PCells into build/gds/feedback.gds.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import PAD_WIDTH, RESISTOR_END, Canvas, seg_terminals, seg_width, um  # noqa: E402

# rppd unit, um
UNIT_WIDTH = 1.0
UNIT_LENGTH = 19.2
UNIT_PITCH = 2.0
UNITS = 24
# Metal1 heads of the PCell, from the body's lower end. Its implant reaches 0.61 um past the body.
HEADS = {"bottom": (-0.43, -0.13), "top": (UNIT_LENGTH + 0.13, UNIT_LENGTH + 0.43)}

# Array positions from the driven end to IN, with a dummy at each end. R10 takes the middle and
# both halves of R100 run towards it, so the two IN heads are neighbours.
CHAINS = [
    ("F100", "r1", [22, 21, 20, 19, 18, 17, 16, 15, 14, 13, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10]),
    ("F10", "r2", [12, 11]),
]
DUMMIES = [0, UNITS - 1]
# Tracks under the array, nearest first. IN goes last, so only F10 runs beside it.
ARRAY_TRACKS = ["F100", "r1j", "F10", "IN"]

# cap_cmim side in um, top plate and bottom plate
CAPACITORS = {"XC2": (40.9, "F10", "IN"), "XC1": (26.0, "F100", "IN")}


def mos(kind, width, length, columns, gates):
    gates = gates if isinstance(gates, list) else [gates] * (len(columns) - 1)
    return {"kind": kind, "width": width, "length": length, "columns": columns, "gates": gates}


# Finger width and length in um, contact columns left to right. The 100 kOhm gates sit next to
# the trunks, which keeps the F100 tracks short.
NMOS_ROW = [
    mos("nmos", 1.0, 0.13, ["RANGEB", "VSS", "RANGEI"], ["RANGE", "RANGEB"]),  # XIN1 XIN2
    mos("nmos", 4.0, 1.0, ["F10", "OTA_OUT", "F10"], "RANGEI"),  # XF2N
    mos("nmos", 2.0, 1.0, ["F10", "SENSE"], "RANGEI"),  # XS2N
    mos("nmos", 2.0, 1.0, ["OTA_OUT", "F100", "SENSE"], "RANGEB"),  # XF1N XS1N
]
PMOS_ROW = [
    mos("pmos", 2.0, 0.13, ["RANGEB", "VDD", "RANGEI"], ["RANGE", "RANGEB"]),  # XIP1 XIP2
    mos("pmos", 4.0, 1.0, ["SENSE"] + ["F10", "OTA_OUT"] * 4 + ["F10", "SENSE"], "RANGEB"),  # XS2P XF2P
    mos("pmos", 4.0, 1.0, ["SENSE", "F100", "OTA_OUT", "F100", "SENSE"], "RANGEI"),  # XS1P XF1P
]
# Tracks from the devices out. The idle range's feedback node follows IN while its PMOS gate line
# sits at VDD, so F10 runs only beside the devices and RANGEI, and F100 beside RANGEB and VSS
# (in the PMOS row, where its track is short, beside the well tie).
ROWS = [
    {"segments": NMOS_ROW, "above": ["F10", "RANGEI", "OTA_OUT", "SENSE", "RANGEB", "F100", "VSS"]},
    {"segments": PMOS_ROW, "above": ["F10", "RANGEI", "OTA_OUT", "SENSE", "RANGEB", "F100"], "well": "VDD", "gap": 1.2},
]

PORTS = ["VDD", "VSS", "OTA_OUT", "IN", "SENSE", "RANGE"]
# IN goes nearest the devices, so no other net's track or bar crosses it. RANGE runs the full
# height between F100 and F10.
TRUNK_ORDER = ["IN", "VSS", "F100", "RANGE", "F10", "RANGEI", "RANGEB", "SENSE", "OTA_OUT", "VDD"]

# Drawing pitches in um
SEGMENT_GAP = 1.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.38
TRUNK_PITCH = 1.0
ROW_GAP = 0.8
MIM_GAP = 2.0
TAPS_HEIGHT = 4.4

canvas = Canvas("feedback")
rect, stub, pcell = canvas.rect, canvas.stub, canvas.pcell
tracks = []


# Resistor heads: the net at each end of every position

heads = {}
for start, prefix, positions in CHAINS:
    nets = [start] + [f"{prefix}{chr(ord('a') + index)}" for index in range(len(positions) - 1)] + ["IN"]
    side = "bottom"
    for index, position in enumerate(positions):
        other = "top" if side == "bottom" else "bottom"
        heads[position, side], heads[position, other] = nets[index], nets[index + 1]
        side = other
for position in DUMMIES:
    heads[position, "bottom"] = heads[position, "top"] = "VSS"

# Neighbouring heads on one net are strapped on Metal1. A net whose heads stay apart, or that
# leaves the array, gets one stub for each strapped group.
groups = {}
for side in ("bottom", "top"):
    for position in range(UNITS):
        if position in DUMMIES:
            continue
        runs = groups.setdefault((side, heads[position, side]), [])
        if runs and runs[-1][-1] == position - 1:
            runs[-1].append(position)
        else:
            runs.append([position])
array_routed = {key: runs for key, runs in groups.items() if len(runs) > 1 or key[1] in TRUNK_ORDER}
if any(side == "top" for side, _ in array_routed) or set(array_routed) != {("bottom", net) for net in ARRAY_TRACKS}:
    raise ValueError(f"array terminals differ from the planned tracks: {sorted(array_routed)}")


# Extents

def row_width(row):
    return sum(seg_width(seg) for seg in row["segments"]) + SEGMENT_GAP * (len(row["segments"]) - 1)


mim_x, x = {}, 0.6
for name, (side, _, _) in CAPACITORS.items():
    mim_x[name] = x
    x += side + MIM_GAP
# dummy ties run 0.6 um outside the end units
array_width = (UNITS - 1) * UNIT_PITCH + UNIT_WIDTH + 1.5
cell_width = max(x - MIM_GAP + PAD_WIDTH + 1.0, array_width, *(row_width(row) for row in ROWS))
trunk_x = {net: cell_width + 1.5 + TRUNK_PITCH * index for index, net in enumerate(TRUNK_ORDER)}


# Capacitors side by side, bottoms level, the tallest on the left with its top plate tapped above
# the next one. The last one has both taps near its top, which keeps the IN trunk short. The
# bottom plates are both IN and merge on Metal5 across the gap.

def draw_mim(x, y, side, top_net, bottom_net, plate_y, bottom_y):
    if bottom_net is None:
        taps = canvas.mim(x, y, side, plate_y, trunk_x[top_net])
    else:
        taps = canvas.mim(x, y, side, plate_y, trunk_x[top_net], bottom_y, trunk_x[bottom_net])
    for net, heights in zip((top_net, bottom_net), taps):
        tracks.extend((net, height, None) for height in heights)


names = list(CAPACITORS)
base = 0.6
for index, name in enumerate(names):
    side, top_net, bottom_net = CAPACITORS[name]
    high = base + side
    last = index == len(names) - 1
    draw_mim(mim_x[name], base, side, top_net, bottom_net if last else None, high - 2.6, high - TAPS_HEIGHT)
for left, right in zip(names, names[1:]):
    rect("Metal5", mim_x[left] + CAPACITORS[left][0], base - 0.6, mim_x[right], base + CAPACITORS[right][0] + 0.6)
mim_top = base + max(side for side, _, _ in CAPACITORS.values()) + 0.6


# Resistor array above the capacitors, right end at the trunks, every unit upright

array_left = cell_width - array_width + 0.75


def unit_x(position):
    return array_left + UNIT_PITCH * position


# Each track under the array takes the level nearest the heads where it overlaps no other.
levels = []
for net in ARRAY_TRACKS:
    runs = array_routed["bottom", net]
    start = unit_x(runs[0][0])
    end = trunk_x[net] if net in trunk_x else unit_x(runs[-1][-1]) + UNIT_WIDTH
    level = 0
    while any(other == level and start < other_end + 1.0 and other_start < end + 1.0 for other, other_start, other_end in levels):
        level += 1
    levels.append((level, start, end))
track_height = {net: -0.95 - TRACK_PITCH * level for net, (level, _, _) in zip(ARRAY_TRACKS, levels)}
y0 = mim_top + ROW_GAP - min(track_height.values()) + TRACK_WIDTH / 2

for position in range(UNITS):
    pcell("rppd", unit_x(position), y0, w=um(UNIT_WIDTH), l=um(UNIT_LENGTH), b="0")
    for side, (low, high) in HEADS.items():
        if position + 1 < UNITS and position not in DUMMIES and heads[position, side] == heads[position + 1, side]:
            rect("Metal1", unit_x(position) + 0.5, y0 + low, unit_x(position + 1) + 0.5, y0 + high)

head_middle = y0 + sum(HEADS["bottom"]) / 2
for net, height in track_height.items():
    stubs = [(unit_x(run[0]) + unit_x(run[-1]) + UNIT_WIDTH) / 2 for run in array_routed["bottom", net]]
    for x in stubs:
        stub(x, head_middle, y0 + height)
    if net in trunk_x:
        tracks.append((net, y0 + height, min(stubs) - 0.3))
    else:
        rect("Metal2", min(stubs) - 0.3, y0 + height - TRACK_WIDTH / 2, max(stubs) + 0.3, y0 + height + TRACK_WIDTH / 2)

# Substrate tie above the array. Each dummy is tied to it by a Metal1 line just past its outer
# side, which joins both heads.
tap_y = y0 + UNIT_LENGTH + RESISTOR_END + 1.0
tap_left = array_left - 1.5
tracks.append(("VSS", canvas.tap("ptap1", tap_left, tap_y, cell_width - tap_left), tap_left + 0.2))
for position, outside in ((DUMMIES[0], -0.6), (DUMMIES[1], UNIT_WIDTH + 0.6)):
    line = unit_x(position) + outside
    middle = unit_x(position) + UNIT_WIDTH / 2
    rect("Metal1", line - 0.15, y0 + HEADS["bottom"][0], line + 0.15, tap_y + 0.5)
    for low, high in HEADS.values():
        rect("Metal1", min(line, middle), y0 + low, max(line, middle), y0 + high)
y_top = tap_y + 1.03


# Transistor rows above the tie, right end at the trunks

def plan(row):
    """Track heights from the row's active edge, keyed by side and net, and the row's extent."""
    counts = {}
    for seg in row["segments"]:
        for net, _, _, side in seg_terminals(seg):
            counts[side, net] = counts.get((side, net), 0) + 1
    well = row.get("well")
    below = sorted((key for key in counts if key[0] == "down"), key=lambda key: -counts[key])
    above = [("up", net) for net in row["above"]]
    if set(above) | {("up", well)} != {key for key in counts if key[0] == "up"} | {("up", well)}:
        raise ValueError(f"row tracks {row['above']} differ from its columns")
    device_top = max(seg["width"] for seg in row["segments"]) + 0.18
    heights = {key: -0.35 - TRACK_PITCH * index for index, key in enumerate(below)}
    heights |= {key: device_top + 0.55 + TRACK_PITCH * index for index, key in enumerate(above)}
    if well:
        heights["up", well] = device_top + 0.55 + TRACK_PITCH * (len(above) - 1) + 1.2
    low = min(height - TRACK_WIDTH / 2 for height in heights.values())
    high = max(height + (0.74 if key == ("up", well) else TRACK_WIDTH / 2) for key, height in heights.items())
    return heights, (min(low, -0.31) if well else low), high


for row in ROWS:
    heights, low, high = plan(row)
    well = row.get("well")
    width = row_width(row)
    left = cell_width - width
    y = y_top + row.get("gap", ROW_GAP) - low
    lefts = {}
    x = left
    for seg in row["segments"]:
        canvas.fingers(seg["kind"], seg["width"], seg["length"], seg["gates"], x, y)
        for net, tx, ty, side in seg_terminals(seg):
            if (side, net) == ("up", well):
                rect("Metal1", x + tx - 0.08, y + ty, x + tx + 0.08, y + heights[side, net])
            else:
                stub(x + tx, y + ty, y + heights[side, net])
                lefts[side, net] = min(lefts.get((side, net), x + tx), x + tx)
        x += seg_width(seg) + SEGMENT_GAP
    for key, start in lefts.items():
        tracks.append((key[1], y + heights[key], start - 0.3))
    if well:
        width = max(width, 4.0)
        left = cell_width - width
        tracks.append((well, canvas.tap("ntap1", left, y + heights["up", well] - 0.5, width), left + 0.2))
        rect("NWell", left - 0.31, y - 0.31, cell_width + 0.31, y + heights["up", well] + 0.74)
    y_top = y + high


# Tracks on Metal2 and trunks on Metal3

if {net for net, _, _ in tracks} != set(TRUNK_ORDER):
    raise ValueError(f"trunks without wiring: {sorted(set(TRUNK_ORDER) - {net for net, _, _ in tracks})}")
canvas.trunks(tracks, trunk_x, PORTS)
canvas.write()
