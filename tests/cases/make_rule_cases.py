"""Small GDS layouts for the layout rule tests.

Run it as `python3 tests/cases/make_rule_cases.py FOLDER` to write every case into FOLDER.
The tests call write_cases() into a temporary folder of their own. Coordinates are in um.
"""
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
GATPOLY = (5, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)
IND = (27, 0)


class Sketch:
    """One layout with a top cell, drawn in um."""

    def __init__(self, top="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        target = cell or self.top
        target.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)

    def nplus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def lines(sketch, layer, width, space, run, x=0.0, y=0.0, length=None, neighbour=None):
    """A line of the given width and, at space beside it, a neighbour over the given run."""
    length = length or max(2 * run, 5.0)
    neighbour = neighbour or 0.2
    sketch.box(layer, x, y, x + width, y + length)
    sketch.box(layer, x + width + space, y, x + width + space + neighbour, y + run)


def clean(sketch):
    """Every rule met, with a known least space on each drawn layer."""
    # Tie and N+ 14 um apart, so the farthest N+ corner is 15 um away
    sketch.tie(0, 0, 1, 1)
    sketch.nplus(15, 0, 16, 1)

    # N+ in a well and under a PWell block, far from the tie but not counted
    sketch.box(NWELL, 40, 0, 50, 10)
    sketch.nplus(42, 2, 43, 3)
    sketch.box(PWELL_BLOCK, 60, 0, 70, 10)
    sketch.nplus(62, 2, 63, 3)

    # Lines just clear of each rule
    lines(sketch, METAL[1], 1.0, 0.25, 2.0, y=20)
    lines(sketch, METAL[3], 1.0, 0.26, 2.0, y=30)
    lines(sketch, METAL[2], 11.0, 0.7, 12.0, y=40, length=12.0, neighbour=11.0)
    lines(sketch, TOPMETAL2, 6.0, 5.5, 60.0, y=100, length=60.0, neighbour=2.0)


def latchup(gap, rise=0.0):
    """Tie and a 1 um N+ square, gap um apart along x and raised by rise."""
    def draw(sketch):
        sketch.tie(0, 0, 1, 1)
        sketch.nplus(1 + gap, rise, 2 + gap, 1 + rise)
    return draw


def well_tie(sketch):
    """N+ 25 um from a tie, and 2 um from P+ that lies in a well and ties nothing."""
    latchup(25.0)(sketch)
    sketch.box(NWELL, 27, -3, 33, 4)
    sketch.tie(29, 0, 30, 1)


def ring(sketch):
    """Tie ring 100 um across, with N+ at its centre 48.5 um from the ring."""
    sketch.tie(0, 0, 100, 1)
    sketch.tie(0, 99, 100, 100)
    sketch.tie(0, 1, 1, 99)
    sketch.tie(99, 1, 100, 99)
    sketch.nplus(49.5, 49.5, 50.5, 50.5)


def no_tie(sketch):
    sketch.nplus(0, 0, 1, 1)


def spaced(layer, width, space, run, **extra):
    def draw(sketch):
        lines(sketch, layer, width, space, run, **extra)
    return draw


def nested(sketch):
    """The Metal1 violation drawn in a child cell placed at (100, 50)."""
    child = sketch.layout.create_cell("child")
    sketch.box(METAL[1], 0, 0, 1, 5, cell=child)
    sketch.box(METAL[1], 1.2, 0, 1.4, 2, cell=child)
    sketch.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(100.0, 50.0)))


def inductor(sketch):
    """TopMetal2 lines 4 um apart under the inductor marker."""
    lines(sketch, TOPMETAL2, 6.0, 4.0, 60.0, length=60.0, neighbour=2.0)
    sketch.box(IND, -1, -1, 13, 61)


def two_tops(sketch):
    sketch.box(METAL[1], 0, 0, 1, 1)
    other = sketch.layout.create_cell("other")
    sketch.box(METAL[1], 0, 0, 1, 1, cell=other)


def unchecked(sketch):
    sketch.box(GATPOLY, 0, 0, 1, 1)


DRAWN = {
    "clean": clean,
    "lu_far": latchup(25.0),
    "lu_inside": latchup(18.8),
    "lu_outside": latchup(19.2),
    "lu_slant_inside": latchup(15.0, rise=10.0),
    "lu_slant_outside": latchup(17.0, rise=10.0),
    "lu_ring": ring,
    "lu_well_tie": well_tie,
    "lu_no_tie": no_tie,
    "m1_wide": spaced(METAL[1], 1.0, 0.20, 2.0),
    "m1_both_wide": spaced(METAL[1], 1.0, 0.20, 2.0, neighbour=1.0),
    "m1_run_long": spaced(METAL[1], 1.0, 0.20, 1.1),
    "m1_run_short": spaced(METAL[1], 1.0, 0.20, 0.9),
    "m1_run_one": spaced(METAL[1], 1.0, 0.20, 1.0),
    "m1_narrow": spaced(METAL[1], 0.2, 0.21, 2.0),
    "m1_width_limit": spaced(METAL[1], 0.3, 0.21, 2.0),
    "m3_wide": spaced(METAL[3], 1.0, 0.22, 2.0),
    "m2_width_limit": spaced(METAL[2], 0.39, 0.22, 2.0),
    "m2_width_over": spaced(METAL[2], 0.40, 0.22, 2.0),
    "m1_very_wide": spaced(METAL[1], 11.0, 0.5, 12.0, length=12.0, neighbour=11.0),
    "m4_very_wide": spaced(METAL[4], 11.0, 0.5, 12.0, length=12.0, neighbour=11.0),
    "tm2_wide": spaced(TOPMETAL2, 6.0, 4.0, 60.0, length=60.0, neighbour=2.0),
    "tm2_run_short": spaced(TOPMETAL2, 6.0, 4.0, 50.0, length=60.0, neighbour=2.0),
    "tm2_inductor": inductor,
    "nested": nested,
    "two_tops": two_tops,
    "unchecked": unchecked,
}


def write_cases(folder):
    """Write every case into folder and return name -> path, the missing file included."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, draw in DRAWN.items():
        sketch = Sketch()
        draw(sketch)
        paths[name] = sketch.write(folder / f"{name}.gds")

    # Write the unreadable ones
    paths["no_cell"] = folder / "no_cell.gds"
    db.Layout().write(str(paths["no_cell"]))
    paths["garbled"] = folder / "garbled.gds"
    paths["garbled"].write_bytes(bytes(range(256)) * 8)
    paths["truncated"] = folder / "truncated.gds"
    whole = paths["clean"].read_bytes()
    paths["truncated"].write_bytes(whole[:len(whole) // 2])
    paths["empty"] = folder / "empty.gds"
    paths["empty"].write_bytes(b"")
    paths["missing"] = folder / "missing.gds"
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rule_cases.py FOLDER")
    for name, path in write_cases(sys.argv[1]).items():
        print(f"{name}: {path}")
