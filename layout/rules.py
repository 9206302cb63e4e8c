"""Measures LU.b and the wide-metal spacing rules of IHP SG13G2 on a drawn GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# kit layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "NWell": NWELL, "Metal1": METALS["Metal1"]}

LU_B_LIMIT = 20.0

# rule, layer, width above (um), parallel run above (um), space (um), layer excluded from the wide part
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22, None), ("M1.f", "Metal1", 10.0, 10.0, 0.60, None)]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24, None),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60, None),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, IND))

# Neighbours are searched out to this many times the rule, so a passing space is still measured.
SEARCH_FACTOR = 3

# The disk is an inscribed polygon, which reads at most 0.008 % high (1.5 nm at 20 um).
DISK_POINTS = 256


class CheckError(Exception):
    pass


class Drawing:
    def __init__(self, path, cell_name=None):
        if not Path(path).is_file():
            raise CheckError(f"{path} does not exist")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"cannot read {path}: {error}") from None

        if cell_name is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise CheckError(f"{path} has {len(tops)} top cells, so give --cell")
            self.cell = tops[0]
        else:
            self.cell = self.layout.cell(cell_name)
            if self.cell is None:
                raise CheckError(f"{path} has no cell {cell_name}")

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def to_dbu(self, microns):
        return round(microns / self.layout.dbu)

    def place(self, point):
        return f"({point.x * self.layout.dbu:.3f}, {point.y * self.layout.dbu:.3f})"


def grown(region, radius):
    """Region grown by a disk of radius (dbu)."""
    step = 2 * math.pi / DISK_POINTS
    disk = db.Polygon(
        [db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step))) for k in range(DISK_POINTS)]
    )

    # Sizing without corner extension stays inside the exact sum, and a disk on every vertex rounds the corners.
    # This is far faster than Region.minkowski_sum.
    result = region.sized(radius, 0)
    for polygon in region.each():
        for edge in polygon.each_edge():
            result.insert(disk.moved(edge.p1.x, edge.p1.y))
    return result.merged()


def smallest_cover(uncovered, low, high):
    """Smallest radius in (low, high] at which nothing is left uncovered, given that high covers and low does not."""
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def farthest(area, targets):
    """Largest distance (dbu) from a point of area to targets, and a point near where it occurs."""

    def uncovered(radius):
        return area - (grown(targets, radius) if radius > 0 else targets)

    # Bracket with square sizing first, since huge disks make the merge slow. The square distance is
    # never more than the true one and never less than the true one over sqrt(2).
    box = area.bbox() + targets.bbox()
    square = smallest_cover(lambda radius: area - targets.sized(radius), 0, box.width() + box.height())
    low, high = square - 1, math.ceil(square * math.sqrt(2)) + 1
    while not uncovered(high).is_empty():
        low, high = high, 2 * high
    if uncovered(low).is_empty():
        low = 0

    distance = smallest_cover(uncovered, low, high)
    return distance, uncovered(distance - 1).bbox().center()


def check_latchup(drawing):
    active = drawing.region(ACTIV)
    implant = drawing.region(PSD)
    outside_pwell = drawing.region(NWELL) + drawing.region(PWELL_BLOCK)

    # N+ active and substrate ties as the kit derives them
    n_active = active - implant - drawing.region(NSD_BLOCK) - outside_pwell
    ties = (active & implant) - outside_pwell

    if n_active.is_empty():
        print("LU.b not checked: the layout has no N+ area outside an n-well")
        return False
    if ties.is_empty():
        print(f"LU.b violated: no substrate tie at all, N+ area at {drawing.place(n_active.bbox().center())}")
        return False

    distance, point = farthest(n_active, ties)
    microns = distance * drawing.layout.dbu
    verdict = "met" if distance <= drawing.to_dbu(LU_B_LIMIT) else "violated"
    print(f"lu_b_max_um = {microns:.3f}")
    print(
        f"LU.b {verdict}: N+ at {drawing.place(point)} is {microns:.3f} um "
        f"from the nearest substrate tie (limit {LU_B_LIMIT:g} um)"
    )
    return verdict == "met"


def check_wide_space(drawing, rule, layer, width, run, space, excluded):
    metal = drawing.region(METALS[layer])
    if metal.is_empty():
        print(f"{rule} not drawn: the layout has no {layer}")
        return True

    # wide part as the kit takes it, an opening by half the width
    body = metal - drawing.region(excluded) if excluded else metal
    half = drawing.to_dbu(width / 2)
    wide = body.sized(-half).sized(half)
    if wide.is_empty():
        print(f"{rule} met: {layer} has no line wider than {width:g} um")
        return True

    # Shielding stays off because the wide part lies on its own line's edges, which would hide every wide-to-wide pair.
    reach = SEARCH_FACTOR * space
    pairs = metal.separation_check(
        wide, drawing.to_dbu(reach), min_projection=drawing.to_dbu(run) + 1, shielded=False
    )
    if pairs.is_empty():
        print(
            f"{rule} met: no {layer} within {reach:g} um of a line wider than {width:g} um "
            f"over a run above {run:g} um"
        )
        return True

    closest = min(pairs.each(), key=lambda pair: pair.distance())
    microns = closest.distance() * drawing.layout.dbu
    verdict = "met" if closest.distance() >= drawing.to_dbu(space) else "violated"
    figure = rule.lower().replace(".", "_")
    print(f"{figure}_space_um = {microns:.3f}")
    print(
        f"{rule} {verdict}: {layer} space {microns:.3f} um at {drawing.place(closest.bbox().center())} "
        f"beside a line wider than {width:g} um (limit {space:g} um)"
    )
    return verdict == "met"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measures LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        drawing = Drawing(arguments.gds, arguments.cell)
        for name, layer in REQUIRED.items():
            if drawing.region(layer).is_empty():
                raise CheckError(f"{name} ({layer[0]}/{layer[1]}) has no shapes in {drawing.cell.name}")
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results = [check_latchup(drawing)]
    results += [check_wide_space(drawing, *rule) for rule in WIDE_RULES]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
