# discas column core drawn on sky130A: python3 layout/colcore.py OUT.gds
import sys

import gdstk

WIDTH = 20.0
SD = 0.46  # source and drain length
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
TEXT = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# met2 tracks; col lands on the drain of the reset-level gate
VSS, VDD = 0.4, 19.6
COL, NO, NR1, IBIAS, VBP, VCN, NG = 2.44, 5.0, 7.0, 9.0, 10.0, 11.0, 18.175

# sink sizes
UNIT_W, UNIT_L = 16, 2.5
DIODE_W, DIODE_L = 1.5, 4
UNIT_ROW = "DOOROROOD"
REF_CASCODE = (16, 1, 1)  # finger width, length, fingers
OUT_CASCODE = (8, 1, 5)
AZ_W, DUMMY_W, REF_W, SWITCH_L = 0.84, 0.42, 0.84, 0.15
INV_N_W, INV_P_W, INV_L = 0.42, 0.84, 0.15

top = gdstk.Cell("colcore")


def snap(value):
    return round(value * 200) / 200


def frame(ox=0.0, oy=0.0, swap=False, flip=False):
    def at(x, y):
        if swap:
            x, y = y, x
        x, y = ox + x, oy + y
        return (WIDTH - x if flip else x), y
    return at


PLAIN = frame()


def box(layer, x1, y1, x2, y2, at=PLAIN):
    (ax, ay), (bx, by) = at(x1, y1), at(x2, y2)
    top.add(gdstk.rectangle((snap(min(ax, bx)), snap(min(ay, by))),
                            (snap(max(ax, bx)), snap(max(ay, by))),
                            *LAYERS[layer]))


def square(layer, x, y, size, at=PLAIN):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, at)


def label(text, layer, x, y):
    top.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def spread(x1, x2, size, pitch):
    count = int((x2 - x1 - size) / pitch + 1e-6) + 1
    start = (x1 + x2 - (count - 1) * pitch) / 2
    return [start + k * pitch for k in range(count)]


def via1(x, y, at=PLAIN):
    square("via1", x, y, 0.15, at)
    square("met1", x, y, 0.32, at)
    square("met2", x, y, 0.32, at)


def via2(x, y, at=PLAIN):
    square("via2", x, y, 0.2, at)
    square("met2", x, y, 0.4, at)
    square("met3", x, y, 0.5, at)


def via3(x, y, at=PLAIN):
    square("via3", x, y, 0.2, at)
    square("met3", x, y, 0.5, at)
    square("met4", x, y, 0.5, at)


def track(x, y1, y2):
    box("met2", x - 0.2, min(y1, y2) - 0.2, x + 0.2, max(y1, y2) + 0.2)


def poly_contact(x, y, at=PLAIN, metal=True):
    square("licon", x, y, 0.17, at)
    square("npc", x, y, 0.37, at)
    square("li", x, y, 0.33, at)
    if metal:
        square("mcon", x, y, 0.17, at)
        square("met1", x, y, 0.32, at)


def contacts(x1, x2, y, at, metal=True):
    xs = spread(x1 + 0.12, x2 - 0.12, 0.17, 0.34)
    for x in xs:
        square("licon", x, y, 0.17, at)
    box("li", xs[0] - 0.165, y - 0.115, xs[-1] + 0.165, y + 0.115, at)
    if not metal:
        return
    for x in spread(xs[0] - 0.085, xs[-1] + 0.085, 0.17, 0.36):
        square("mcon", x, y, 0.17, at)
    box("met1", x1, y - 0.145, x2, y + 0.145, at)


