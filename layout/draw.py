"""Drawing primitives that every cell script of the channel uses: shapes, vias, PCells, finger rows and taps."""
import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "Metal3.label": (30, 25), "Metal4.label": (50, 25), "Metal5.label": (67, 25),
}

# Pitches in um. The rppd PCell's implant and EXTBlock reach 0.61 um past each contact head.
CONTACT_TO_GATE = 0.38
RESISTOR_END = 0.61
RESISTOR_GAP = 1.0
TRACK_WIDTH = 0.38
TRUNK_WIDTH = 0.6
PAD_WIDTH = 5.2

BUILD = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")


def um(value):
    return f"{round(value, 4):g}u"


# Segments of a row: a MOS diffusion {"kind", "width", "length", "columns", "gates"} or an rppd
# stack {"kind": "rppd", "width", "length", "count", "ends"}, whose segments lie along the row,
# each mirrored onto its side and stacked upwards from the first, whose right end is the first
# terminal.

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


class Canvas:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    # shapes

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, half):
        self.rect(name, x - half, y - half, x + half, y + half)

    def via(self, name, x, y):
        self.square(name, x, y, 0.095)

    def label(self, name, net, x, y):
        self.top.shapes(self.layer[name]).insert(db.DText(net, db.DTrans(x, y)))

    def stub(self, x, y_from, y_to):
        """Metal1 from a contact column or gate strap to a Via1 landing at y_to."""
        self.rect("Metal1", x - 0.08, y_from, x + 0.08, y_to)
        self.rect("Metal1", x - 0.13, y_to - 0.145, x + 0.13, y_to + 0.145)
        self.via("Via1", x, y_to)

    # kit devices

    def pcell(self, name, x, y, flip=False, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {name} in SG13_dev")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M45 if flip else db.DTrans.R0, x, y)))

    def fingers(self, kind, width, length, gates, x, y):
        """One diffusion of len(gates) fingers, width per finger; a gate strap under each run of equal gates.

        Contact column k sits at x + 0.15 + k * (length + CONTACT_TO_GATE), from y to y + width; gate k is
        contacted at x + 0.34 + k * pitch + length / 2, y - 0.35.
        """
        ng = len(gates)
        pitch = length + CONTACT_TO_GATE
        self.pcell(kind, x, y, w=um(width * ng), l=um(length), ng=str(ng))
        start = 0
        for index in range(1, ng + 1):
            if index < ng and gates[index] == gates[start]:
                continue
            left, right = x + 0.34 + start * pitch, x + 0.34 + (index - 1) * pitch + length
            self.rect("GatPoly", left, y - 0.5, right, y - 0.18)
            self.rect("Metal1", left, y - 0.48, right, y - 0.22)
            for gate in range(start, index):
                self.square("Cont", x + 0.34 + gate * pitch + length / 2, y - 0.35, 0.08)
            start = index
        if length >= 0.3:
            return
        # A strap on gates under 0.3 um leaves the contact too little poly (Cnt.d) and the via
        # landing too little Metal1 (M1.d), so each gate contact gets its own pad.
        for gate in range(ng):
            middle = x + 0.34 + gate * pitch + length / 2
            self.rect("GatPoly", middle - 0.15, y - 0.5, middle + 0.15, y - 0.18)
            self.rect("Metal1", middle - 0.15, y - 0.5, middle + 0.15, y - 0.18)

    def segment(self, seg, x, y):
        """A row segment: an rppd stack or a MOS diffusion."""
        if seg["kind"] == "rppd":
            self.resistor(seg, x, y)
        else:
            self.fingers(seg["kind"], seg["width"], seg["length"], seg["gates"], x, y)

    def resistor(self, seg, x, y):
        """An rppd stack: segments in series, joined by Metal1 at alternate ends."""
        step, length, width = seg["width"] + RESISTOR_GAP, seg["length"], seg["width"]
        x += RESISTOR_END
        for index in range(seg["count"]):
            self.pcell("rppd", x, y + index * step, flip=True, w=um(width), l=um(length), b="0")
            if index:
                head = (-0.43, -0.13) if index % 2 else (length + 0.13, length + 0.43)
                self.rect("Metal1", x + head[0], y + (index - 1) * step + 0.02, x + head[1], y + index * step + width - 0.02)

    def mim(self, x, y, side, plate_y, top_x, bottom_y=None, bottom_x=None):
        """A cap_cmim tapped on Metal4 to its right: the top plate through TopMetal1 and Metal5 to the
        trunk at top_x, the bottom plate through Metal5 to the trunk at bottom_x. Returns the
        heights of the outermost Via3 on each trunk, top plate first."""
        self.pcell("cmim", x, y, w=um(side), l=um(side))
        edge = x + side

        # The PCell's own TopMetal1 edge sits from 0.04 um outside to 0.51 um inside the MIM edge,
        # depending on the side, so the pad starts well inside it.
        plate = (plate_y, plate_y + 2.0)
        self.rect("TopMetal1", edge - 1.5, plate[0], edge + PAD_WIDTH, plate[1])
        self.rect("Metal5", edge + 2.2, plate[0], edge + PAD_WIDTH, plate[1])
        self.rect("Metal4", edge + 2.2, plate[0] + 0.25, top_x + TRUNK_WIDTH / 2, plate[1] - 0.25)
        self.square("TopVia1", edge + 4.4, sum(plate) / 2, 0.21)
        for line in range(3):
            self.via("Via4", edge + 2.7, plate[0] + 0.55 + 0.45 * line)
            self.via("Via3", top_x, plate[0] + 0.55 + 0.45 * line)
        taps = [(plate[0] + 0.55, plate[1] - 0.55)]
        if bottom_y is None:
            return taps

        bottom = (bottom_y, bottom_y + 1.5)
        self.rect("Metal5", edge + 0.6, bottom[0], edge + 3.0, bottom[1])
        self.rect("Metal4", edge + 1.0, bottom[0], bottom_x + TRUNK_WIDTH / 2, bottom[1])
        for line in range(3):
            self.via("Via3", bottom_x, bottom[0] + 0.3 + 0.45 * line)
            for column in range(3):
                self.via("Via4", edge + 1.3 + 0.45 * column, bottom[0] + 0.3 + 0.45 * line)
        return taps + [(bottom[0] + 0.3, bottom[1] - 0.3)]

    def trunks(self, tracks, trunk_x, ports):
        """Metal2 tracks to their Metal3 trunks and the trunks themselves, labelled where a port.

        tracks holds (net, height, left): a track from left to its trunk, or with left None a tap
        that lands on the trunk already. Every port trunk reaches down to the lowest trunk end, so
        the level above can run it straight out of the cell's bottom edge."""
        spans = {}
        for net, height, left in tracks:
            spans.setdefault(net, []).append(height)
            if left is None:
                continue
            self.rect("Metal2", left, height - TRACK_WIDTH / 2, trunk_x[net] + TRUNK_WIDTH / 2, height + TRACK_WIDTH / 2)
            self.via("Via2", trunk_x[net], height)
        missing = [net for net in ports if net not in spans]
        if missing:
            raise ValueError(f"ports without wiring: {missing}")
        floor = min(min(heights) for heights in spans.values()) - 0.3
        for net, heights in spans.items():
            bottom = floor if net in ports else min(heights) - 0.3
            self.rect("Metal3", trunk_x[net] - TRUNK_WIDTH / 2, bottom, trunk_x[net] + TRUNK_WIDTH / 2, max(heights) + 0.3)
        for net in ports:
            self.label("Metal3.label", net, trunk_x[net], (floor + max(spans[net])) / 2)

    def tap(self, kind, left, y, width):
        """A ptap1 or ntap1 strip 1 um high with Via1 every 2 um; returns its middle height."""
        self.pcell(kind, left, y, w=um(width), l="1u")
        middle = y + 0.5
        x = left + 1.0
        while x < left + width - 0.8:
            self.via("Via1", x, middle)
            x += 2.0
        return middle

    def write(self, folder=BUILD):
        os.makedirs(folder, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(os.path.join(folder, f"{self.name}.gds"), options)
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.2f} x {box.height():.2f} um")
