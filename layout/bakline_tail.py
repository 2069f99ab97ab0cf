# bakline tail mirror and bias
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Drawing, wire_small_mos  # noqa: E402

output = globals().get("out", "build/gds/bakline_tail.gds")
drawing = Drawing("bakline_tail")
shape, port, place, via = drawing.shape, drawing.port, drawing.place, drawing.via

# Finger geometry of the kit's MOS PCells at l = 0.13 um
PITCH = 0.51
GAP = 0.5
DUMMY_WIDTH = 0.81

# Local heights of a tail row, from the bottom of the active area, gate side up
FINGER = 6.0
GATE_BAR = (FINGER + 0.18, FINGER + 0.48)
GATE_BUS = (FINGER + 0.20, FINGER + 0.46)
SOURCE_END = -0.55
TAIL_BUS = (0.2, 1.4)
TAIL_VIA = 0.8
DIODE_VIA = 2.4
REPLICA_DRAIN = 0.4
REPLICA_SOURCE = 1.3

pins = []


def strip(k, pitch=PITCH):
    return 0.07 + pitch * k, 0.23 + pitch * k


def centre(k, pitch=PITCH):
    return 0.15 + pitch * k


def width(fingers, pitch=PITCH):
    return 0.3 + pitch * fingers


def gate_bar(fingers, trans, bottom=GATE_BAR[0]):
    """Poly bar over every finger's top end, one contact a finger, and the Metal1 gate bus."""
    shape("GatPoly", 0.255, bottom, 0.555 + PITCH * (fingers - 1), bottom + 0.3, trans)
    for k in range(fingers):
        x = 0.405 + PITCH * k
        shape("Cont", x - 0.08, bottom + 0.07, x + 0.08, bottom + 0.23, trans)
    shape("Metal1", 0.07, bottom + 0.02, 0.74 + PITCH * (fingers - 1), bottom + 0.28, trans)


# Tail rows of 2-finger segments of XMTAIL and XMTD, a dummy at each end and one in the centre
SEGMENT = 2
HALF = ["dummy"] + ["tail"] * 5 + ["diode"] + ["tail"] * 5
TRUNK_SLOTS = (2, 9)