def mos(at, w, l, fingers, spine="left", stretch=0.13, metal=True):
    """Fingers stacked upward from (0, 0), gates along x, contacted spine at one end."""
    box("diff", 0, 0, w, fingers * l + (fingers + 1) * SD, at)
    regions = [SD / 2 + k * (SD + l) for k in range(fingers + 1)]
    gates = [SD + l / 2 + k * (SD + l) for k in range(fingers)]
    x1 = -0.35 if spine == "left" else -0.13
    x2 = w + 0.35 if spine == "right" else w + stretch
    for y in gates:
        box("poly", x1, y - l / 2, x2, y + l / 2, at)
    if spine:
        x = -0.55 if spine == "left" else w + 0.55
        box("poly", x - 0.2, min(gates[0] - l / 2, gates[0] - 0.2),
            x + 0.2, max(gates[-1] + l / 2, gates[-1] + 0.2), at)
    for y in regions:
        contacts(0, w, y, at, metal)
    return regions, gates


def upright(x, y, w, l, spine="left", metal=True):
    """One finger with its gate along y; gives the x of its left column, gate and right column."""
    mos(frame(x, y, swap=True), w, l, 1, spine=spine, metal=metal)
    return x + SD / 2, x + SD + l / 2, x + 1.5 * SD + l


def slim_contact(x, y):
    square("licon", x, y, 0.17)
    square("npc", x, y, 0.37)
    box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    square("mcon", x, y, 0.17)
    square("met1", x, y, 0.32)


def plate(y, slot=None):
    """vss met1 over a unit's gate between its straps, slotted for a gate line out to x = slot.

    The col track crosses every unit on its way to the output cascode, so the
    output gates (ng) are covered, and the other units alike to keep the row even.
    """
    half = UNIT_L / 2 + SD / 2 - 0.32
    if slot is None:
        box("met1", 0.1, y - half, 17.7, y + half)
    else:
        box("met1", 0.1, y - half, 17.7, y - 0.3)
        box("met1", 0.1, y + 0.3, 17.7, y + half)
        box("met1", slot + 0.3, y - 0.3, 17.7, y + 0.3)
        via1(VSS, snap(y + (0.3 + half) / 2))
    via1(VSS, snap(y - (0.3 + half) / 2))


def ring(x1, y1, x2, y2, kind, hole=None):
    implant = "psdm" if kind == "p" else "nsdm"
    for a, b, c, d in ((x1, y1, x2, y1 + 0.4), (x1, y2 - 0.4, x2, y2),
                       (x1, y1, x1 + 0.4, y2), (x2 - 0.4, y1, x2, y2)):
        box("tap", a, b, c, d)
        box("li", a, b, c, d)
        box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    for x in spread(x1 + 0.5, x2 - 0.5, 0.17, 0.5):
        square("licon", x, y1 + 0.2, 0.17)
        square("licon", x, y2 - 0.2, 0.17)
    for y in spread(y1 + 0.5, y2 - 0.5, 0.17, 0.5):
        square("licon", x1 + 0.2, y, 0.17)
        square("licon", x2 - 0.2, y, 0.17)
    inside = "nsdm" if kind == "p" else "psdm"
    area = gdstk.rectangle((snap(x1 + 0.525), snap(y1 + 0.525)), (snap(x2 - 0.525), snap(y2 - 0.525)))
    if hole:
        cut = gdstk.rectangle(*[(snap(x), snap(y)) for x, y in hole])
        layer, datatype = LAYERS[inside]
        top.add(*gdstk.boolean(area, cut, "not", layer=layer, datatype=datatype))
    else:
        box(inside, x1 + 0.525, y1 + 0.525, x2 - 0.525, y2 - 0.525)
    if kind == "n":
        box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def to_vss(x, y, tie=True):
    box("met1", 0.1, y - 0.145, x, y + 0.145)
    via1(VSS, y)
    if tie:
        square("mcon", 0.5, y, 0.17)


def to_vdd(x, y, tie):
    box("met1", x, y - 0.145, WIDTH - 0.1, y + 0.145)
    via1(VDD, y)
    square("mcon", tie, y, 0.17)


def notched(layer, x1, y1, x2, y2, holes):
    area = [gdstk.rectangle((snap(x1), snap(y1)), (snap(x2), snap(y2)))]
    for hx1, hy1, hx2, hy2 in holes:
        hole = gdstk.rectangle((snap(hx1), snap(hy1)), (snap(hx2), snap(hy2)))
        area = gdstk.boolean(area, hole, "not")
    for polygon in area:
        polygon.layer, polygon.datatype = LAYERS[layer]
        top.add(polygon)


