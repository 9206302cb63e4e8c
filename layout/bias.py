# Draws the bias cell from the SG13_dev PCells into build/gds/bias.gds.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import TRACK_WIDTH, TRUNK_WIDTH, Canvas, seg_height, seg_terminals, seg_width, um  # noqa: E402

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

# XRJ lies flat at the end of the NMOS mirror row, one PCell segment.
XRJ = {"kind": "rppd", "width": 2.0, "length": 2.0, "count": 1, "ends": ("IREF", "VBNC")}

# XRC and XRPC stand upright side by side, each cut into equal segments in series (rppd width and
# length in um, segments, ends). Every extra segment adds the resistance of two contact heads
# (140 Ohm at 0.5 um), which is why XRC keeps two. Its 10 uA then lifts VBNC by about 1.4 mV
# above the schematic's.
CHAINS = {
    "XRC": (0.5, 38.0, 2, ("IREF", "VBN")),
    "XRPC": (0.5, 76.0, 4, ("pc2", "VBPC")),
}
# lower Metal1 head of an upright rppd, and the implant's reach past the body, in um
HEAD_BOTTOM = (-0.43, -0.13)
HEAD_REACH = 0.61
# 0.45 um of SalBlock between neighbours (Sal.b asks 0.42)
CHAIN_PITCH = 1.35

# cap_cmim side in um; bottom up, top plate first
MIM_SIDE = 10.0
CAPACITORS = [("CBN", "VBN", "VSS"), ("CBNC", "VBNC", "VSS"), ("CBP", "VDD", "VBP"), ("CBPC", "VDD", "VBPC")]

PORTS = ["VDD", "VSS", "IREF", "VBN", "VBNC", "VBP", "VBPC", "IBUF"]
# rails outermost, VBN and VBP each beside the rail it is bypassed to
TRUNK_ORDER = ["VSS", "VBN", "n0", "VBNC", "IREF", "n1", "VBPC", "pc2", "IBUF", "p4", "p1", "VBP", "VDD"]

# Drawing pitches in um. Neighbouring PMOS segments must either sit 0.36 um apart or less, where
# their pSD merges, or 0.67 um apart or more (pSD.b). The rows take 0.3 um.
SEGMENT_GAP = 0.3
XRJ_GAP = 1.0
TRACK_PITCH = 0.8
TRUNK_PITCH = 0.85
ROW_GAP = 0.8
WELL_GAP = 1.2

canvas = Canvas("bias")
rect, square, via, stub, pcell = canvas.rect, canvas.square, canvas.via, canvas.stub, canvas.pcell


# Segments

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


def chain_segments():
    """Upright rppd segments left to right: (width, length, place in its chain), and the chains' ends."""
    segments, ends = [], []
    for name, (width, length, count, (first, last)) in CHAINS.items():
        # both ends must come out at the lower heads
        if count % 2:
            raise ValueError(f"{name} needs an even number of segments")
        start = len(segments)
        segments += [(width, length / count, step) for step in range(count)]
        ends += [(first, start), (last, start + count - 1)]
    return segments, ends


# Floorplan. The NMOS mirror row runs across the bottom over the substrate tie, and the PMOS
# mirror row across the top under its well tie. Between them the cascode rows and the upright
# resistors stand in a narrow column on the left, and the capacitors are stacked between that
# column and the trunks, over the column's tracks.

MIRROR_N = {"segments": [dummy("MN0", "VSS"), pair("MN0", "MN1"), dummy("MN0", "VSS"), device("MN3"), XRJ]}
CASCODE_N = {"segments": [dummy("MNC0", "VSS"), device("MNC0", flip=True), device("MNC1"), dummy("MNC0", "VSS")]}
CASCODE_P = {"segments": [dummy("MPC1", "VDD"), device("MPC1", flip=True), device("MPC4"), dummy("MPC1", "VDD")], "well": "VDD"}
MIRROR_P = {"segments": [dummy("MP1", "VDD"), pair("MP1", "MP4"), dummy("MP1", "VDD"), device("MP3")], "well": "VDD", "tie": True}
SEGMENT_ROWS = [MIRROR_N, CASCODE_N, CASCODE_P, MIRROR_P]

# row offsets keep the well edge and the tracks' starts at x >= 0
WELL_EDGE = 0.31
for row in SEGMENT_ROWS:
    x = row["left"] = WELL_EDGE if "well" in row else 0.15
    for seg in row["segments"]:
        x += XRJ_GAP - SEGMENT_GAP if seg["kind"] == "rppd" else 0.0
        seg["x"] = x
        x += seg_width(seg) + SEGMENT_GAP
    row["right"] = x - SEGMENT_GAP

