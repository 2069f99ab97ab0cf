# Drawing helpers for the kit's PCells
import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
VIA = 0.19
VIA_PITCH = 0.41

# Pin and label datatypes of each routing metal
PINS = {name: (LAYERS[name][0], 2, 25) for name in METALS + ["TopMetal1"]}


class Drawing:
    """One top cell in a fresh sg13g2 layout, with the kit's PCells placed into it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def shape(self, name, x1, y1, x2, y2, trans=db.DTrans()):
        area = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(area.transformed(trans))

    def port(self, metal, text, x1, y1, x2, y2):
        number, pin, label = PINS[metal]
        self.shape(metal, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(number, pin)).insert(db.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(number, label)).insert(
            db.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))

    def pcell(self, device, params):
        cell = self.layout.create_cell(device, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {device}: set KLAYOUT_PATH to the kit's klayout folder")
        return cell

    def place(self, device, params, trans):
        cell = self.pcell(device, params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def via(self, lower, upper, x, y, trans=db.DTrans(), columns=1, rows=1):
        """Stack of cuts from Metal<lower> to Metal<upper>, with an array of cuts at each level."""
        xs = [x + VIA_PITCH * (k - (columns - 1) / 2) for k in range(columns)]
        ys = [y + VIA_PITCH * (k - (rows - 1) / 2) for k in range(rows)]
        for level in range(lower, upper):
            for cx in xs:
                for cy in ys:
                    self.shape(CUTS[level - 1], cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2, trans)

        # Grow the inner pads of a stack to the minimum metal area, as they stand alone
        for level in range(lower, upper + 1):
            half = VIA / 2 + 0.05 if level in (lower, upper) else 0.2
            self.shape(METALS[level - 1], xs[0] - half, ys[0] - half, xs[-1] + half, ys[-1] + half, trans)

    def boxes(self, cell, name):
        """Shapes of one layer in a cell, as sorted (left, bottom, right, top) tuples in um."""
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[name])))
        return sorted({(box.left, box.bottom, box.right, box.top)
                       for box in (polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each())})

    def write(self, path):
        self.layout.write(path)
        print(f"wrote {path}")


def wire_small_mos(cell, trans, shape, via, boxes):
    """Gate bar and lead, source rail and drain bar of a placed MOS.

    Returns the left edges of its first source strip, its first drain strip and its last strip.

    The pins sit at (-0.47, -0.95) for the gate, (first source + 0.08, -0.65) for the source and
    (first drain + 0.08, -1.0) for the drain, in the device's own frame.
    """
    metal = boxes(cell, "Metal1")
    strips = sorted({box[0] for box in metal})
    bottom, ceiling = metal[0][1], metal[0][3]
    poly = boxes(cell, "GatPoly")
    poly_top = max(box[3] for box in poly)
    fingers = sorted({(box[0], box[2]) for box in poly})

    # Draw the gate bar clear of the strips, and a lead down past the rail
    bar = max(poly_top, ceiling + 0.2)
    first = (fingers[0][0] + fingers[0][1]) / 2
    last = (fingers[-1][0] + fingers[-1][1]) / 2
    for left, right in fingers:
        shape("GatPoly", left, poly_top, right, bar, trans)
    shape("GatPoly", min(fingers[0][0], first - 0.15), bar, max(fingers[-1][1], last + 0.15), bar + 0.3, trans)
    for left, right in fingers:
        middle = (left + right) / 2
        shape("Cont", middle - 0.08, bar + 0.07, middle + 0.08, bar + 0.23, trans)
    shape("Metal1", -0.6, bar + 0.02, last + 0.13, bar + 0.28, trans)
    shape("Metal1", -0.6, -1.1, -0.34, bar + 0.28, trans)
    via(1, 2, -0.47, -0.95, trans)

    # Join the sources on a rail
    sources = strips[0::2]
    for left in sources:
        shape("Metal1", left, -0.8, left + 0.16, bottom + 0.01, trans)
    shape("Metal1", sources[0], -0.8, sources[-1] + 0.16, -0.5, trans)
    via(1, 2, sources[0] + 0.08, -0.65, trans)

    # Join the drains on a Metal2 bar
    drains = strips[1::2]
    middle = (bottom + ceiling) / 2
    for left in drains:
        via(1, 2, left + 0.08, middle, trans)
        shape("Metal1", left - 0.065, middle - 0.245, left + 0.225, middle + 0.145, trans)
    shape("Metal2", drains[0] - 0.065, middle - 0.145, drains[-1] + 0.225, middle + 0.145, trans)
    shape("Metal2", drains[0] - 0.02, -1.1, drains[0] + 0.18, middle, trans)
    return sources[0], drains[0], strips[-1]