def gate_stub(x0, y, x):
    poly_contact(x0 - 0.55, y)
    box("met1", x0 - 0.71, y - 0.16, x + 0.16, y + 0.16)
    via1(x, y)


# buffers: current sources in one vdd well
ring(0.3, 0.5, 19.7, 51.96, "n")
box("lvtn", 1.62, 1.22, 18.38, 51.24)
# the gates of both halves meet on the centre line, all on vbp
for at in (frame(1.8, 1.4), frame(1.8, 1.4, flip=True)):
    regions, gates = mos(at, 8, 2, 20, stretch=0.2)
for k, r in enumerate(regions):
    y = 1.4 + r
    if k % 2:
        via1(5.0, y)
        via1(15.0, y)
    else:
        to_vdd(0.3, y, 19.5)
        square("mcon", 0.5, y, 0.17)
source_gate = 1.4 + gates[-1]
poly_contact(1.25, source_gate)
poly_contact(18.75, source_gate)
box("met1", 1.09, source_gate - 0.16, 18.91, source_gate + 0.16)
via1(VBP, source_gate)

# buffers: followers, each in its own well tied to its output
FINGERS = 32
follower_top = snap(54.5 + FINGERS * (0.7 + SD) + SD)
ring(0.3, 53.6, 9.1, follower_top + 0.9, "n")
ring(10.9, 53.6, 19.7, follower_top + 0.9, "n")
box("lvtn", 1.72, 54.32, 7.08, follower_top + 0.18)
box("lvtn", 12.92, 54.32, 18.28, follower_top + 0.18)
for at in (frame(1.9, 54.5), frame(1.9, 54.5, flip=True)):
    regions, gates = mos(at, 5, 0.7, FINGERS)
# each drain strap crosses both wells to the vss rail
for k, r in enumerate(regions):
    y = 54.5 + r
    if k % 2:
        to_vss(WIDTH - 1.9, y, tie=False)
    else:
        via1(5.0, y)
        via1(15.0, y)
follower_gate = 54.5 + gates[-1]
for x in (5.0, 15.0):
    square("mcon", x, 53.8, 0.17)
    via1(x, 53.8)
    track(x, 0.2, 54.5 + regions[-1])
poly_contact(1.35, follower_gate)
poly_contact(WIDTH - 1.35, follower_gate)
via1(1.35, follower_gate)
via1(WIDTH - 1.35, follower_gate)

# capacitors: dummy, R S S R R S S R, dummy
PITCH, SIDE = 16.8, 15.6
CAP0 = follower_top + 3.48
cap_top = CAP0 + 9 * PITCH + SIDE
box("met3", 1.3, CAP0 - 1.0, 18.7, cap_top + 1.0)
straps = {"R": [], "S": []}
for k, kind in enumerate("DRSSRRSSRD"):
    y = CAP0 + k * PITCH
    box("capm", 2.2, y, 17.8, y + SIDE)
    low = y - 0.8 if k == 0 else y
    high = y + SIDE + 0.8 if k == 9 else y + SIDE
    box("met4", 2.2, low, 17.8, high)
    for vx in spread(2.5, 17.5, 0.2, 1.0):
        for vy in spread(y + 0.3, y + SIDE - 0.3, 0.2, 1.0):
            square("via3", vx, vy, 0.2)
    if kind in straps:
        straps[kind].append(y + SIDE / 2)
    if k < 9:
        gap = y + SIDE + (PITCH - SIDE) / 2
        box("met2", 0.1, gap - 0.2, 9.5, gap + 0.2)
        for vx in spread(2.5, 9.3, 0.2, 0.8):
            via2(vx, gap)
        box("met4", 1.3, gap - 0.18, 18.7, gap + 0.18)
        for vx in spread(2.5, 17.5, 0.2, 1.0):
            square("via3", vx, gap, 0.2)