CHAIN_SEGMENTS, CHAIN_ENDS = chain_segments()
chain_width = (len(CHAIN_SEGMENTS) - 1) * CHAIN_PITCH + CHAIN_SEGMENTS[-1][0] + 0.4
column_width = max(CASCODE_N["right"], CASCODE_P["right"], chain_width)
# plates clear of the well edge
mim_left = column_width + 0.31
plate = MIM_SIDE + 1.2
cell_width = max(mim_left + plate, MIRROR_N["right"], MIRROR_P["right"])
trunk_x = {net: cell_width + 0.4 + TRUNK_WIDTH / 2 + TRUNK_PITCH * index for index, net in enumerate(TRUNK_ORDER)}

terminal_nets = {}
for row in SEGMENT_ROWS:
    for seg in row["segments"]:
        for net, *_ in seg_terminals(seg):
            terminal_nets[net] = terminal_nets.get(net, 0) + 1
for net, _ in CHAIN_ENDS:
    terminal_nets[net] = terminal_nets.get(net, 0) + 1
routed = {net for net, count in terminal_nets.items() if count > 1} | set(PORTS)
missing = routed - set(trunk_x)
if missing:
    raise ValueError(f"nets without a trunk: {sorted(missing)}")
tracks = []


def plan(row):
    """Track heights from the row's active edge, keyed by side and net, and the row's extent."""
    counts = {}
    for seg in row["segments"]:
        for net, _, _, side in seg_terminals(seg):
            counts[side, net] = counts.get((side, net), 0) + 1
    tie = row.get("well") if row.get("tie") else None
    below = sorted((key for key in counts if key[0] == "down"), key=lambda key: (-counts[key], key[1]))
    above = sorted(key for key in counts if key[0] == "up" and key[1] != tie)
    device_top = max(seg_height(seg) for seg in row["segments"])
    heights = {key: -0.35 - TRACK_PITCH * index for index, key in enumerate(below)}
    heights |= {key: device_top + 0.55 + TRACK_PITCH * index for index, key in enumerate(above)}
    if tie:
        heights["up", tie] = device_top + 0.55 + TRACK_PITCH * (len(above) - 1) + 1.2
    low = min([-0.5] + [height - TRACK_WIDTH / 2 for height in heights.values()])
    high = max([device_top] + [height + (0.74 if key == ("up", tie) else TRACK_WIDTH / 2) for key, height in heights.items()])
    row.update(heights=heights, low=min(low, -0.31) if row.get("well") else low, high=high, top=device_top)


for row in SEGMENT_ROWS:
    plan(row)

# The first track sits 0.9 um under the heads: any closer and the Metal1 between a head and its
# landing pad is a notch under 0.18 um (M1.b).
chain_nets = sorted({net for net, _ in CHAIN_ENDS})
chain_heights = {net: -0.9 - TRACK_PITCH * index for index, net in enumerate(chain_nets)}
chain_low = min(chain_heights.values()) - TRACK_WIDTH / 2
chain_high = CHAIN_SEGMENTS[0][1] + HEAD_REACH


# Heights. The capacitor stack sets the distance between the two mirror rows, with a 3 um gap
# under each plate for its taps and 0.5 um to the devices above and below.

MIM_GAP = 3.0
TIE_HEIGHT = 1.0

tie_y = 0.03
MIRROR_N["y"] = tie_y + TIE_HEIGHT + ROW_GAP - MIRROR_N["low"]
CASCODE_N["y"] = MIRROR_N["y"] + MIRROR_N["high"] + ROW_GAP - CASCODE_N["low"]
chain_y = CASCODE_N["y"] + CASCODE_N["high"] + ROW_GAP - chain_low
stack_bottom = MIRROR_N["y"] + MIRROR_N["top"] + 0.5
stack_top = stack_bottom + len(CAPACITORS) * (MIM_GAP + plate)

# The cascode PMOS row sits under the mirror row in the same well and gets a tie strip of its own
# below it, because the upper tie alone would leave its lowest P+ 20.1 um away (LU.a).
column_top = chain_y + chain_high + WELL_GAP + 0.31 + TIE_HEIGHT + 0.3
column_top += -CASCODE_P["low"] + CASCODE_P["high"] + ROW_GAP - MIRROR_P["low"]
MIRROR_P["y"] = max(stack_top + 0.5, column_top)
CASCODE_P["y"] = MIRROR_P["y"] + MIRROR_P["low"] - ROW_GAP - CASCODE_P["high"]
lower_tie_y = CASCODE_P["y"] + CASCODE_P["low"] - 0.3 - TIE_HEIGHT


# Segment rows

