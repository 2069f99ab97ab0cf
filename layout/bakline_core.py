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


def half(device, fingers, trans, drain_y, gate_tap):
    """One half of a pair: sources run down, drains join on a Metal2 collector across the half."""
    place(device, {"w": f"{FINGER * fingers:g}u", "l": "0.13u", "ng": str(fingers)}, trans)
    gate_bar(fingers, trans)
    for k in range(0, fingers + 1, 2):
        x1, x2 = strip(k)
        shape("Metal1", x1, SOURCE_END, x2, 0.0, trans)
    drains = [sum(strip(k)) / 2 for k in range(1, fingers + 1, 2)]
    for x in drains:
        via(1, 2, x, drain_y, trans)
    shape("Metal2", drains[0] - 0.15, drain_y - WIRE / 2, drains[-1] + 0.15, drain_y + WIRE / 2, trans)

    # Tap the gate bus at its quarters
    if gate_tap is None:
        return
    for k in (fingers // 4, fingers - 1 - fingers // 4):
        centre = 0.405 + PITCH * k
        if gate_tap == "outer":
            shape("Metal1", centre - 0.13, GATE_BUS[0], centre + 0.13, OUTER_BUS[1], trans)
            via(1, 2, centre, OUTER_VIA, trans)
        else:
            via(1, 2, centre, sum(GATE_BUS) / 2, trans)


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

# Collector heights, local to a row, and the PMOS B gate bus, which carries xp between the A halves
PMOS_DRAIN = 0.45
NMOS_DRAIN = 0.5
CROSSING = 1.2
B_GATE_BUS = (2.20, 2.70)

# Wire widths: a half's collector and each xp drop carry one half's drain current, the xn drop
# between the rows carries two
WIRE = 0.3
XN_TRUNK = 0.5
MIM = 11.5
MIM_GAP = 6.0
TOP_VIA_Y = 13.2


def centre_x(slot, local_x):
    return (slot[2] * db.DPoint(local_x, 0.0)).x


def drain_x(slot, k):
    return centre_x(slot, sum(strip(k)) / 2)


# PMOS row: XMP1 (drain xp, gate xn) as A, XMP2 (drain xn, gate xp) as B
pmos = row("pmos", 14, PMOS_Y, False, drains={"a": PMOS_DRAIN, "b": PMOS_DRAIN},
           gates={"a": None, "b": None})
pmos_left, pmos_right = pmos[0][0], pmos[-1][1]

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

# Join the B collectors (xn) and the B gate buses (xp) across the centre
drain_y = PMOS_Y + PMOS_DRAIN
crossing_y = PMOS_Y + CROSSING
gate_y = PMOS_Y + sum(GATE_BUS) / 2
inner = drain_x(pmos[2], 1)
shape("Metal2", inner, drain_y - WIRE / 2, -inner, drain_y + WIRE / 2)
shape("Metal1", pmos[2][0] + 0.07, PMOS_Y + B_GATE_BUS[0], pmos[3][1] - 0.07, PMOS_Y + B_GATE_BUS[1])

# Cross xp and xn over at each A-B junction: xp rises from the A collector to the B gate bus on
# Metal3, xn drops from the A gate bus to the B collector on Metal2
XP_RISE = 0.29
XN_DROP = 0.26
for side, a_slot, b_slot in ((-1, pmos[1], pmos[2]), (1, pmos[4], pmos[3])):
    a_end = drain_x(a_slot, 13)
    b_end = drain_x(b_slot, 1)
    rise = b_slot[0] + XP_RISE if side < 0 else b_slot[1] - XP_RISE
    drop = a_slot[1] - XN_DROP if side < 0 else a_slot[0] + XN_DROP
    via(2, 3, a_end, drain_y)
    shape("Metal3", a_end, drain_y - WIRE / 2, rise, drain_y + WIRE / 2)
    shape("Metal3", rise - WIRE / 2, drain_y - WIRE / 2, rise + WIRE / 2, gate_y)
    via(1, 3, rise, gate_y)
    via(1, 2, drop, gate_y)
    shape("Metal2", drop - WIRE / 2, crossing_y - WIRE / 2, drop + WIRE / 2, gate_y)
    shape("Metal2", drop, crossing_y - WIRE / 2, b_end, crossing_y + WIRE / 2)
    shape("Metal2", b_end - WIRE / 2, drain_y, b_end + WIRE / 2, crossing_y)

# NMOS row, flipped so that its gates face the MIMs: XMN1 (xp, gp) as A, XMN2 (xn, gn) as B
nmos = row("nmos", 9, NMOS_Y, True, drains={"a": NMOS_DRAIN, "b": NMOS_DRAIN},
           gates={"a": "outer", "b": "inner"})
nmos_left, nmos_right = nmos[0][0], nmos[-1][1]
real_left, real_right = nmos[1][0], nmos[4][1]
inner = drain_x(nmos[2], 1)
shape("Metal2", inner, NMOS_Y - NMOS_DRAIN - WIRE / 2, -inner, NMOS_Y - NMOS_DRAIN + WIRE / 2)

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

# NMOS gate buses on Metal2 below the row
RES_X = 15.5
shape("Metal2", real_left, NMOS_Y - OUTER_BUS[1], RES_X + 0.5, NMOS_Y - OUTER_BUS[0])
shape("Metal2", -RES_X - 0.5, NMOS_Y - INNER_BUS[1], nmos[3][1], NMOS_Y - INNER_BUS[0])
gp_y = NMOS_Y - OUTER_VIA
gn_y = NMOS_Y - sum(INNER_BUS) / 2
port("Metal2", "gp", RES_X - 0.3, NMOS_Y - OUTER_BUS[1], RES_X + 0.5, NMOS_Y - OUTER_BUS[0])
port("Metal2", "gn", -RES_X - 0.5, NMOS_Y - INNER_BUS[1], -RES_X + 0.3, NMOS_Y - INNER_BUS[0])

# Coupling MIMs below the ring: XCC2 (xp over gn) left, XCC1 (xn over gp) right
for side in (-1, 1):
    x = MIM_GAP / 2 if side > 0 else -MIM_GAP / 2 - MIM
    place("cmim", {"w": f"{MIM:g}u", "l": f"{MIM:g}u"}, db.DTrans(x, 0.0))

# Tank trunks on Metal4: xp drops from both A halves, xn from the B collectors, each to its MIM
xp_x = drain_x(pmos[1], 11)
xn_x = drain_x(nmos[3], 1)
nmos_drain_y = NMOS_Y - NMOS_DRAIN
for x in (xp_x, -xp_x):
    via(2, 4, x, drain_y, count=2)
    via(2, 4, x, nmos_drain_y, count=2)
    shape("Metal4", x - WIRE / 2, nmos_drain_y, x + WIRE / 2, drain_y)
via(2, 4, xn_x, drain_y, count=3)
via(2, 4, xn_x, nmos_drain_y, count=3)
shape("Metal4", xn_x - XN_TRUNK / 2, nmos_drain_y, xn_x + XN_TRUNK / 2, drain_y)
for name, x in (("xp", xp_x), ("xn", xn_x)):
    shape("Metal4", x - WIRE / 2, TOP_VIA_Y - 0.4, x + WIRE / 2, nmos_drain_y)
    via(4, 5, x, TOP_VIA_Y)
    shape("Metal5", x - 0.5, TOP_VIA_Y - 0.4, x + 0.5, TOP_VIA_Y + 0.4)
    shape("TopVia1", x - 0.21, TOP_VIA_Y - 0.21, x + 0.21, TOP_VIA_Y + 0.21)
    shape("TopMetal1", x - 0.85, 11.0, x + 0.85, TOP_VIA_Y + 0.7)
    port("Metal4", name, x - WIRE / 2, NMOS_Y + 2.3, x + WIRE / 2, NMOS_Y + 3.3)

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
