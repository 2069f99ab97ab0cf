# bakline band bank
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import wire_small_mos  # noqa: E402

output = globals().get("out", "build/gds/bakline_bank.gds")

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("bakline_bank")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PINS = {"Metal3": (30, 2, 25), "TopMetal1": (126, 2, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
VIA = 0.19
MIRROR = db.DTrans(db.DTrans.M90)


def shape(name, x1, y1, x2, y2, trans=db.DTrans()):
    area = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[name])).insert(area.transformed(trans))


def port(metal, text, x1, y1, x2, y2):
    number, pin, label = PINS[metal]
    shape(metal, x1, y1, x2, y2)
    top.shapes(layout.layer(number, pin)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(number, label)).insert(db.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


def place(device, params, trans):
    cell = layout.create_cell(device, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {device}: set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


def via(lower, upper, x, y, trans=db.DTrans()):
    """Stack of cuts from Metal<lower> to Metal<upper>, with pads grown to the minimum area inside."""
    for level in range(lower, upper):
        shape(CUTS[level - 1], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, trans)
    for level in range(lower, upper + 1):
        half = VIA / 2 + 0.05 if level in (lower, upper) else 0.2
        shape(METALS[level - 1], x - half, y - half, x + half, y + half, trans)


def boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    return sorted({(box.left, box.bottom, box.right, box.top)
                   for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in region.each())})


# Unit array, drawn for the xp half at negative x and mirrored for xn
PITCH = 11.7
BRANCH = [2, 2, 1, 0, 1, 2, 2]
MIM = 9.75
MIM_X = -33.88
SWITCH_X = -21.8
SWITCH_SHIFT = 1.0
FINGERS = 10
FINGER = 2.0
MOSCAP_X = -9.26
MOSCAP_RISE = 2.0
MOSCAP_W = 21.7
MOSCAP_NG = 7
MOSCAP_TOP = MOSCAP_W / MOSCAP_NG
TRACK = {"plate0": -20.5, "switch0": -19.1, "plate1": -17.7, "switch1": -16.3,
         "plate2": -14.9, "switch2": -13.5, "mos1": -12.3, "mos2": -11.1}
GATE_TRACKS = {2: [0.0], 1: [-0.8, 0.8], 0: [-1.6, 1.6]}
SPINE_X = MOSCAP_X + 6.01
HEAD_Y = -2.33
FIXED_Y = 7 * PITCH + 1.0
FIXED_L = 5.5
PLATE_STACKS = (1, 5, 9)


def rows_of(branch):
    return [row for row, bit in enumerate(BRANCH) if bit == branch]


def track(name, y1, y2, trans):
    x = TRACK[name]
    shape("Metal4", x - 0.1, min(y1, y2) - 0.15, x + 0.1, max(y1, y2) + 0.15, trans)


def switch(row, trans):
    """Unit switch turned upright: gate bus toward the MIM, sources toward the MOS capacitor."""
    base = row * PITCH
    start = base + SWITCH_SHIFT
    own = db.DTrans(db.DTrans.R90, SWITCH_X, start)
    local = trans * own
    place("nmos", {"w": f"{FINGERS * FINGER:g}u", "l": "0.13u", "ng": str(FINGERS)}, local)
    end = 0.23 + 0.51 * FINGERS
    middle = FINGER / 2
    bus = FINGER + 0.33

    # Gate bar, one contact a finger, and the Metal1 bus over it
    shape("GatPoly", 0.255, FINGER + 0.18, 0.555 + 0.51 * (FINGERS - 1), FINGER + 0.48, local)
    for k in range(FINGERS):
        centre = 0.405 + 0.51 * k
        shape("Cont", centre - 0.08, bus - 0.08, centre + 0.08, bus + 0.08, local)
    shape("Metal1", 0.07, FINGER + 0.20, end, FINGER + 0.46, local)

    # Sources out to a rail, drains up to a Metal2 bar
    for k in range(0, FINGERS + 1, 2):
        shape("Metal1", 0.07 + 0.51 * k, -0.8, 0.23 + 0.51 * k, 0.0, local)
    shape("Metal1", 0.07, -0.8, end, -0.5, local)
    for k in range(1, FINGERS + 1, 2):
        via(1, 2, 0.15 + 0.51 * k, middle, local)
    shape("Metal2", 0.15 + 0.51 - 0.145, middle - 0.145, 0.15 + 0.51 * (FINGERS - 1) + 0.145, middle + 0.145,
          local)

    # Plate down to the drain bar at three points
    for k in PLATE_STACKS:
        y = start + 0.15 + 0.51 * k
        via(2, 5, SWITCH_X - middle, y, trans)
        shape("Metal5", MIM_X + MIM + 0.5, y - 0.3, SWITCH_X - middle + 0.3, y + 0.3, trans)
    branch = BRANCH[row]
    plate_y = start + 0.15 + 0.51 * PLATE_STACKS[1]
    gate_y = start + 0.15 + 0.51 * 3
    shape("Metal3", SWITCH_X - middle, plate_y - 0.15, TRACK[f"plate{branch}"], plate_y + 0.15, trans)
    via(3, 4, TRACK[f"plate{branch}"], plate_y, trans)
    via(1, 3, SWITCH_X - bus, gate_y, trans)
    shape("Metal3", SWITCH_X - bus, gate_y - 0.15, TRACK[f"switch{branch}"], gate_y + 0.15, trans)
    via(3, 4, TRACK[f"switch{branch}"], gate_y, trans)
    return plate_y, gate_y


def moscap(row, trans):
    """MOS capacitor in its own ring of substrate ties, gate bus up, drain and source joined below."""
    base = row * PITCH + MOSCAP_RISE
    local = trans * db.DTrans(MOSCAP_X, base)
    place("nmos", {"w": f"{MOSCAP_W}u", "l": "0.3u", "ng": str(MOSCAP_NG)}, local)
    shape("GatPoly", 0.34, MOSCAP_TOP + 0.17, 4.72, MOSCAP_TOP + 0.49, local)
    for k in range(MOSCAP_NG):
        centre = 0.49 + 0.68 * k
        shape("Cont", centre - 0.08, MOSCAP_TOP + 0.26, centre + 0.08, MOSCAP_TOP + 0.42, local)
    shape("Metal1", 0.34, MOSCAP_TOP + 0.21, 4.72, MOSCAP_TOP + 0.47, local)
    for k in range(8):
        shape("Metal1", 0.07 + 0.68 * k, -0.8, 0.23 + 0.68 * k, 0.0, local)
    shape("Metal1", 0.07, -0.8, 4.99, -0.5, local)

    # Ring of four ptap1 bars joined on Metal1
    place("ptap1", {"w": "7.46u", "l": "0.5u"}, local * db.DTrans(-1.2, -2.0))
    place("ptap1", {"w": "7.46u", "l": "0.5u"}, local * db.DTrans(-1.2, 5.4))
    place("ptap1", {"w": "0.5u", "l": "6.9u"}, local * db.DTrans(-1.2, -1.5))
    place("ptap1", {"w": "0.5u", "l": "6.9u"}, local * db.DTrans(5.76, -1.5))
    for x1, y1, x2, y2 in ((-1.1, -1.9, 6.16, -1.6), (-1.1, 5.5, 6.16, 5.8),
                           (-1.1, -1.9, -0.8, 5.8), (5.86, -1.9, 6.16, 5.8)):
        shape("Metal1", x1, y1, x2, y2, local)

    # Gate out to the centre, joined across to the other half
    branch = BRANCH[row]
    gate_y = base + MOSCAP_TOP + 0.34
    via(1, 2, MOSCAP_X + 4.5, gate_y, trans)
    shape("Metal2", MOSCAP_X + 4.4, gate_y - 0.15, 0.0, gate_y + 0.15, trans)
    for x in GATE_TRACKS[branch]:
        if x <= 0:
            via(2, 4, x, gate_y, trans)

    # Switch source over the channel to the capacitor's rail
    mos_y = base - 0.65
    via(1, 2, SWITCH_X + 0.65, mos_y, trans)
    via(1, 2, MOSCAP_X + 0.15, mos_y, trans)
    shape("Metal2", SWITCH_X + 0.55, mos_y - 0.15, MOSCAP_X + 0.25, mos_y + 0.15, trans)
    if branch:
        via(2, 4, TRACK[f"mos{branch}"], mos_y, trans)
    return mos_y


def unit(row, trans):
    base = row * PITCH
    place("cmim", {"w": f"{MIM}u", "l": f"{MIM}u"}, trans * db.DTrans(MIM_X, base))
    plate_y, gate_y = switch(row, trans)
    mos_y = moscap(row, trans)
    return plate_y, gate_y, mos_y


def half(trans, node):
    taps = {}
    for row in range(len(BRANCH)):
        taps[row] = unit(row, trans)

    # Branch tracks, each from its highest unit down to its resistor heads
    for branch in range(3):
        rows = rows_of(branch)
        track(f"plate{branch}", taps[rows[-1]][0], HEAD_Y, trans)
        track(f"switch{branch}", taps[rows[-1]][1], HEAD_Y, trans)
        if branch:
            track(f"mos{branch}", taps[rows[0]][2], taps[rows[-1]][2], trans)

    # Tank node over the unit MIM top plates up to the fixed MIM
    centre = MIM_X + MIM / 2
    shape("TopMetal1", centre - 1.0, 0.41, centre + 1.0, FIXED_Y + 1.0, trans)
    place("cmim", {"w": "20u", "l": f"{FIXED_L}u"}, trans * db.DTrans(MIM_X, FIXED_Y))

    # Fixed MIM bottom plate over to the tie spine
    shape("Metal5", MIM_X + 20.0, FIXED_Y - 0.6, SPINE_X + 0.4, FIXED_Y + 0.2, trans)
    via(1, 5, SPINE_X, FIXED_Y - 0.2, trans)

    # Centre gate tracks
    for branch, xs in GATE_TRACKS.items():
        highest = rows_of(branch)[-1] * PITCH + MOSCAP_RISE + MOSCAP_TOP + 0.34
        for x in xs:
            if x <= 0:
                shape("Metal4", x - 0.1, CHANNEL_TOP - 0.5, x + 0.1, highest + 0.15, trans)


# Band lines below the array, resistors hang under their tracks
PULL_Y = [-19.6 - 0.8 * k for k in range(3)]
DRIVE_Y = [-44.6 - 0.8 * k for k in range(3)]
PULL_RISER = [-4.6 - 0.7 * k for k in range(3)]
DRIVE_RISER = [4.6 + 0.7 * k for k in range(3)]


def resistors(trans):
    for branch in range(3):
        for kind, length, lines in (("plate", 15.0, PULL_Y), ("switch", 40.0, DRIVE_Y)):
            x = TRACK[f"{kind}{branch}"]
            origin = round(HEAD_Y - 0.28 - length, 3)
            place("rhigh", {"w": "0.5u", "l": f"{length:g}u", "b": "0"},
                  trans * db.DTrans(x - 0.25, origin))
            via(1, 4, x, origin + length + 0.28, trans)
            low = origin - 0.28
            via(1, 2, x, low, trans)
            shape("Metal2", x - 0.1, lines[branch], x + 0.1, low, trans)
            via(2, 3, x, lines[branch], trans)
    for k in range(3):
        extent = -TRACK["plate0"] + 0.3
        shape("Metal3", -extent, PULL_Y[k] - 0.15, extent, PULL_Y[k] + 0.15)
        shape("Metal3", -extent, DRIVE_Y[k] - 0.15, extent, DRIVE_Y[k] + 0.15)


# Bottom block: NMOS row over the channel, PMOS row under it
NMOS_BASE = -63.0
CHANNEL_TOP = NMOS_BASE - 1.6
CHANNEL_NETS = ["gate2", "gate1", "gate0", "drive2", "drive1", "drive0", "pull2", "pull1", "pull0",
                "vss", "band2", "band1", "band0", "ref_gate", "ref_mirror", "ref_source",
                "ref_stack", "ref_low", "level", "vdd"]
TRACK_PITCH = 0.7
CHANNEL_Y = {net: CHANNEL_TOP - 0.3 - TRACK_PITCH * k for k, net in enumerate(CHANNEL_NETS)}
CHANNEL_BOTTOM = CHANNEL_TOP - 0.6 - TRACK_PITCH * (len(CHANNEL_NETS) - 1)
PMOS_BASE = CHANNEL_BOTTOM - 1.6
pins = []
risers = []


def mos(kind, w, l, ng, x, nets, flip=False):
    """Place a MOS, draw its gate bar and buses, and bring gate, source and drain to the channel."""
    base = PMOS_BASE if flip else NMOS_BASE
    trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, x, base)
    cell = place(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, trans)
    source, drain, last_strip = wire_small_mos(cell, trans, shape, via, boxes)

    sign = -1 if flip else 1
    for net, px, py in ((nets["g"], -0.47, -0.95), (nets["s"], source + 0.08, -0.65),
                        (nets["d"], drain + 0.08, -1.0)):
        pins.append((net, x + px, base + sign * py))
    return x + last_strip + 0.23, cell