# dummy top plates tied to the bottom plate
for vx in spread(2.5, 17.5, 0.2, 1.0):
    via3(vx, CAP0 - 0.5)
    via3(vx, cap_top + 0.5)

# buses, with vss met4 shields between a bus and the plates of the other net
for kind, flip in (("R", False), ("S", True)):
    at = frame(flip=flip)
    box("met4", 0.1, CAP0 - 2.15, 0.9, cap_top + 2.15, at)
    box("met4", 0.1, CAP0 - 2.15, 1.6, CAP0 - 1.65, at)
    box("met4", 0.1, cap_top + 1.65, 2.08, cap_top + 2.15, at)
    edges = [CAP0 - 0.8]
    for y in straps[kind]:
        box("met4", 0.9, y - 1.0, 2.2, y + 1.0, at)
        edges += [y - 1.4, y + 1.4]
    edges.append(cap_top + 0.8)
    for y1, y2 in zip(edges[::2], edges[1::2]):
        box("met4", 1.3, y1, 1.75, y2, at)
        for vy in spread(y1 + 0.2, y2 - 0.2, 0.2, 1.0):
            square("via3", 1.525, vy, 0.2, at)
    for x, y in ((1.35, CAP0 - 1.9), (1.83, cap_top + 1.9)):
        via3(x, y, at)
        via2(x, y, at)
    box("met2", 1.15, follower_gate, 1.55, CAP0 - 1.9, at)

# switches: clamp, reset and signal gates with their inverters
ROW = snap(cap_top + 2.7)
LINES = {"vrst": 2.5, "shr": 3.3, "shs": 4.1, "caprst": 4.9}


def switch(ox, flip, width, line, source):
    at = frame(ox, ROW, flip=flip)
    mos(frame(ox, ROW + 1.5, swap=True, flip=flip), width, 0.15, 1)
    mos(frame(ox, ROW + 6.5 - width, swap=True, flip=flip), width, 0.15, 1, spine="right")
    mos(frame(ox + 1.67, ROW + 1.5, swap=True, flip=flip), 0.42, 0.15, 1)
    mos(frame(ox + 1.67, ROW + 5.66, swap=True, flip=flip), 0.84, 0.15, 1, spine=None)

    # gates: shared poly for the inverter, li below, met1 above.
    # The inverter's contact sits off its gate towards the source, so that
    # the drain strap can pass it.
    poly_contact(0.535, 0.95, at, metal=False)
    poly_contact(2.205, 0.95, at, metal=False)
    box("li", 0.37, 0.835, 2.37, 1.065, at)
    box("poly", 2.13, 1.92, 2.28, 5.66, at)
    square("poly", 2.365, 3.0, 0.4, at)
    poly_contact(2.365, 3.0, at)
    via1(2.365, 3.0, at)
    box("met2", 2.165, 2.3, 2.565, 5.1, at)
    via2(2.365, LINES[line], at)
    poly_contact(0.535, 7.05, at)
    box("met1", 0.375, 6.89, 2.045, 7.21, at)

    # drains and sources
    box("met1", 0.085, 1.5, 0.375, 6.5, at)
    box("met1", 0.695, 1.5, 0.985, 6.5, at)
    box("met1", 1.755, 1.5, 2.045, 7.21, at)
    box("met1", 2.365, 0.1, 2.655, 1.92, at)
    box("met1", 2.365, 5.66, 2.655, 8.0, at)
    via1(0.84, 6.2, at)
    box("met2", 0.64, 6.0, 1.04, 8.8, at)
    via2(0.84, 8.6, at)
    if source == "vrst":
        via1(0.23, LINES["vrst"], at)
        via2(0.23, LINES["vrst"], at)
    else:
        via1(0.23, 1.8, at)
        box("met2", 0.03, CAP0 - ROW + SIDE + 9 * PITCH + 1.9, 0.43, 1.8, at)


switch(1.6, False, 1, "shr", "cr")
switch(1.6, True, 1, "shs", "cs")
switch(5.4, False, 2, "caprst", "vrst")