def segment(kind, trans):
    """One slot of a tail row: sources down to the vss rail, drains up to their net, gate to ctrl."""
    if kind == "dummy":
        place("nmos", {"w": f"{FINGER:g}u", "l": "0.13u", "ng": "1"}, trans)
        gate_bar(1, trans)
        for k in (0, 1):
            x1, x2 = strip(k)
            shape("Metal1", x1, SOURCE_END, x2, GATE_BUS[0], trans)
        return

    if kind == "replica":
        # The replica's source stays off the rail, and its drain joins its own gate bus
        place("nmos", {"w": "1.8u", "l": "0.13u", "ng": "1"}, trans)
        shape("GatPoly", 0.34, 1.98, 0.47, GATE_BAR[0] + 0.02, trans)
        gate_bar(1, trans)
        shape("Metal1", strip(1)[0], 1.8, strip(1)[1], GATE_BUS[0], trans)
        via(1, 4, centre(1), REPLICA_DRAIN, trans)
        via(1, 4, centre(0), REPLICA_SOURCE, trans)
        return

    place("nmos", {"w": f"{FINGER * SEGMENT:g}u", "l": "0.13u", "ng": str(SEGMENT)}, trans)
    gate_bar(SEGMENT, trans)
    via(1, 2, 0.405 + PITCH * (SEGMENT // 2), sum(GATE_BUS) / 2, trans)
    for k in range(0, SEGMENT + 1, 2):
        shape("Metal1", strip(k)[0], SOURCE_END, strip(k)[1], 0.0, trans)
    for k in range(1, SEGMENT + 1, 2):
        if kind == "tail":
            via(1, 3, centre(k), TAIL_VIA, trans, rows=2)
        else:
            via(1, 4, centre(k), DIODE_VIA, trans, rows=2)


def slots(middle):
    kinds = HALF + [middle] + HALF[::-1]
    sizes = [DUMMY_WIDTH if kind in ("dummy", "replica") else width(SEGMENT) for kind in kinds]
    total = sum(sizes) + GAP * (len(sizes) - 1)
    left = -total / 2
    placed = []
    for index, (kind, size) in enumerate(zip(kinds, sizes)):
        placed.append((kind, left, left + size, index > len(HALF)))
        left += size + GAP
    return placed


def row(y, flip, middle):
    """Place one tail row whose sources meet its active area at y."""
    placed = slots(middle)
    for kind, left, right, mirrored in placed:
        x = right if mirrored else left
        if flip:
            trans = db.DTrans(db.DTrans.R180 if mirrored else db.DTrans.M0, x, y)
        else:
            trans = db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0, x, y)
        segment(kind, trans)

    # Run the tail bus on Metal3 over the drains, split around a replica
    local = db.DTrans(db.DTrans.M0, 0, y) if flip else db.DTrans(0, y)
    real = [(left, right) for kind, left, right, _ in placed if kind in ("tail", "diode")]
    if middle == "replica":
        half_count = len(real) // 2
        spans = [(real[0][0], real[half_count - 1][1]), (real[half_count][0], real[-1][1])]
    else:
        spans = [(real[0][0], real[-1][1])]
    for x1, x2 in spans:
        shape("Metal3", x1, TAIL_BUS[0], x2, TAIL_BUS[1], local)
    return placed, local


# Face the two rows' gates onto one ctrl bus, with a vss rail under each row's sources
ROWS = [(1.0, False, "replica"), (15.0, True, "dummy")]
RAILS = [(-1.5, 0.5), (15.5, 17.5)]
CTRL_BUS = (7.2, 8.8)
rows = [row(y, flip, middle) for y, flip, middle in ROWS]
placed = rows[0][0]
array_left, array_right = placed[0][1], placed[-1][2]
OUTER_LEFT, OUTER_RIGHT = array_left - 3.0, array_right + 3.0
print(f"placed the tail array, {len(ROWS)} rows of {len(placed)} slots, {array_right - array_left:.2f} um wide")


def local_span(low, high, flip, y):
    return (y - high, y - low) if flip else (y + low, y + high)


# Lay the vss rails over ptap1 bars and join them by posts at both ends
for y1, y2 in RAILS:
    place("ptap1", {"w": f"{OUTER_RIGHT - OUTER_LEFT - 0.2:.2f}u", "l": "0.5u"},
          db.DTrans(OUTER_LEFT + 0.1, (y1 + y2) / 2 - 0.25))
    shape("Metal1", OUTER_LEFT, y1, OUTER_RIGHT, y2)
TIE_Y = (-3.6, -3.1)
for x1, x2 in ((OUTER_LEFT, array_left - 0.5), (array_right + 0.5, OUTER_RIGHT)):
    shape("Metal1", x1, TIE_Y[0], x2, RAILS[-1][1])
port("Metal1", "vss", OUTER_LEFT, RAILS[0][0], array_left - 0.5, RAILS[0][1])

# Join the gate buses on Metal2, and take ctrl down a post at the left end
CTRL_POST = (OUTER_LEFT + 0.6, array_left - 0.9)
CTRL_RISER = (sum(CTRL_POST) / 2, -2.3)
shape("Metal2", OUTER_LEFT + 0.6, CTRL_BUS[0], OUTER_RIGHT - 0.6, CTRL_BUS[1])
shape("Metal2", CTRL_POST[0], CTRL_RISER[1] - 0.3, CTRL_POST[1], CTRL_BUS[1])
port("Metal2", "ctrl", CTRL_POST[0], CTRL_BUS[0], CTRL_POST[1], CTRL_BUS[1])
via(2, 4, *CTRL_RISER)
pins.append(("ctrl", *CTRL_RISER, "Metal4", 0.2))

# Raise the tail trunks from both row buses to the bar above the array
TRUNK = 2.0
BAR = (18.0, 21.0)
trunk_bottom = min(local_span(*TAIL_BUS, flip, y)[0] for y, flip, _ in ROWS)
trunks = []
for index in TRUNK_SLOTS:
    for side in (placed[index], placed[-1 - index]):
        trunks.append((side[1] + side[2]) / 2)
for x in trunks:
    shape("Metal4", x - TRUNK / 2, trunk_bottom, x + TRUNK / 2, BAR[0])
    for _, local in rows:
        via(3, 4, x, sum(TAIL_BUS) / 2, local, columns=3, rows=2)
shape("Metal4", min(trunks) - TRUNK / 2, BAR[0], max(trunks) + TRUNK / 2, BAR[1])
port("Metal4", "tail", -2.0, BAR[0], 2.0, BAR[1])

# Find the diode columns over the XMTD drains, up to the highest diode via
DIODE_COLUMN = 1.0
diode_columns = []
for kind, left, right, mirrored in placed:
    if kind == "diode":
        x = right - centre(1) if mirrored else left + centre(1)
        diode_columns.append((x - DIODE_COLUMN / 2, x + DIODE_COLUMN / 2))
diode_top = max(y - DIODE_VIA if flip else y + DIODE_VIA for y, flip, _ in ROWS)

# Take the replica's drain and source down to the channel
replica_left = rows[0][0][len(HALF)][1]
replica_base = ROWS[0][0]
pins.append(("ngate", replica_left + centre(1), replica_base + REPLICA_DRAIN, "Metal4", 0.2))
pins.append(("reps", replica_left + centre(0), replica_base + REPLICA_SOURCE, "Metal4", 0.2))

# Tie the substrate above the small NMOS row, and take vss down from there
place("ptap1", {"w": f"{OUTER_RIGHT - OUTER_LEFT - 0.2:.2f}u", "l": "0.5u"},
      db.DTrans(OUTER_LEFT + 0.1, TIE_Y[0]))
shape("Metal1", OUTER_LEFT, TIE_Y[0] + 0.1, OUTER_RIGHT, TIE_Y[1] - 0.1)
VSS_RISER = (placed[-4][1] + placed[-4][2]) / 2
via(1, 4, VSS_RISER, sum(TIE_Y) / 2)
pins.append(("vss", VSS_RISER, sum(TIE_Y) / 2, "Metal4", 0.2))

# Plan the small NMOS row and the channel under it
NMOS_BASE = -7.0
CHANNEL_TOP = NMOS_BASE - 1.6
CHANNEL_NETS = ["ctrl", "tail_diode", "ngate", "reps", "vss", "nbias", "iref", "en", "enb",
                "pbias", "feed", "vdd"]
TRACK_PITCH = 0.7
CHANNEL_Y = {net: CHANNEL_TOP - 0.3 - TRACK_PITCH * k for k, net in enumerate(CHANNEL_NETS)}
CHANNEL_BOTTOM = CHANNEL_TOP - 0.6 - TRACK_PITCH * (len(CHANNEL_NETS) - 1)
PMOS_TOP = CHANNEL_BOTTOM - 2.0

for low, high in diode_columns:
    shape("Metal4", low, CHANNEL_Y["tail_diode"] - 0.3, high, diode_top + 0.5)
    pins.append(("tail_diode", (low + high) / 2, diode_top, "Metal4", high - low))


def mos(kind, w, l, ng, x, nets, flip=False):
    """Place a MOS, draw its gate bar and buses, and bring gate, source and drain to the channel."""
    base = PMOS_TOP if flip else NMOS_BASE
    trans = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, x, base)
    cell = place(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, trans)
    source, drain, last_strip = wire_small_mos(cell, trans, shape, via, drawing.boxes)

    sign = -1 if flip else 1
    for net, px, py in ((nets["g"], -0.47, -0.95), (nets["s"], source + 0.08, -0.65),
                        (nets["d"], drain + 0.08, -1.0)):
        pins.append((net, x + px, base + sign * py, "Metal2", 0.2))
    return x + last_strip + 0.23


