# Places the four drawn blocks of the channel in a row and wires them through a channel below.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import BUILD, Canvas  # noqa: E402

# Left to right. The feedback network is mirrored so that its trunks face the OTA's, which keeps
# the summing node IN and OTA_OUT a few um long.
BLOCKS = [("bias", False), ("ota", False), ("feedback", True), ("buffer", False)]
BLOCK_GAP = 6.0

# block port to channel net; VDD and VSS keep their names
NETS = {
    "bias": {"IREF": "IREF", "VBN": "VBN", "VBNC": "VBNC", "VBP": "VBP", "VBPC": "VBPC", "IBUF": "IBUF"},
    "ota": {"INP": "VREF", "INN": "IN", "OUT": "OTA_OUT", "VBN": "VBN", "VBNC": "VBNC", "VBP": "VBP", "VBPC": "VBPC"},
    "feedback": {"OTA_OUT": "OTA_OUT", "IN": "IN", "SENSE": "SENSE", "RANGE": "RANGE"},
    "buffer": {"IN": "SENSE", "OUT": "OUT", "IBIAS": "IBUF", "FORCE": "OTA_OUT"},
}
PORTS = ["VDD", "VSS", "IN", "VREF", "IREF", "RANGE", "OUT"]

# Channel tracks from the blocks down. IN runs first and short, between the OTA's and the
# feedback network's trunks, with the quiet VREF beside it and VDD far below. The drops that cross
# IN there overlap it by 0.5 um2 each. VSS runs last, over its substrate ties.
TRACKS = ["IN", "VREF", "OTA_OUT", "SENSE", "RANGE", "IREF", "VBN", "VBNC", "IBUF", "VBP", "VBPC", "VDD", "OUT", "VSS"]
WIDTH = {"VDD": 4.0, "VSS": 4.0}
TRACK_WIDTH = 0.8
TRACK_SPACE = 1.2
CHANNEL_TOP = -2.0
# the external ports reach past the blocks' left end
PORT_REACH = 4.0

canvas = Canvas("risefalltia")
layout = canvas.layout
options = db.LoadLayoutOptions()
options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
metal3 = layout.layer(30, 0)
label3 = layout.layer(30, 25)


def trunk_ends(cell):
    """Each labelled port's trunk: name to (x, bottom, width), in the block's own coordinates."""
    trunks = {}
    for text in cell.shapes(label3).each():
        point = text.text.trans.disp
        hits = [shape.box for shape in cell.shapes(metal3).each() if shape.is_box() and shape.box.contains(point)]
        if len(hits) != 1:
            raise ValueError(f"{cell.name}: port {text.text.string} is not on one Metal3 trunk")
        box = hits[0]
        trunks[text.text.string] = (box.center().x * layout.dbu, box.bottom * layout.dbu, box.width() * layout.dbu)
    return trunks


# Blocks, bottoms on y = 0. The blocks' own port labels are removed, since "IN" and "OUT" name
# different nets in different blocks; the top labels its own ports.

drops, x = [], 0.0
for name, mirrored in BLOCKS:
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(os.path.join(BUILD, f"{name}.gds"), options)
    cell = next(cell for cell in layout.each_cell() if cell.cell_index() not in before and cell.name.split("$")[0] == name)
    trunks = trunk_ends(cell)
    missing = set(NETS[name]) | {"VDD", "VSS"}
    missing -= set(trunks)
    if missing:
        raise ValueError(f"{name}: ports without a trunk: {sorted(missing)}")
    cell.clear(label3)
    box = cell.dbbox()
    if mirrored:
        trans = db.DTrans(db.DTrans.M90, x + box.right, -box.bottom)
    else:
        trans = db.DTrans(x - box.left, -box.bottom)
    canvas.top.insert(db.DCellInstArray(cell.cell_index(), trans))
    for port, (tx, bottom, width) in trunks.items():
        point = trans * db.DPoint(tx, bottom)
        drops.append((NETS[name].get(port, port), point.x, point.y, width))
    x += box.width() + BLOCK_GAP
right = x - BLOCK_GAP

# Channel tracks on Metal4, each from its leftmost drop to its rightmost; ports reach the left end.

heights, y = {}, CHANNEL_TOP
for net in TRACKS:
    width = WIDTH.get(net, TRACK_WIDTH)
    heights[net] = y - width / 2
    y -= width + TRACK_SPACE
used = {net for net, *_ in drops}
if used - set(TRACKS):
    raise ValueError(f"nets without a channel track: {sorted(used - set(TRACKS))}")

for net in TRACKS:
    xs = [drop_x for drop_net, drop_x, _, _ in drops if drop_net == net]
    if not xs:
        raise ValueError(f"channel track {net} has no drop")
    left = -PORT_REACH if net in PORTS and net != "IN" else min(xs) - 1.0
    half = WIDTH.get(net, TRACK_WIDTH) / 2
    canvas.rect("Metal4", left, heights[net] - half, max(xs) + 1.0, heights[net] + half)
    if net in PORTS:
        canvas.label("Metal4.label", net, left + 0.5 if net != "IN" else sum(xs) / len(xs), heights[net])

# Drops on Metal3 from each port trunk's lower end to its track, with Via3 over the track.

for net, drop_x, bottom, width in drops:
    half = WIDTH.get(net, TRACK_WIDTH) / 2
    canvas.rect("Metal3", drop_x - width / 2, heights[net] - half, drop_x + width / 2, bottom + 0.3)
    count = max(1, int((2 * half - 0.3) / 0.45) + 1)
    for index in range(count):
        canvas.via("Via3", drop_x, heights[net] - (count - 1) * 0.225 + index * 0.45)

# Substrate ties under the VSS strap, tied up to it every 8 um through Metal2 and Metal3.

strap = heights["VSS"]
tap_y = strap - WIDTH["VSS"] / 2 - 1.6
tap_middle = canvas.tap("ptap1", -PORT_REACH, tap_y, right + PORT_REACH)
canvas.rect("Metal2", -PORT_REACH + 0.5, tap_middle - 0.3, right - 0.5, tap_middle + 0.3)
tie_x = -PORT_REACH + 1.0
while tie_x < right - 1.0:
    if all(abs(tie_x - drop_x) > 2.0 for _, drop_x, _, _ in drops):
        canvas.rect("Metal3", tie_x - 0.3, tap_middle - 0.3, tie_x + 0.3, strap + 1.0)
        canvas.via("Via2", tie_x, tap_middle)
        canvas.via("Via3", tie_x, strap)
        canvas.via("Via3", tie_x, strap + 0.6)
    tie_x += 8.0

canvas.write()