box("tap", 0.3, ROW + 0.1, 19.7, ROW + 0.5)
box("li", 0.3, ROW + 0.1, 19.7, ROW + 0.5)
box("psdm", 0.175, ROW - 0.025, 19.825, ROW + 0.625)
box("met1", 0.1, ROW + 0.1, 19.9, ROW + 0.5)
box("tap", 0.3, ROW + 7.6, 19.7, ROW + 8.0)
box("li", 0.3, ROW + 7.6, 19.7, ROW + 8.0)
box("nsdm", 0.175, ROW + 7.475, 19.825, ROW + 8.125)
box("met1", 0.1, ROW + 7.6, 19.9, ROW + 8.0)
for x in spread(0.5, 19.5, 0.17, 0.5):
    for y in (ROW + 0.3, ROW + 7.8):
        square("licon", x, y, 0.17)
        square("mcon", x, y, 0.17)
via1(VSS, ROW + 0.3)
via1(VDD, ROW + 7.8)
box("nwell", 0.12, ROW + 4.32, 19.88, ROW + 8.18)
box("nsdm", 1.475, ROW + 1.375, 18.525, ROW + 3.625)
box("psdm", 1.475, ROW + 4.375, 18.525, ROW + 6.625)
for name, y in LINES.items():
    box("met3", 0.1, ROW + y - 0.2, 19.9, ROW + y + 0.2)
    label(name, "met3", 1.0, ROW + y)
box("met3", 2.19, ROW + 8.4, 17.81, ROW + 8.8)

# sink: bias diodes in a vdd well
SINK = ROW + 9.7
ring(0.3, SINK, 18.9, SINK + 8.24, "n")
box("lvtn", 1.72, SINK + 0.72, 18.08, SINK + 7.52)
y = SINK + 0.9
regions, gates = mos(frame(1.9, y), 16, 2, 1)
to_vdd(17.9, y + regions[0], 18.7)
via1(VCN, y + regions[1])
cascode_diode = y + regions[1]
y = SINK + 4.42
regions, gates = mos(frame(1.9, y), 8, 2, 1)
to_vdd(9.9, y + regions[0], 18.7)
box("met1", 9.9, y + regions[1] - 0.145, VBP + 0.16, y + regions[1] + 0.145)
via1(VBP, y + regions[1])
gate_stub(1.9, y + gates[0], VBP)
box("poly", 1.15, SINK + 0.9 + SD, 1.55, y + SD + 2)

# sink: pedestal below the Zero section, Zero section between it and the units
PEDESTAL = SINK + 22.55
ZERO = PEDESTAL + 2.45
ISLAND = ZERO + INV_N_W + 0.98
PFET = ISLAND + 1.35
ISLAND_TOP = PFET + INV_P_W + 0.76
SWITCHES = ISLAND_TOP + 1.05
AZHOLD_LINE, AZ_LINE = SWITCHES - 0.55, SWITCHES - 1.35
NG_RUN = SWITCHES + max(AZ_W, REF_W) + 0.66
UNITS = NG_RUN + 0.7
UNIT_PITCH = UNIT_L + 2 * SD + 0.6
REFERENCE_ROW = UNITS + len(UNIT_ROW) * UNIT_PITCH
OUTPUT_ROW = REFERENCE_ROW + REF_CASCODE[2] * (REF_CASCODE[1] + SD) + SD + 0.6
RING_TOP = OUTPUT_ROW + OUT_CASCODE[2] * (OUT_CASCODE[1] + SD) + SD + 0.9
TOP = RING_TOP + 0.5

AZ_X = 2.5
DUMMY_X = AZ_X + SWITCH_L + 2 * SD + 0.35
REF_X = IBIAS - 1.5 * SD - SWITCH_L
REF_DUMMY_X = REF_X - SWITCH_L - 2 * SD - 0.35
INV_AZ = DUMMY_X + SD + SWITCH_L / 2 - 1.5 * SD - INV_L
INV_HOLD = REF_X + SD + SWITCH_L / 2 - 1.5 * SD - INV_L
island = (INV_AZ - 0.7, ISLAND, INV_HOLD + INV_L + 2 * SD + 0.7, ISLAND_TOP)

