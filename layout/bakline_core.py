# bakline cross-coupled core
import klayout.db as db

output = globals().get("out", "build/gds/bakline_core.gds")

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("bakline_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PINS = {"Metal1": (8, 2, 25), "Metal2": (10, 2, 25), "Metal4": (50, 2, 25)}

# Finger geometry of the kit's MOS PCells at w = 2 um a finger
PITCH = 0.51
FINGER = 2.0
GAP = 0.5
VIA = 0.19
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# Local heights, from the bottom of the active area, gate side up
DRAIN_LOW = (0.25, 0.65)
DRAIN_HIGH = (1.35, 1.75)
GATE_BUS = (2.20, 2.46)
INNER_BUS = (2.18, 2.48)
OUTER_BUS = (3.0, 3.4)
OUTER_VIA = 3.2
SOURCE_END = -0.8


def shape(name, x1, y1, x2, y2, trans=db.DTrans()):
    area = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[name])).insert(area.transformed(trans))


def port(metal, text, x1, y1, x2, y2):
    pin, label = PINS[metal][1:]
    shape(metal, x1, y1, x2, y2)
    top.shapes(layout.layer(PINS[metal][0], pin)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(PINS[metal][0], label)).insert(db.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


def place(device, params, trans):
    cell = layout.create_cell(device, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {device}: set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


def via(lower, upper, x, y, trans=db.DTrans(), count=1):
    """Stack of cuts from Metal<lower> to Metal<upper>, one pad a level over all cuts."""
    pitch = 0.41
    offsets = [pitch * (k - (count - 1) / 2) for k in range(count)]
    for level in range(lower, upper):
        for offset in offsets:
            cx = x + offset
            shape(CUTS[level - 1], cx - VIA / 2, y - VIA / 2, cx + VIA / 2, y + VIA / 2, trans)

    # Inner pads of a stack stand alone, so they are grown to the minimum metal area
    for level in range(lower, upper + 1):
        half = VIA / 2 + 0.05 if level in (lower, upper) else 0.2
        shape(METALS[level - 1], x + offsets[0] - half, y - half, x + offsets[-1] + half, y + half, trans)


def strip(k):
    return 0.07 + PITCH * k, 0.23 + PITCH * k


def gate_bar(fingers, trans):
    """Poly bar over every finger's top end, one contact a finger, and the Metal1 gate bus."""
    shape("GatPoly", 0.255, 2.18, 0.555 + PITCH * (fingers - 1), 2.48, trans)
    for k in range(fingers):
        centre = 0.405 + PITCH * k
        shape("Cont", centre - 0.08, 2.25, centre + 0.08, 2.41, trans)
    shape("Metal1", 0.07, GATE_BUS[0], 0.74 + PITCH * (fingers - 1), GATE_BUS[1], trans)


def half(device, fingers, trans, drain_y, outer_gate):
    """One half of a pair: sources run down, drains up to a Metal3 bus, gate to a Metal2 bus above."""
    place(device, {"w": f"{FINGER * fingers:g}u", "l": "0.13u", "ng": str(fingers)}, trans)
    gate_bar(fingers, trans)
    for k in range(0, fingers + 1, 2):
        x1, x2 = strip(k)
        shape("Metal1", x1, SOURCE_END, x2, 0.0, trans)
    for k in range(1, fingers + 1, 2):
        via(1, 3, sum(strip(k)) / 2, sum(drain_y) / 2, trans)

    # Tap the gate bus at its quarters
    for k in (fingers // 4, fingers - 1 - fingers // 4):
        centre = 0.405 + PITCH * k
        if outer_gate:
            shape("Metal1", centre - 0.13, GATE_BUS[0], centre + 0.13, OUTER_BUS[1], trans)
            via(1, 2, centre, OUTER_VIA, trans)
        else:
            via(1, 2, centre, sum(GATE_BUS) / 2, trans)
    return 0.3 + PITCH * fingers


def dummy(device, trans):
    """Single-finger dummy with gate, source and drain joined on Metal1."""
    place(device, {"w": f"{FINGER:g}u", "l": "0.13u", "ng": "1"}, trans)
    gate_bar(1, trans)
    for k in (0, 1):
        x1, x2 = strip(k)
        shape("Metal1", x1, 0.0, x2, GATE_BUS[0], trans)
    return 0.81


def row(device, fingers, origin_y, flip, drains, gates):
    """Dummy, A, B, B, A, dummy, mirrored about x = 0. Returns the x extents of each slot."""
    width = 0.3 + PITCH * fingers
    slots = [0.81, width, width, width, width, 0.81]
    total = sum(slots) + GAP * (len(slots) - 1)
    left = -total / 2
    extents = []
    for index, size in enumerate(slots):
        right_side = index >= 3
        x = left + size if right_side else left
        if flip:
            trans = db.DTrans(db.DTrans.R180 if right_side else db.DTrans.M0, x, origin_y)
        else:
            trans = db.DTrans(db.DTrans.M90 if right_side else db.DTrans.R0, x, origin_y)
        if size == 0.81:
            dummy(device, trans)
        else:
            net = "a" if index in (1, 4) else "b"
            half(device, fingers, trans, drains[net], gates[net])
        extents.append((left, left + size, trans))
        left += size + GAP
    return extents


# Vertical plan, global y of each band
PMOS_Y = 24.8
NMOS_Y = 19.3
TAIL = (NMOS_Y + 0.5, NMOS_Y + 1.0)
PTAP_BOTTOM = 15.0
PTAP_TOP = 20.8
NTAP_Y = 23.2
TRUNK_X = 2.0
TRUNK_WIDTH = 0.5

# PMOS row: XMP1 (drain xp, gate xn) as A, XMP2 (drain xn, gate xp) as B
pmos = row("pmos", 14, PMOS_Y, False,
           drains={"a": DRAIN_LOW, "b": DRAIN_HIGH}, gates={"a": True, "b": False})
pmos_left, pmos_right = pmos[0][0], pmos[-1][1]
real_left, real_right = pmos[1][0], pmos[4][1]

# Well, well tie and the vdd rail under the PMOS sources
place("ntap1", {"w": f"{pmos_right - pmos_left:.2f}u", "l": "1u"}, db.DTrans(pmos_left, NTAP_Y))
shape("NWell", pmos_left - 0.6, NTAP_Y - 0.6, pmos_right + 0.6, PMOS_Y + 2.8)

# Cover the row with one pSD, as the devices' own implants leave notches between them
shape("pSD", pmos_left - 0.18, PMOS_Y - 0.3, pmos_right + 0.18, PMOS_Y + 2.3)
for left, right, trans in (pmos[0], pmos[-1]):
    for k in (0, 1):
        x1, x2 = strip(k)
        shape("Metal1", x1, SOURCE_END, x2, 0.0, trans)
port("Metal1", "vdd", pmos_left + 0.2, NTAP_Y + 0.15, pmos_right - 0.2, NTAP_Y + 0.85)

# PMOS buses: drains on Metal3 over the fingers, gates on Metal2 above
pmos_bus = {"xp_drain": sum(DRAIN_LOW) / 2, "xn_drain": sum(DRAIN_HIGH) / 2,
            "xn_gate": OUTER_VIA, "xp_gate": sum(INNER_BUS) / 2}
pmos_bus = {name: PMOS_Y + offset for name, offset in pmos_bus.items()}
shape("Metal3", real_left, PMOS_Y + DRAIN_LOW[0], real_right, PMOS_Y + DRAIN_LOW[1])
shape("Metal3", pmos[2][0], PMOS_Y + DRAIN_HIGH[0], pmos[3][1], PMOS_Y + DRAIN_HIGH[1])
shape("Metal2", real_left, PMOS_Y + OUTER_BUS[0], real_right, PMOS_Y + OUTER_BUS[1])
shape("Metal2", pmos[2][0], PMOS_Y + INNER_BUS[0], pmos[3][1], PMOS_Y + INNER_BUS[1])

# NMOS row, flipped so that its gates face the MIMs: XMN1 (xp, gp) as A, XMN2 (xn, gn) as B
nmos = row("nmos", 9, NMOS_Y, True,
           drains={"a": DRAIN_LOW, "b": DRAIN_HIGH}, gates={"a": True, "b": False})
nmos_left, nmos_right = nmos[0][0], nmos[-1][1]
real_left, real_right = nmos[1][0], nmos[4][1]

# Tail rail over the NMOS sources
port("Metal1", "tail", real_left, TAIL[0], real_right, TAIL[1])

# Substrate ring around the NMOS row
ring_left, ring_right = nmos_left - 1.0, nmos_right + 1.0
ring_width = f"{ring_right - ring_left:.2f}u"
ring_height = f"{PTAP_TOP - PTAP_BOTTOM - 0.5:.2f}u"
place("ptap1", {"w": ring_width, "l": "0.5u"}, db.DTrans(ring_left, PTAP_BOTTOM))
place("ptap1", {"w": ring_width, "l": "0.5u"}, db.DTrans(ring_left, PTAP_TOP))
place("ptap1", {"w": "0.5u", "l": ring_height}, db.DTrans(ring_left, PTAP_BOTTOM + 0.5))
place("ptap1", {"w": "0.5u", "l": ring_height}, db.DTrans(ring_right - 0.5, PTAP_BOTTOM + 0.5))
for x1, x2 in ((ring_left + 0.1, ring_left + 0.4), (ring_right - 0.4, ring_right - 0.1)):
    shape("Metal1", x1, PTAP_BOTTOM + 0.1, x2, PTAP_TOP + 0.4)
for y1 in (PTAP_BOTTOM, PTAP_TOP):
    shape("Metal1", ring_left + 0.1, y1 + 0.1, ring_right - 0.1, y1 + 0.4)
port("Metal1", "vss", -2.0, PTAP_BOTTOM + 0.1, 2.0, PTAP_BOTTOM + 0.4)

# Tie the NMOS dummies to the ring
shape("Metal1", ring_left + 0.1, NMOS_Y - 2.0, nmos_left + 0.23, NMOS_Y)
shape("Metal1", nmos_right - 0.23, NMOS_Y - 2.0, ring_right - 0.1, NMOS_Y)

# NMOS buses: drains on Metal3 over the fingers, gates on Metal2 below
RES_X = 15.5
shape("Metal3", real_left, NMOS_Y - DRAIN_LOW[1], real_right, NMOS_Y - DRAIN_LOW[0])
shape("Metal3", nmos[2][0], NMOS_Y - DRAIN_HIGH[1], nmos[3][1], NMOS_Y - DRAIN_HIGH[0])
shape("Metal2", real_left, NMOS_Y - OUTER_BUS[1], RES_X + 0.5, NMOS_Y - OUTER_BUS[0])
shape("Metal2", -RES_X - 0.5, NMOS_Y - INNER_BUS[1], nmos[3][1], NMOS_Y - INNER_BUS[0])
gp_y = NMOS_Y - OUTER_VIA
gn_y = NMOS_Y - sum(INNER_BUS) / 2
port("Metal2", "gp", RES_X - 0.3, NMOS_Y - OUTER_BUS[1], RES_X + 0.5, NMOS_Y - OUTER_BUS[0])
port("Metal2", "gn", -RES_X - 0.5, NMOS_Y - INNER_BUS[1], -RES_X + 0.3, NMOS_Y - INNER_BUS[0])

# Coupling MIMs below the ring: XCC2 (xp over gn) left, XCC1 (xn over gp) right
MIM = 11.5
MIM_GAP = 2.2
for side in (-1, 1):
    x = MIM_GAP / 2 if side > 0 else -MIM_GAP / 2 - MIM
    place("cmim", {"w": f"{MIM:g}u", "l": f"{MIM:g}u"}, db.DTrans(x, 0.0))

# Tank trunks on Metal4, each from its PMOS gate bus down to its MIM top plate
TOP_VIA_Y = 13.85
for name, side in (("xp", -1), ("xn", 1)):
    x = side * TRUNK_X
    gate_y = pmos_bus[f"{name}_gate"]
    drain = DRAIN_LOW if name == "xp" else DRAIN_HIGH
    shape("Metal4", x - TRUNK_WIDTH / 2, TOP_VIA_Y - 0.4, x + TRUNK_WIDTH / 2, gate_y + 0.3)
    via(2, 4, x, gate_y)
    via(3, 4, x, pmos_bus[f"{name}_drain"])
    via(3, 4, x, NMOS_Y - sum(drain) / 2)
    via(4, 5, x, TOP_VIA_Y)
    shape("Metal5", x - 0.5, TOP_VIA_Y - 0.4, x + 0.5, TOP_VIA_Y + 0.4)
    shape("TopVia1", x - 0.21, TOP_VIA_Y - 0.21, x + 0.21, TOP_VIA_Y + 0.21)
    shape("TopMetal1", x - 0.85, 11.3, x + 0.85, TOP_VIA_Y + 0.7)
    port("Metal4", name, x - TRUNK_WIDTH / 2, NMOS_Y + 2.5, x + TRUNK_WIDTH / 2, NMOS_Y + 3.5)

# Bottom plates up to the NMOS gate buses
PLATE_X = 8.0
for side, bus_y in ((-1, gn_y), (1, gp_y)):
    x = side * PLATE_X
    shape("Metal5", x - 0.4, 11.5, x + 0.4, bus_y + 0.25)
    via(2, 5, x, bus_y, count=1)

# Bias resistors outside the MIMs, gate bus at the top head, ngate at the bottom
RES_Y = 5.0
for side, bus_y in ((-1, gn_y), (1, gp_y)):
    x = side * RES_X - 0.25
    place("rppd", {"w": "0.5u", "l": "9.5u", "b": "0"}, db.DTrans(x, RES_Y))
    shape("Metal1", x + 0.02, RES_Y + 9.63, x + 0.48, bus_y + 0.25)
    via(1, 2, x + 0.25, bus_y)
    shape("Metal1", x + 0.02, -1.5, x + 0.48, RES_Y - 0.13)
port("Metal1", "ngate", -RES_X - 0.23, -1.8, RES_X + 0.23, -1.4)

layout.write(output)
print(f"wrote {output}")