def draw_row(row):
    y, heights, tie = row["y"], row["heights"], row.get("well") if row.get("tie") else None
    ends = {}
    for seg in row["segments"]:
        canvas.segment(seg, seg["x"], y)
        for net, tx, ty, side in seg_terminals(seg):
            x = seg["x"] + tx
            if (side, net) == ("up", tie):
                rect("Metal1", x - 0.08, y + ty, x + 0.08, y + heights[side, net])
                continue
            stub(x, y + ty, y + heights[side, net])
            ends[side, net] = min(ends.get((side, net), x), x)
    for (side, net), left in ends.items():
        if net in routed:
            tracks.append((net, y + heights[side, net], left - 0.3))
    if tie:
        width = max(row["right"] - row["left"], 4.0)
        tracks.append((tie, canvas.tap("ntap1", row["left"], y + heights["up", tie] - 0.5, width), row["left"] + 0.2))


# the tie's implant reaches 0.03 um past its diffusion
tracks.append(("VSS", canvas.tap("ptap1", 0.03, tie_y, cell_width - 0.06), 0.23))
for row in SEGMENT_ROWS:
    draw_row(row)

# one well for both PMOS rows, tied at both ends
tie_width = max(CASCODE_P["right"] - CASCODE_P["left"], 4.0)
tracks.append(("VDD", canvas.tap("ntap1", WELL_EDGE, lower_tie_y, tie_width), WELL_EDGE + 0.2))
well_top = MIRROR_P["y"] + MIRROR_P["heights"]["up", "VDD"] + 0.74
rect("NWell", 0.0, lower_tie_y - 0.31, WELL_EDGE + tie_width + 0.31, MIRROR_P["y"])
rect("NWell", 0.0, MIRROR_P["y"] - 0.31, MIRROR_P["right"] + 0.31, well_top)


# Upright resistors, each chain joined by Metal1 at alternate ends

lefts = [0.2 + CHAIN_PITCH * index for index in range(len(CHAIN_SEGMENTS))]
for index, (width, length, step) in enumerate(CHAIN_SEGMENTS):
    pcell("rppd", lefts[index], chain_y, w=um(width), l=um(length), b="0")
    if step:
        low, high = (length + 0.13, length + 0.43) if step % 2 else HEAD_BOTTOM
        rect("Metal1", lefts[index - 1] + 0.02, chain_y + low, lefts[index] + width - 0.02, chain_y + high)

chain_lefts = {}
for net, index in CHAIN_ENDS:
    x = lefts[index] + CHAIN_SEGMENTS[index][0] / 2
    stub(x, chain_y + sum(HEAD_BOTTOM) / 2, chain_y + chain_heights[net])
    chain_lefts[net] = min(chain_lefts.get(net, x), x)
for net, left in chain_lefts.items():
    tracks.append((net, chain_y + chain_heights[net], left - 0.3))


# Capacitors stacked left of the trunks. Both taps of a plate sit in the gap under it. The bottom
# plate drops a Metal5 tab, the top plate runs TopMetal1 down to a Metal5 island, and each lands
# on a Metal4 bar that runs right to its trunk. The gap is set by TopMetal1, which must keep
# 1.64 um off the capacitor below (TM1.b).

def draw_mim(bottom, top_net, bottom_net):
    gap = bottom - MIM_GAP
    pcell("cmim", mim_left + 0.6, bottom + 0.6, w=um(MIM_SIDE), l=um(MIM_SIDE))
    # A TopMetal1 tab that reached past the PCell's own, which ends 0.04 um beyond the MIM, would
    # leave a sliver under 1.64 um (TM1.a).
    island_x = mim_left + plate - 1.6
    tab_x = island_x - 2.0

    # top plate
    rect("TopMetal1", island_x - 0.82, gap + 1.32, island_x + 0.82, bottom + 1.2)
    square("TopVia1", island_x, gap + 1.95, 0.21)
    rect("Metal5", island_x - 0.4, gap + 0.45, island_x + 0.4, gap + 2.4)

    # bottom plate
    rect("Metal5", tab_x - 0.4, gap + 1.45, tab_x + 0.4, bottom + 0.3)

    for net, x, level in ((top_net, island_x, gap + 0.8), (bottom_net, tab_x, gap + 1.8)):
        rect("Metal4", x - 0.4, level - 0.35, trunk_x[net] + TRUNK_WIDTH / 2, level + 0.35)
        for offset in (-0.205, 0.205):
            via("Via4", x + offset, level)
            via("Via3", trunk_x[net], level + offset)
            tracks.append((net, level + offset, None))


for index, (_, top_net, bottom_net) in enumerate(CAPACITORS):
    draw_mim(stack_bottom + MIM_GAP + index * (MIM_GAP + plate), top_net, bottom_net)

# Tracks on Metal2 and trunks on Metal3

canvas.trunks(tracks, trunk_x, PORTS)
canvas.write()