def resistor(w, l, x, nets, base=NMOS_BASE):
    """rppd lying along the row, a head at each end dropped to the channel."""
    origin = x + l + 0.61
    place("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}, db.DTrans(db.DTrans.R90, origin, base))
    y = base + w / 2
    for net, hx in zip(nets, (origin - l - 0.28, origin + 0.28)):
        via(1, 2, hx, y)
        pins.append((net, hx, y, "Metal2", 0.2))
    return origin + 0.61


# Place XRPIN, the matched pair between dummies, the cascode and enable devices, XRREP and XRSUP
SPACE = 1.3
x = OUTER_LEFT + 1.0
x = resistor(2, 2, x, ("iref", "nbias")) + SPACE
DUMMY = {"d": "vss", "g": "vss", "s": "vss"}
REFERENCE = {"d": "nbias", "g": "nbias", "s": "vss"}
COPY = {"d": "pbias", "g": "nbias", "s": "vss"}
for nets in (DUMMY, REFERENCE, COPY, COPY, REFERENCE, DUMMY):
    x = mos("nmos", 1, 1, 1, x, nets) + SPACE
x = mos("nmos", 7.2, 0.13, 4, x, {"d": "ctrl", "g": "ngate", "s": "tail_diode"}) + SPACE
x = mos("nmos", 2, 0.13, 1, x, {"d": "ctrl", "g": "enb", "s": "vss"}) + SPACE
x = mos("nmos", 0.5, 0.13, 1, x, {"d": "enb", "g": "en", "s": "vss"}) + SPACE
replica_resistor = x
x = resistor(1, 10.5, x, ("reps", "vss"))

# Stack XRSUP over XRREP, offset so that their heads drop on separate lines
SUPPLY_BASE = NMOS_BASE + 1.9
SUPPLY_OFFSET = 0.6
x = max(x, resistor(0.5, 20, replica_resistor + SUPPLY_OFFSET, ("ngate", "vdd"), SUPPLY_BASE))
print(f"placed the small NMOS row from x {OUTER_LEFT + 1.0:.2f} to {x:.2f}")

# PMOS mirror row of 2-finger segments, flipped so that the sources face the channel
L_PITCH = 1.38
FINGER_LENGTH = 12.0
MIRROR_HALF = ["dummy", "feed", "feed", "pbias", "feed", "feed"]
MIRROR_CENTRE = "ngate"
DRAIN_Y = {"feed": 3.0, "pbias": 6.0, "ngate": 9.0}
MIRROR_GATE = FINGER_LENGTH + 0.18


def mirror_segment(net, trans):
    fingers = 1 if net == "dummy" else 2
    place("pmos", {"w": f"{FINGER_LENGTH * fingers:g}u", "l": "1u", "ng": str(fingers)}, trans)
    shape("GatPoly", 0.34, MIRROR_GATE, 0.34 + L_PITCH * (fingers - 1) + 1.0, MIRROR_GATE + 0.3, trans)
    for k in range(fingers):
        x = 0.84 + L_PITCH * k
        shape("Cont", x - 0.08, MIRROR_GATE + 0.07, x + 0.08, MIRROR_GATE + 0.23, trans)
    if net == "dummy":
        shape("Metal1", 0.07, MIRROR_GATE + 0.02, 1.61, MIRROR_GATE + 0.28, trans)
        for k in (0, 1):
            x1, x2 = strip(k, L_PITCH)
            shape("Metal1", x1, -0.8, x2, MIRROR_GATE + 0.02, trans)
        return
    for k in (0, 2):
        shape("Metal1", strip(k, L_PITCH)[0], -0.8, strip(k, L_PITCH)[1], 0.0, trans)
    via(1, 2, centre(1, L_PITCH), DRAIN_Y[net], trans)


kinds = MIRROR_HALF + [MIRROR_CENTRE] + MIRROR_HALF[::-1]
sizes = [width(1 if net == "dummy" else 2, L_PITCH) for net in kinds]
left = -(sum(sizes) + GAP * (len(sizes) - 1)) / 2
mirror = []
for index, (net, size) in enumerate(zip(kinds, sizes)):
    mirrored = index > len(MIRROR_HALF)
    trans = db.DTrans(db.DTrans.R180 if mirrored else db.DTrans.M0, left + size if mirrored else left, PMOS_TOP)
    mirror_segment(net, trans)
    mirror.append((net, left, left + size))
    left += size + GAP
mirror_left, mirror_right = mirror[0][1], mirror[-1][2]
print(f"placed the PMOS mirror row, {len(mirror)} segments, {mirror_right - mirror_left:.2f} um wide")
flip = db.DTrans(db.DTrans.M0, 0, PMOS_TOP)

# Run one gate bus over every real segment, and a drain bus for each net
shape("Metal1", mirror[1][1] + 0.07, MIRROR_GATE + 0.02, mirror[-2][2] - 0.07, MIRROR_GATE + 0.28, flip)
drain_x = {}
for net, left, right in mirror:
    if net != "dummy":
        drain_x.setdefault(net, []).append((left + right) / 2)

# Keep the ngate riser 1 um off the centre line, clear of the pbias riser there
risers = {"feed": max(drain_x["feed"]) - 0.5, "ngate": max(drain_x["ngate"]) + 1.0}
for net, xs in drain_x.items():
    ends = xs + [risers[net]] if net in risers else xs
    shape("Metal2", min(ends) - 0.3, DRAIN_Y[net] - 0.3, max(ends) + 0.3, DRAIN_Y[net] + 0.3, flip)

# Raise pbias from the gate bus through the XMPD drains, and feed and ngate from their buses
gate_y = PMOS_TOP - MIRROR_GATE - 0.15
via(1, 4, 0.0, gate_y)
via(2, 4, 0.0, PMOS_TOP - DRAIN_Y["pbias"])
pins.append(("pbias", 0.0, gate_y, "Metal4", 0.2))
for net, x in risers.items():
    via(2, 4, x, PMOS_TOP - DRAIN_Y[net])
    pins.append((net, x, PMOS_TOP - DRAIN_Y[net], "Metal4", 0.2))

# Tie the well under the sources, which also carries vdd
NTAP_Y = PMOS_TOP + 0.6
place("ntap1", {"w": f"{mirror_right - mirror_left:.2f}u", "l": "1u"}, db.DTrans(mirror_left, NTAP_Y))
port("Metal1", "vdd", mirror_left + 0.21, NTAP_Y + 0.03, mirror_left + 4.0, NTAP_Y + 0.97)
vdd_x = mirror_left + 5.0
via(1, 2, vdd_x, NTAP_Y + 0.5)
pins.append(("vdd", vdd_x, NTAP_Y + 0.5, "Metal2", 0.2))

# Place the feed switch and the inverter's PMOS beside the mirror, in the same well
x = mirror_right + 2.0
switch_left = x
x = mos("pmos", 16, 0.13, 8, x, {"d": "ctrl", "g": "enb", "s": "feed"}, flip=True) + SPACE
x = mos("pmos", 1, 0.13, 1, x, {"d": "enb", "g": "en", "s": "vdd"}, flip=True)
well_right = x + 0.5
shape("NWell", mirror_left - 0.6, PMOS_TOP - MIRROR_GATE - 0.9, well_right, NTAP_Y + 1.24)
shape("pSD", mirror_left - 0.18, PMOS_TOP - FINGER_LENGTH - 0.3, mirror_right + 0.18, PMOS_TOP + 0.3)
shape("pSD", switch_left - 0.18, PMOS_TOP - 2.3, x + 0.18, PMOS_TOP + 0.3)


def check_pins():
    """Stop on two drops on one layer that would touch."""
    spans = [(layer, x, w, min(y, CHANNEL_Y[net]), max(y, CHANNEL_Y[net]), net)
             for net, x, y, layer, w in pins]
    for i, first in enumerate(spans):
        for second in spans[i + 1:]:
            near = abs(first[1] - second[1]) < (first[2] + second[2]) / 2 + 0.3
            if first[0] == second[0] and near and first[3] < second[4] and second[3] < first[4]:
                raise RuntimeError(f"{first[0]} drops of {first[5]} at x {first[1]:.2f}"
                                   f" and {second[5]} at x {second[1]:.2f} collide")


def channel():
    """Drop every pin onto its net's Metal3 track."""
    spans = {}
    for net, x, y, layer, w in pins:
        track = CHANNEL_Y[net]
        if w == 0.2:
            shape(layer, x - 0.1, min(y, track), x + 0.1, max(y, track))
        via(2 if layer == "Metal2" else 3, 3 if layer == "Metal2" else 4, x, track)
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        y = CHANNEL_Y[net]
        shape("Metal3", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
    return spans


check_pins()
spans = channel()
print(f"routed {len(pins)} pins on {len(spans)} channel tracks")

# Label the bias and control ports at the channel's left end
for net in ("iref", "nbias", "en", "ngate"):
    y = CHANNEL_Y[net]
    left = min(spans[net]) - 0.3
    port("Metal3", net, left, y - 0.15, left + 1.0, y + 0.15)

drawing.write(output)