# sink: nmos inside a vss ring, the inverters' pmos in a vdd ring inside it
ring(0.3, SINK + 8.8, 18.9, RING_TOP, "p",
     hole=((island[0] + 0.525, island[1] + 0.525), (island[2] - 0.525, island[3] - 0.525)))
y = SINK + 9.7
regions, gates = mos(frame(1.9, y), DIODE_W, DIODE_L, 1)
to_vss(1.9, y + regions[0])
box("met1", 1.9 + DIODE_W, y + regions[1] - 0.145, VCN + 0.16, y + regions[1] + 0.145)
via1(VCN, y + regions[1])
gate_stub(1.9, y + gates[0], VCN)

y = SINK + 15.22
regions, gates = mos(frame(1.9, y), 16, 2.5, 2)
to_vss(1.9, y + regions[0])
to_vss(1.9, y + regions[2])
via1(VBP, y + regions[1])
bias_top = y + regions[1]
bias_vss = y + regions[2]
gate_stub(1.9, y + gates[0], IBIAS)
bias_gate = y + gates[0]

# Zero: local inverters, az on the left and azhold on the right
ring(*island, "n")
to_vdd(island[2] - 0.36, island[1] + 0.2, island[2] - 0.2)
for x, line in ((INV_AZ, AZ_LINE), (INV_HOLD, AZHOLD_LINE)):
    source, gate, out = upright(x, ZERO, INV_N_W, INV_L, spine="right")
    upright(x, PFET, INV_P_W, INV_L)
    # both gate contacts sit beside the gate, under the source column, to clear the output
    for y in (ZERO + INV_N_W + 0.55, PFET - 0.55):
        box("poly", source - 0.2, y - 0.2, gate + 0.2, y + 0.2)
        poly_contact(source, y)
        via1(source, y)
    box("met2", source - 0.16, ZERO + INV_N_W + 0.39, source + 0.16, line)
    via2(source, line)
    if line == AZ_LINE:
        to_vss(source + 0.145, ZERO + 0.21)
    else:
        box("met1", source - 0.145, bias_vss, source + 0.145, ZERO + 0.1)
    box("met1", source - 0.145, PFET + INV_P_W - 0.1, source + 0.145, ISLAND_TOP - 0.05)
    square("mcon", source, ISLAND_TOP - 0.2, 0.17)
    box("met1", out - 0.145, ZERO, out + 0.145, SWITCHES - 0.55)

# pedestal: its switch shares the az inverter's gate, and the mirror's vss
# column meets the azhold inverter's tie. The ibias gate runs on poly under
# that tie to the ibias track.
column, gate, pedestal = upright(INV_AZ, PEDESTAL, DUMMY_W, SWITCH_L, spine=None)
box("poly", gate - SWITCH_L / 2, PEDESTAL + DUMMY_W, gate + SWITCH_L / 2, ZERO)
box("met1", COL - 0.16, PEDESTAL + 0.065, column + 0.145, PEDESTAL + 0.355)
via1(COL, PEDESTAL + 0.21)
mirror_x = INV_AZ + SWITCH_L + 2 * SD + 0.31
drain, gate, source = upright(mirror_x, PEDESTAL, 1.9, 2.5)
box("met1", pedestal, PEDESTAL + 0.065, drain, PEDESTAL + 0.355)
box("poly", gate, PEDESTAL - 0.75, IBIAS + 0.25, PEDESTAL - 0.35)
poly_contact(IBIAS, PEDESTAL - 0.55)
via1(IBIAS, PEDESTAL - 0.55)

# Zero: az with its half-size dummy beside it, then the reference switch on ibias
# with its full-size dummy on its ng side.
# Gate contacts sit below the switches and ng leaves above them, so the
# switching lines never run along ng.
column, az_gate, held = upright(AZ_X, SWITCHES, AZ_W, SWITCH_L, metal=False)
poly_contact(az_gate, SWITCHES - 0.55)
via1(az_gate, SWITCHES - 0.55)
box("met2", az_gate - 0.16, AZ_LINE, az_gate + 0.16, SWITCHES - 0.55)
via2(az_gate, AZ_LINE)