def channel():
    """Drop every pin and riser onto its net's Metal3 track."""
    spans = {}
    for net, x, y in pins:
        y_track = CHANNEL_Y[net]
        shape("Metal2", x - 0.1, min(y, y_track), x + 0.1, max(y, y_track))
        via(2, 3, x, y_track)
        spans.setdefault(net, []).append(x)
    for net, x, y in risers:
        y_track = CHANNEL_Y[net]
        shape("Metal4", x - 0.1, min(y, y_track), x + 0.1, max(y, y_track))
        via(3, 4, x, y_track)
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        y = CHANNEL_Y[net]
        shape("Metal3", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
    return spans


def check_pins():
    """Stop on two Metal2 drops or two Metal4 risers that would touch."""
    for group, name in ((pins, "Metal2"), (risers, "Metal4")):
        drops = [(x, min(y, CHANNEL_Y[net]), max(y, CHANNEL_Y[net])) for net, x, y in group]
        for i, first in enumerate(drops):
            for second in drops[i + 1:]:
                if abs(first[0] - second[0]) < 0.5 and first[1] < second[2] and second[1] < first[2]:
                    raise RuntimeError(f"{name} drops at x {first[0]:.2f} and {second[0]:.2f} collide")


# Draw both halves of the array
half(db.DTrans(), "xp")
half(MIRROR, "xn")
resistors(db.DTrans())
resistors(MIRROR)

# Tie spines down from the rings to the bottom block's tie bar
TIE_BAR = NMOS_BASE + 11.0
for trans in (db.DTrans(), MIRROR):
    shape("Metal1", SPINE_X - 0.15, TIE_BAR + 0.1, SPINE_X + 0.15, FIXED_Y + 0.2, trans)

# Tank ports on the top plates of the fixed MIMs
for name, side in (("xp", -1), ("xn", 1)):
    centre = side * (-MIM_X - 10.0)
    port("TopMetal1", name, centre - 1.0, FIXED_Y + FIXED_L / 2 - 0.5, centre + 1.0, FIXED_Y + FIXED_L / 2 + 0.5)

# NMOS row: bit inverters, then the reference
INVERTERS = []
for bit in range(3):
    INVERTERS += [(f"XMI{bit}", f"gate{bit}", f"band{bit}"), (f"XMS{bit}", f"drive{bit}", f"band{bit}"),
                  (f"XML{bit}", f"pull{bit}", f"gate{bit}")]
x = -40.0
for name, out_net, in_net in INVERTERS:
    right, _ = mos("nmos", 0.5, 0.13, 1, x, {"d": out_net, "g": in_net, "s": "vss"})
    x = right + 1.3
REFERENCE_N = [
    (10, 1, 2, {"d": "ref_gate", "g": "ref_gate", "s": "vss"}),
    *[(10, 1, 2, {"d": "ref_mirror", "g": "ref_gate", "s": "ref_source"})] * 4,
    (8, 1, 2, {"d": "ref_stack", "g": "ref_stack", "s": "ref_low"}),
    (8, 1, 2, {"d": "ref_low", "g": "ref_low", "s": "vss"}),
    (10, 5, 1, {"d": "vss", "g": "level", "s": "vss"}),
]
for w, l, ng, nets in REFERENCE_N:
    right, _ = mos("nmos", w, l, ng, x, nets)
    x = right + 1.3
nmos_right = x

# Substrate bar over the NMOS row
place("ptap1", {"w": f"{nmos_right + 41.0:.2f}u", "l": "0.5u"}, db.DTrans(-41.0, TIE_BAR))
shape("Metal1", -40.9, TIE_BAR + 0.1, nmos_right - 0.1, TIE_BAR + 0.4)
via(1, 4, -40.5, TIE_BAR + 0.25)
risers.append(("vss", -40.5, TIE_BAR + 0.25))

# PMOS row, flipped so its pins face the channel: the level well, then the vdd well
def offsets(kind, w, l, ng):
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    strips = sorted({box[0] for box in boxes(cell, "Metal1")})
    return [-0.47, strips[0] + 0.08, strips[1] + 0.08]


def clear(x, kind, w, l, ng):
    """Shift a PMOS right until none of its drops lies under an NMOS drop."""
    taken = [px for _, px, _ in pins]
    while any(abs(x + offset - px) < 0.55 for offset in offsets(kind, w, l, ng) for px in taken):
        x += 0.1
    return round(x, 2)


def pmos_group(devices, x):
    start = None
    for w, l, ng, nets in devices:
        x = clear(x, "pmos", w, l, ng)
        start = x if start is None else start
        x, _ = mos("pmos", w, l, ng, x, nets, flip=True)
        x += 1.3
    return start, x - 1.3


LEVEL_WELL = []
for bit in range(3):
    LEVEL_WELL += [(1, 0.13, 1, {"d": f"gate{bit}", "g": f"band{bit}", "s": "level"}),
                   (1, 0.13, 1, {"d": f"pull{bit}", "g": f"gate{bit}", "s": "level"})]
VDD_WELL = [(1, 0.13, 1, {"d": f"drive{bit}", "g": f"band{bit}", "s": "vdd"}) for bit in range(3)]
VDD_WELL += [
    (4, 2, 2, {"d": "ref_mirror", "g": "ref_mirror", "s": "vdd"}),
    (4, 2, 2, {"d": "ref_gate", "g": "ref_mirror", "s": "vdd"}),
    (64, 2, 32, {"d": "level", "g": "ref_mirror", "s": "vdd"}),
    (0.15, 20, 1, {"d": "ref_gate", "g": "vss", "s": "vdd"}),
]
wells = [("level", *pmos_group(LEVEL_WELL, -39.7)), ]
wells.append(("vdd", *pmos_group(VDD_WELL, wells[0][2] + 5.0)))

# Wells, implant and one ntap1 bar under each group
for net, left, right in wells:
    shape("NWell", left - 0.9, PMOS_BASE - 5.2, right + 0.5, PMOS_BASE + 0.31)
    shape("pSD", left - 0.7, PMOS_BASE - 2.3, right + 0.18, PMOS_BASE + 0.3)
    place("ntap1", {"w": f"{right - left + 1.0:.2f}u", "l": "1u"}, db.DTrans(left - 0.6, PMOS_BASE - 4.6))
    via(1, 4, left - 0.2, PMOS_BASE - 4.1)
    risers.append((net, left - 0.2, PMOS_BASE - 4.1))

# Reference resistors across the top of the bottom block
RES_Y = NMOS_BASE + 13.0
for name, length, left_net, right_net, x in (("XRR", 100.0, "ref_source", "vss", -60.0),
                                            ("XRR2", 15.0, "level", "ref_stack", 45.0)):
    place("rppd", {"w": "0.5u", "l": f"{length:g}u", "b": "0"},
          db.DTrans(db.DTrans.R270, x, RES_Y + 0.25))
    for net, hx in ((left_net, x - 0.28), (right_net, x + length + 0.28)):
        via(1, 4, hx, RES_Y)
        risers.append((net, hx, RES_Y))

# Band lines and gate lines down to the channel
for bit in range(3):
    risers.append((f"pull{bit}", PULL_RISER[bit], PULL_Y[bit]))
    via(3, 4, PULL_RISER[bit], PULL_Y[bit])
    risers.append((f"drive{bit}", DRIVE_RISER[bit], DRIVE_Y[bit]))
    via(3, 4, DRIVE_RISER[bit], DRIVE_Y[bit])
for bit, xs in GATE_TRACKS.items():
    for x in xs:
        risers.append((f"gate{bit}", x, CHANNEL_TOP))

check_pins()
spans = channel()

# Supply and band ports at the channel's left end
for net in ("vdd", "vss", "band2", "band1", "band0"):
    y = CHANNEL_Y[net]
    left = min(spans[net]) - 0.3
    port("Metal3", net, left, y - 0.15, left + 1.0, y + 0.15)

layout.write(output)
print(f"wrote {output}")
