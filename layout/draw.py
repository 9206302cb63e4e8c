"""Drawing primitives that every cell script of the channel uses: shapes, vias, PCells, finger rows and taps."""
import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "Metal3.label": (30, 25), "Metal4.label": (50, 25), "Metal5.label": (67, 25),
}

# gate to contact column, um
CONTACT_TO_GATE = 0.38

BUILD = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")


def um(value):
    return f"{round(value, 4):g}u"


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