# az's columns carry no metal, and col comes in on li, to keep col's metal away from ng
box("li", COL - 0.165, SWITCHES + AZ_W / 2 - 0.165, column, SWITCHES + AZ_W / 2 + 0.165)
square("mcon", COL, SWITCHES + AZ_W / 2, 0.17)
via1(COL, SWITCHES + AZ_W / 2)
box("li", held - 0.115, SWITCHES + 0.1, held + 0.115, SWITCHES + AZ_W + 0.45)
square("mcon", held, SWITCHES + AZ_W + 0.25, 0.17)
box("met1", held - 0.145, SWITCHES + AZ_W + 0.1, held + 0.145, NG_RUN)
box("met1", column + 0.03, SWITCHES - 0.2, column + 0.32, UNITS + 0.3)

risers = []
left, gate, right = upright(DUMMY_X, SWITCHES, DUMMY_W, SWITCH_L)
poly_contact(gate, SWITCHES - 0.55)
risers += [left, right]
left, gate, right = upright(REF_X, SWITCHES, REF_W, SWITCH_L)
poly_contact(gate, SWITCHES - 0.55)
via1(IBIAS, SWITCHES + REF_W / 2)
risers.append(left)

# The dummy's gate faces ng on both sides and azhold_b's only on one, so
# azhold_b gets a second, li-only contact above the switch, reaching under ng's
# riser, to couple onto ng as much as azhold does.
balance = SWITCHES + REF_W + 0.3
box("poly", gate - SWITCH_L / 2, SWITCHES + REF_W, gate + SWITCH_L / 2, balance)
square("poly", gate, balance, 0.4)
poly_contact(gate, balance, metal=False)
box("li", left + 0.06, balance - 0.1, gate, balance + 0.1)

left, hold_gate, right = upright(REF_DUMMY_X, SWITCHES, REF_W, SWITCH_L)
poly_contact(hold_gate, SWITCHES - 0.55)
via1(hold_gate, SWITCHES - 0.55)
via2(hold_gate, AZHOLD_LINE)
risers += [left, right]
for x in risers:
    box("met1", x - 0.145, SWITCHES + 0.1, x + 0.145, NG_RUN)
box("met1", held - 0.145, NG_RUN - 0.145, NG + 0.16, NG_RUN + 0.145)
via1(NG, NG_RUN)

for y in (AZ_LINE, AZHOLD_LINE):
    box("met3", 0.1, y - 0.2, 19.9, y + 0.2)

# vss met2 over the switches and the ng run, reaching under the azhold line, so
# that the lines' fringe ends on vss rather than on ng. It is notched round the
# risers to the lines, kept 0.28 um from other met2 as wide metal, and tied to
# the first dummy unit's source.
low, high = AZHOLD_LINE - 0.3, UNITS + SD / 2 + 0.2
hold_riser = INV_HOLD + SD / 2
shields = ((COL + 0.48, IBIAS - 0.48), (IBIAS + 0.48, VCN - 0.48), (VCN + 0.48, NG - 0.48))
(x1, x2), *others = shields
notched("met2", x1, low, x2, high, [(az_gate - 0.44, low, az_gate + 0.44, SWITCHES - 0.55 + 0.44),
                                    (hold_gate - 0.48, low, hold_riser + 0.48, AZHOLD_LINE + 0.48)])
for x1, x2 in others:
    box("met2", x1, low, x2, high)
for x1, x2 in shields:
    for x in spread(x1 + 0.5, x2 - 0.2, 0.32, 1.0):
        via1(snap(x), UNITS + SD / 2)

