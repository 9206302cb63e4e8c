"""Generates the rule-check test layouts for layout/rules.py (GDS, written at test time)."""

import sys
from pathlib import Path

import klayout.db as db

CELL = "rules_case"
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "TopMetal2": (134, 0),
}


class Sketch:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def n_active(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)

    def p_active(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def context(sketch, skip=()):
    """Every needed layer, well away from the case: N+ 2 um from its tie, a PMOS area and a narrow Metal1 line."""
    if "Activ" not in skip:
        sketch.n_active(-200, 0, -199, 1)
        if "pSD" not in skip and "tie" not in skip:
            sketch.p_active(-198, 0, -197, 1)
    if "NWell" not in skip:
        sketch.box("NWell", -201, 10, -195, 14)
        if "Activ" not in skip and "pSD" not in skip:
            sketch.p_active(-200, 11, -196, 13)
    if "Metal1" not in skip:
        sketch.box("Metal1", -200, 20, -190, 20.16)


def corner_tie(sketch, distance):
    """N+ 4 x 3 um whose far corner (0, 0) sees the tie's near corner along a 3-4-5 diagonal."""
    sketch.n_active(0, 0, 4, 3)
    x, y = 0.6 * distance, 0.8 * distance
    sketch.p_active(x, y, x + 2, y + 2)


def lu_corner(distance):
    def draw(sketch):
        corner_tie(sketch, distance)

    return draw


def lu_two_areas(swapped):
    """Two N+ areas, 12 um and 17 um from their own ties, in either place and drawing order."""

    def near(sketch, x):
        sketch.n_active(x, 0, x + 2, 2)
        sketch.p_active(x + 12, 0, x + 13, 2)

    def far(sketch, x):
        sketch.n_active(x, 0, x + 4, 3)
        sketch.p_active(x + 10.2, 13.6, x + 12.2, 15.6)

    def draw(sketch):
        if swapped:
            far(sketch, 0)
            near(sketch, 80)
        else:
            near(sketch, 0)
            far(sketch, 80)

    return draw


def lu_ignored(sketch):
    """N+ 17 um from its only tie, a P+ in n-well beside it, and N+ in n-well, nSD.block and PWell.block."""
    sketch.n_active(0, 0, 2, 2)
    sketch.p_active(17, 0, 18, 2)
    sketch.box("NWell", 2.5, -1, 8, 3)
    sketch.p_active(4, 0.5, 6, 1.5)
    sketch.box("NWell", -1, -41, 3, -37)
    sketch.n_active(0, -40, 2, -38)
    sketch.n_active(0, 40, 2, 42)
    sketch.box("nSD.block", -0.5, 39.5, 2.5, 42.5)
    sketch.n_active(0, 80, 2, 82)
    sketch.box("PWell.block", -0.5, 79.5, 2.5, 82.5)


def wide_pair(layer, wide, narrow, space, run=5.0, length=5.0, y=0.0):
    """A wide line and a narrow neighbour above it; the neighbour overlaps the wide line by run."""

    def draw(sketch):
        sketch.box(layer, 0, y, length, y + wide)
        top = y + wide + space
        sketch.box(layer, length - run, top, 2 * length - run, top + narrow)

    return draw


def m1_two_pairs(swapped):
    def draw(sketch):
        spaces = (0.35, 0.25) if swapped else (0.25, 0.35)
        for row, space in enumerate(spaces):
            wide_pair("Metal1", 0.5, 0.16, space, y=10.0 * row)(sketch)

    return draw


def with_ind(draw):
    def covered(sketch):
        draw(sketch)
        sketch.box("IND", -10, -10, 80, 30)

    return covered


CASES = {
    "lu_19_9": lu_corner(19.9),
    "lu_20_1": lu_corner(20.1),
    "lu_near_first": lu_two_areas(False),
    "lu_far_first": lu_two_areas(True),
    "lu_ignored": lu_ignored,
    "m1_e_0_21": wide_pair("Metal1", 0.5, 0.16, 0.21),
    "m1_e_0_23": wide_pair("Metal1", 0.5, 0.16, 0.23),
    "m1_e_width_0_30": wide_pair("Metal1", 0.30, 0.16, 0.20),
    "m1_e_width_0_31": wide_pair("Metal1", 0.31, 0.16, 0.20),
    "m1_e_run_1_0": wide_pair("Metal1", 0.5, 0.16, 0.20, run=1.0),
    "m1_e_run_1_1": wide_pair("Metal1", 0.5, 0.16, 0.20, run=1.1),
    "m1_pairs": m1_two_pairs(False),
    "m1_pairs_swapped": m1_two_pairs(True),
    "m1_f_0_59": wide_pair("Metal1", 12, 12, 0.59, run=20, length=20),
    "m1_f_0_61": wide_pair("Metal1", 12, 12, 0.61, run=20, length=20),
    "m1_f_run_9": wide_pair("Metal1", 12, 12, 0.50, run=9, length=20),
    "m2_e_0_23": wide_pair("Metal2", 0.6, 0.2, 0.23),
    "m2_e_0_25": wide_pair("Metal2", 0.6, 0.2, 0.25),
    "m2_f_0_59": wide_pair("Metal2", 12, 12, 0.59, run=20, length=20),
    "m2_f_0_61": wide_pair("Metal2", 12, 12, 0.61, run=20, length=20),
    "tm2_4_9": wide_pair("TopMetal2", 6, 2, 4.9, run=60, length=60),
    "tm2_5_1": wide_pair("TopMetal2", 6, 2, 5.1, run=60, length=60),
    "tm2_run_40": wide_pair("TopMetal2", 6, 2, 4.0, run=40, length=60),
    "tm2_in_ind": with_ind(wide_pair("TopMetal2", 6, 2, 4.0, run=60, length=60)),
    "context_only": lambda sketch: None,
}

# context alone, short of one layer or of its substrate tie
MISSING = {f"no_{name.lower()}": name for name in ("Activ", "pSD", "NWell", "Metal1", "tie")}


def write(name, folder):
    """Writes a case of CASES or MISSING to folder/name.gds."""
    sketch = Sketch()
    if name in MISSING:
        context(sketch, skip=(MISSING[name],))
    else:
        context(sketch)
        CASES[name](sketch)
    path = Path(folder) / f"{name}.gds"
    sketch.layout.write(str(path))
    return path


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    for name in [*CASES, *MISSING]:
        print(write(name, folder))