# unit row in common centroid, dummies at the ends; output gates on ng at the
# right end, reference gates on ibias at the left
drains = {}
for k, kind in enumerate(UNIT_ROW):
    y0 = UNITS + k * UNIT_PITCH
    regions, gates = mos(frame(1.9, y0), UNIT_W, UNIT_L, 1)
    to_vss(1.9, y0 + regions[0])
    if kind == "D":
        to_vss(1.9, y0 + regions[1])
        poly_contact(1.35, y0 + gates[0])
        to_vss(1.51, y0 + gates[0])
    else:
        drains.setdefault(kind, []).append(y0 + regions[1])
        via1(NO if kind == "O" else NR1, y0 + regions[1])
    box("poly", 1.9 + UNIT_W, y0 + gates[0] - UNIT_L / 2, NG + 0.2, y0 + gates[0] + UNIT_L / 2)
    plate(y0 + gates[0], IBIAS if kind == "R" else None)
    if kind == "O":
        slim_contact(NG, y0 + gates[0])
        via1(NG, y0 + gates[0])
        ng_top = y0 + gates[0]
    if kind == "R":
        box("met1", 1.51, y0 + gates[0] - 0.16, IBIAS + 0.16, y0 + gates[0] + 0.16)
        poly_contact(1.35, y0 + gates[0])
        via1(IBIAS, y0 + gates[0])

y = REFERENCE_ROW
regions, gates = mos(frame(1.9, y), *REF_CASCODE)
for k, r in enumerate(regions):
    via1(IBIAS if k % 2 else NR1, y + r)
gate_stub(1.9, y + gates[0], VCN)
cascode_gate = y + gates[0]
reference_top = y + regions[-1]

y = OUTPUT_ROW
regions, gates = mos(frame(1.9, y), *OUT_CASCODE)
for k, r in enumerate(regions):
    via1(COL if k % 2 else NO, y + r)
box("poly", 1.15, REFERENCE_ROW + SD, 1.55, y + SD + OUT_CASCODE[1])
output_top = y + regions[-1]

# tracks and rails
track(COL, ROW + 6.2, TOP - 0.2)
track(IBIAS, bias_gate, TOP - 0.2)
track(NO, drains["O"][0], output_top)
track(NR1, drains["R"][0], reference_top)
track(VCN, cascode_diode, cascode_gate)
track(VBP, source_gate, ROW + 0.9)
track(VBP, ROW + 7.2, bias_top)

# vbp crosses the switch lines on met1, under a vss met2 shield and between
# vss met1 guards. caprst rises early in Hold, and its kick on vbp moved both
# held outputs for some 300 ns.
for y in (ROW + 0.9, ROW + 7.2):
    via1(VBP, y)
box("met1", VBP - 0.16, ROW + 0.9, VBP + 0.16, ROW + 7.2)
box("met2", VBP - 0.6, ROW + 1.25, VBP + 0.9, ROW + 6.85)
box("met2", VBP + 0.5, ROW + 0.1, VBP + 0.9, ROW + 1.25)
via1(VBP + 0.7, ROW + 0.3)
for x in (VBP - 0.5, VBP + 0.5):
    box("met1", x - 0.1, ROW + 0.1, x + 0.1, ROW + 7.35)

track(NG, NG_RUN, ng_top)
box("met2", 0.1, 0.0, 0.7, TOP)
box("met2", 19.3, 0.0, 19.9, TOP)

# ports and probed nets
label("col", "met2", COL, TOP - 0.3)
label("ibias", "met2", IBIAS, TOP - 0.3)
label("vss", "met2", VSS, TOP - 0.3)
label("vdd", "met2", VDD, TOP - 0.3)
label("vr_out", "met2", 5.0, 0.3)
label("vs_out", "met2", 15.0, 0.3)
label("cr", "met4", 0.5, (CAP0 + cap_top) / 2)
label("cs", "met4", WIDTH - 0.5, (CAP0 + cap_top) / 2)
label("vbp", "met2", VBP, (CAP0 + cap_top) / 2)
label("az", "met3", 1.0, AZ_LINE)
label("azhold", "met3", 1.0, AZHOLD_LINE)
label("ng", "met2", NG, NG_RUN)

library = gdstk.Library()
library.add(top)
library.write_gds(sys.argv[1])
