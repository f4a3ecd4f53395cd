import os

import pya

# DEVICE TABLE
# MOS: finger width (um), fingers, length (um). Caps: side (um). Resistors: width, length (um).
MOS = {
    "drvn_p": (4.0, 7, 0.13),
    "drvn_n": (3.5, 4, 0.13),
    "drvp_p": (4.0, 16, 0.13),
    "drvp_n": (4.0, 8, 0.13),
    "mn": (3.0, 11, 0.13),
    "mp": (3.0, 27, 0.13),
    "clamp": (2.5, 8, 0.13),
    "clamp_sink": (4.0, 1, 0.26),
    "pair": (4.0, 24, 0.13),  # each side
    "tail": (4.0, 70, 0.26),
    "decap": (5.0, 48, 1.0),  # each row
}
DECAP_ROWS = 5
CAP = {"ccn": 22.0, "ccp": 33.5, "crf": 30.0, "clamp_c": 18.0}
RES = {"rbn": (0.5, 1.6), "rbp": (0.5, 1.4), "rg": (0.5, 4.0), "rl": (10.0, 4.6), "clamp_r": (0.5, 4.4)}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["v1", "v2", "v3", "v4", "tv1"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("cutring_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
ID = pya.DTrans()
MIRROR = pya.DTrans(pya.DTrans.M90)
SIDES = (ID, MIRROR)


def box(layer, x1, y1, x2, y2, t=ID):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(t))


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(text, x, y))


def um(value):
    return f"{round(value, 4):g}u"


def pcell(name, params, t):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), t))


# PRIMITIVES

def stack(x, y, low, high, t=ID, pad=0.6):
    """Vias from metal low to metal high, one per level, with square pads."""
    for level in range(METALS.index(low), METALS.index(high) + 1):
        metal = METALS[level]
        half = 0.82 if metal == "tm1" else (0.4 if metal == "m5" and high == "tm1" else pad / 2)
        box(metal, x - half, y - half, x + half, y + half, t)
        if metal != high:
            via = VIAS[level]
            size = 0.21 if via == "tv1" else 0.095
            box(via, x - size, y - size, x + size, y + size, t)


def vias(level, x1, y1, x2, y2, t=ID):
    """An array of one via level filling a box, 0.19 um cuts 0.1 um inside its edges.

    Rows are 0.41 um apart and columns 0.48 um, because an array of more than three rows and columns needs
    the wider space in one direction.
    """
    columns = max(1, int((x2 - x1 - 0.39) / 0.48) + 1)
    rows = max(1, int((y2 - y1 - 0.39) / 0.41) + 1)
    left = (x1 + x2 - (columns - 1) * 0.48) / 2
    bottom = (y1 + y2 - (rows - 1) * 0.41) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * 0.48, bottom + j * 0.41
            box(level, x - 0.095, y - 0.095, x + 0.095, y + 0.095, t)


def strap(x1, y1, x2, y2, low, high, t=ID):
    """The same box on every metal from low to high, joined by full via arrays."""
    for level in range(METALS.index(low), METALS.index(high) + 1):
        box(METALS[level], x1, y1, x2, y2, t)
        if METALS[level] != high:
            vias(VIAS[level], x1, y1, x2, y2, t)


def contacts(x1, y1, x2, y2, t=ID):
    """A row of contacts along the longer side of an area of activ or poly."""
    horizontal = x2 - x1 >= y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = max(1, int((length - 0.3) / 0.36) + 1)
    start = (length - (count - 1) * 0.36) / 2
    for n in range(count):
        if horizontal:
            cx, cy = x1 + start + n * 0.36, (y1 + y2) / 2
        else:
            cx, cy = (x1 + x2) / 2, y1 + start + n * 0.36
        box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08, t)


def tap(x1, y1, x2, y2, kind, t=ID):
    box("activ", x1, y1, x2, y2, t)
    box("m1", x1, y1, x2, y2, t)
    contacts(x1, y1, x2, y2, t)
    if kind == "p":
        box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1, t)


class Mos:
    """One PCell MOS. Activ spans x0 to x0 + width and y0 to y0 + finger; gates face up unless down."""

    def __init__(self, kind, key, x0, y0, t=ID, down=False, extra=0):
        self.finger, count, self.length = MOS[key]
        self.fingers = count + extra
        self.pitch = self.length + 0.38
        self.x0, self.y0, self.t, self.down = x0, y0, t, down
        self.width = self.fingers * self.pitch + 0.3
        params = {"w": um(self.finger * self.fingers), "l": um(self.length), "ng": str(self.fingers)}
        place = pya.DTrans(pya.DTrans.M0, x0, y0 + self.finger) if down else pya.DTrans(x0, y0)
        pcell("pmos" if kind == "p" else "nmos", params, t * place)

    def stripe(self, n):
        return self.x0 + 0.15 + n * self.pitch

    def gate(self, n):
        return self.x0 + 0.34 + self.length / 2 + n * self.pitch

    def edge(self, offset):
        """A level beyond the gate edge of activ."""
        return self.y0 - offset if self.down else self.y0 + self.finger + offset

    def gates(self, fingers, level=1, reach=(0.0, 0.0)):
        """Poly pads with contacts on the given fingers, joined by Metal1 from reach[0] to reach[1]."""
        low, high = (0.18, 0.48) if level == 1 else (0.70, 1.00)
        for n in fingers:
            x = self.gate(n)
            if level == 2:
                box("poly", x - self.length / 2, self.edge(0.1), x + self.length / 2, self.edge(0.75), self.t)
            box("poly", x - 0.15, self.edge(low), x + 0.15, self.edge(high), self.t)
            box("cont", x - 0.08, self.edge(low + 0.07), x + 0.08, self.edge(low + 0.23), self.t)
        left = min(self.gate(fingers[0]) - 0.15, reach[0])
        right = max(self.gate(fingers[-1]) + 0.15, reach[1])
        box("m1", left, self.edge(low + 0.02), right, self.edge(high - 0.02), self.t)

    def bar(self, stripes, y1, y2, x1, x2, metal="m2"):
        """Metal2 bar from x1 to x2 over activ, with a via column on each given stripe."""
        count = max(1, int((y2 - y1 - 0.1 - 0.19) / 0.41) + 1)
        start = y1 + (y2 - y1 - (count - 1) * 0.41) / 2
        for n in stripes:
            x = self.stripe(n)
            box("m1", x - 0.13, y1, x + 0.13, y2, self.t)
            for k in range(count):
                y = start + k * 0.41
                box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, self.t)
        box("m2", x1, y1, x2, y2, self.t)

    def extend(self, stripes, y):
        """Metal1 of the given stripes carried on to a tap at level y."""
        for n in stripes:
            x = self.stripe(n)
            box("m1", x - 0.08, y, x + 0.08, self.y0 + self.finger / 2, self.t)

    def evens(self):
        return list(range(0, self.fingers + 1, 2))

    def odds(self):
        return list(range(1, self.fingers + 1, 2))


def resistor(key, x, y, t=ID, turn=0):
    width, length = RES[key]
    params = {"w": um(width), "l": um(length), "b": "0"}
    pcell("rppd", params, t * pya.DTrans(turn, False, x, y))


def cap(key, x, y):
    side = CAP[key]
    pcell("cmim", {"w": um(side), "l": um(side)}, pya.DTrans(x, y))
    return side


# TAIL AND PAIR
tap(-35.5, 0.2, 35.5, 0.7, "p")
stack(-35.0, 0.45, "m1", "m4")

tail = Mos("n", "tail", -MOS["tail"][1] * (MOS["tail"][2] + 0.38) / 2 - 0.15, 2.0, down=True)
tail_left, tail_right = tail.x0, tail.x0 + tail.width
tail.gates(list(range(tail.fingers)), reach=(tail_left - 1.0, 0.0))
label("m1", "vtail", tail_left - 0.8, tail.edge(0.33))
tail.bar(tail.evens(), 2.3, 4.4, tail_left - 1.35, tail_right + 1.35)
# The tail's 7 mA leaves straight up through every source stripe to a Metal4 vss strap, the pin of this branch.
strap(tail_left, 2.3, tail_right, 4.4, "m2", "m4")
label("m4", "vss", 0.0, 3.35)
tail.bar(tail.odds(), 4.9, 5.7, tail_left, tail_right)
for t in SIDES:
    box("m2", tail_left - 1.35, 0.2, tail_left - 0.25, 3.1, t)
    for x in (tail_left - 1.05, tail_left - 0.55):
        box("v1", x - 0.095, 0.355, x + 0.095, 0.545, t)

# Two dummies, then 24 fingers a side in pairs AABB, so the pattern maps A onto B in the mirror.
pair_count = MOS["pair"][1]
pair = Mos("n", "pair", -(2 * pair_count + 2) * 0.51 / 2 - 0.15, 8.0, extra=pair_count + 2)
active = range(1, 2 * pair_count + 1)
side_a = [n for n in active if ((n - 1) // 2) % 2 == 0]
side_b = [n for n in active if ((n - 1) // 2) % 2 == 1]
last = pair.fingers
drain_a = [k for k in range(2, last - 1, 2) if (k // 2) % 2 == 1]
drain_b = [k for k in range(2, last - 1, 2) if (k // 2) % 2 == 0]
pair_left, pair_right = pair.x0, pair.x0 + pair.width
pair.gates(side_a, 1, reach=(pair_left - 1.2, 0.0))
pair.gates(side_b, 2, reach=(0.0, pair_right + 1.2))
pair.bar([0, *pair.odds(), last], 8.2, 9.0, pair_left, pair_right)
pair.bar(drain_a, 9.5, 10.3, pair_left - 11.7, pair_right)
pair.bar(drain_b, 10.8, 11.6, pair_left, pair_right + 11.7)
for t in SIDES:
    x = pair.gate(0)
    s = pair.stripe(0)
    box("poly", x - 0.15, 7.52, x + 0.15, 7.82, t)
    box("cont", x - 0.08, 7.59, x + 0.08, 7.75, t)
    box("m1", s - 0.08, 7.54, x + 0.13, 7.80, t)
    box("m1", s - 0.08, 7.54, s + 0.08, 8.2, t)
for x in (-10.0, -6.0, -2.0, 2.0, 6.0, 10.0):
    box("m3", x - 0.3, 4.9, x + 0.3, 9.0)
    for y in (5.3, 8.6):
        box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

# LOADS AND GATE RESISTORS
# Loads lie on their side, inner head to the output bar, outer head to vdd.
rl_width, rl_length = RES["rl"]
for t in SIDES:
    resistor("rl", -24.7, 3.0, t, turn=1)
    box("m2", -24.6, 3.0, -24.24, 3.0 + rl_width, t)
    box("m2", -30.0, 3.0, -29.2, 54.7, t)
    for k in range(20):
        y = 3.3 + k * 0.48
        for x in (-24.42, -29.58):
            box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, t)
    # each load has its own vdd pin on Metal4 over its supply head
    strap(-31.2, 3.0, -29.2, 13.0, "m2", "m4", t)
    resistor("rg", -16.5, 12.7, t)
    # bgn lands on the upper gate strap, so its bridge is taller
    box("m1", -16.48, 12.27, -13.5, 12.63 if t == ID else 13.15, t)
    stack(-16.25, 16.98, "m1", "m3", t)
label("m4", "vdd", -30.2, 8.0)
label("m4", "vdd", 30.2, 8.0)
label("m2", "rfn", -24.42, 9.9)
label("m2", "rfp", 24.42, 11.2)
box("m3", -33.0, 16.75, 16.55, 17.25)
label("m3", "vbuf", -32.8, 17.0)
stack(-13.8, 12.33, "m1", "tm1")
stack(13.8, 12.85, "m1", "tm1")

# RF COUPLING
crf = CAP["crf"]
crf_bottom = 21.0
crf_top = crf_bottom + crf
for t in SIDES:
    pcell("cmim", {"w": um(crf), "l": um(crf)}, t * pya.DTrans(-1.5 - crf, crf_bottom))
    box("tm1", -14.62, 12.03, -12.98, crf_bottom + 1.0, t)

# SWITCH QUAD
# nMOS row above the pMOS row, each row a mirror pair about the RF axis.
gap = 3.0
mp_width = MOS["mp"][1] * 0.51 + 0.3
mn_width = MOS["mn"][1] * 0.51 + 0.3
box("nwell", -mp_width - gap - 0.8, 53.8, mp_width + gap + 0.8, 59.0)
tap(-mp_width - gap, 54.2, mp_width + gap, 54.7, "n")
tap(-mp_width - gap, 64.0, mp_width + gap, 64.5, "p")
box("m1", -35.5, 64.0, -mp_width - gap, 64.5)
stack(-35.0, 64.25, "m1", "m4")
bb = -gap - mp_width - 3.0
box("m5", -34.0, 65.6, -bb + 2.3, 66.2)
label("m5", "bbp", -33.8, 65.9)
box("m5", bb - 0.7, 52.4, 34.0, 53.0)
label("m5", "bbn", 33.8, 52.7)
for t in SIDES:
    mp = Mos("p", "mp", -gap - mp_width, 55.3, t)
    mp.bar(mp.evens(), 55.5, 56.3, mp.x0 - 3.3 if t == ID else mp.x0 - 4.8, mp.x0 + mp_width)
    mp.bar(mp.odds(), 57.3, 58.1, mp.x0 - 1.8, mp.x0 + mp_width)
    mp.gates(list(range(mp.fingers)), reach=(0.0, 0.0))
    mn = Mos("n", "mn", -gap - mn_width, 60.0, t)
    mn.bar(mn.evens(), 60.2, 61.0, -gap - mp_width - 3.3, mn.x0 + mn_width)
    mn.bar(mn.odds(), 62.0, 62.8, -gap - mp_width - 1.8, mn.x0 + mn_width)
    mn.gates(list(range(mn.fingers)), reach=(0.0, 0.0))
    box("m2", -mp_width - gap + 0.5, 54.2, -30.0, 54.7, t)
    box("v1", -mp_width - gap + 0.105, 54.355, -mp_width - gap + 0.295, 54.545, t)
    # mixer node track down to the bottom plate of Crf
    track = -gap - mp_width - 1.5
    box("m3", track - 0.3, crf_top, track + 0.3, 62.8, t)
    stack(track, crf_top, "m3", "m5", t)
    for y in (57.7, 62.4):
        box("v2", track - 0.095, y - 0.095, track + 0.095, y + 0.095, t)
    # grounded shields beside the LO feed
    box("m3", 1.0, 55.0, 1.4, 64.25, t)
    stack(1.2, 64.25, "m1", "m3", t)
# gp clamp on the axis, sources on gp up to the pMOS gate strap, drains down to the vdd tap on Metal2
clamp_count = MOS["clamp"][1]
clamp = Mos("p", "clamp", -(clamp_count * 0.51 + 0.3) / 2, 55.5, down=True)
clamp.gates(list(range(clamp_count)))
for n in clamp.evens():
    box("m1", clamp.stripe(n) - 0.08, 56.0, clamp.stripe(n) + 0.08, 58.76)
box("m1", clamp.stripe(0) - 0.08, 58.33, clamp.stripe(clamp_count) + 0.08, 58.76)
for n in clamp.odds():
    x = clamp.stripe(n)
    box("m1", x - 0.13, 55.5, x + 0.13, 57.0)
    box("m2", x - 0.13, 54.3, x + 0.13, 57.0)
    for y in (54.45, 55.8, 56.21, 56.62):
        box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
# clamp_g up from the gate strap between the drain legs
box("v1", -0.095, 55.075, 0.095, 55.265)
box("m2", -0.15, 54.9, 0.15, 55.45)
box("v2", -0.095, 55.075, 0.095, 55.265)
stack(0.0, 55.17, "m3", "m4")
# baseband stubs: left, top row to bbp and bottom row to bbn; right, the reverse
box("m3", bb - 0.3, 52.4, bb + 0.3, 56.3)
box("m3", bb - 0.3, 60.2, bb + 0.3, 66.2)
box("m3", -bb - 0.3, 52.4, -bb + 0.3, 61.0)
box("m3", -bb + 1.2, 55.5, -bb + 1.8, 66.2)
for x, y in ((bb, 52.7), (-bb, 52.7), (bb, 65.9), (-bb + 1.5, 65.9)):
    stack(x, y, "m3", "m5")
for x, y in ((bb, 55.9), (bb, 60.6), (-bb, 60.6), (-bb + 1.5, 55.9)):
    box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
stack(0.0, 63.33, "m1", "m3")
stack(0.0, 58.63, "m1", "m4")

# CLAMP GATE
# clamp_g runs down the axis on Metal4 to its cap, which lies over the pair and the tail. The sink is one tail
# finger under the bottom tap, where vtail is at hand.
clamp_r_bottom = 46.0
resistor("clamp_r", -0.25, clamp_r_bottom)
# vdd head up to the quad's tap
box("m1", -0.23, clamp_r_bottom + RES["clamp_r"][1] + 0.13, 0.23, 54.45)
stack(0.0, clamp_r_bottom - 0.28, "m1", "m4", pad=0.46)
clamp_c = CAP["clamp_c"]
clamp_c_bottom = -2.0
clamp_c_top = clamp_c_bottom + clamp_c
cap("clamp_c", -clamp_c / 2, clamp_c_bottom)
stack(0.0, clamp_c_top + 1.3, "m4", "tm1")
box("tm1", -0.82, clamp_c_top - 0.5, 0.82, clamp_c_top + 1.3)
box("m4", -0.25, clamp_c_top + 1.3, 0.25, 55.17)
# bottom plate to the loads' vdd pins
box("m5", -31.2, 5.0, 31.2, 7.0)
for t in SIDES:
    strap(-31.2, 5.0, -29.2, 7.0, "m4", "m5", t)
sink = Mos("n", "clamp_sink", -0.47, -4.4, down=True)
sink.gates([0], reach=(-1.0, 0.0))
source = sink.stripe(0)
box("m1", source - 0.13, sink.y0 + 0.5, source + 0.13, 0.45)
# gate to the tail's gate line
for y in (sink.edge(0.33), tail.edge(0.33)):
    box("v1", -0.945, y - 0.095, -0.755, y + 0.095)
box("m2", -1.0, sink.edge(0.33) - 0.22, -0.7, tail.edge(0.33) + 0.2)
# drain to the cap's top plate
drain = sink.stripe(1)
box("m1", drain - 0.08, -3.55, 1.0, -3.25)
stack(1.3, -3.4, "m1", "tm1")
box("tm1", 0.48, -3.4, 2.12, clamp_c_bottom + 0.5)

# LO COUPLING
ccp = CAP["ccp"]
ccp_bottom = 69.5
ccp_top = ccp_bottom + ccp
cap("ccp", -ccp / 2, ccp_bottom)
box("tm1", -0.82, 66.68, 0.82, ccp_bottom + 1.0)
stack(0.0, 67.5, "m4", "tm1")
box("m4", -0.25, 58.63, 0.25, 67.5)
ccn = CAP["ccn"]
ccn_bottom = ccp_top + 5.5
ccn_top = ccn_bottom + ccn
cap("ccn", -ccn / 2, ccn_bottom)
gn_y = ccp_top + 3.4
box("tm1", -0.82, gn_y, 0.82, ccn_bottom + 1.0)
stack(0.0, gn_y, "m1", "tm1")
box("m3", -0.25, 63.33, 0.25, gn_y)
rbp_y = ccp_top + 1.8
box("tm1", 4.18, ccp_top - 1.0, 5.82, rbp_y + 0.82)
stack(5.0, rbp_y, "m1", "tm1")
resistor("rbn", -0.9, gn_y - 0.25, turn=1)
box("m1", -0.77, gn_y - 0.23, 0.0, gn_y + 0.23)
box("m2", -33.5, gn_y - 0.25, -2.63, gn_y + 0.25)
box("v1", -2.875, gn_y - 0.095, -2.685, gn_y + 0.095)
label("m2", "vbn", -33.3, gn_y)
resistor("rbp", 5.7, rbp_y + 0.25, turn=3)
box("m1", 5.0, rbp_y - 0.23, 5.57, rbp_y + 0.23)
rbp_end = 5.7 + RES["rbp"][1]
box("m2", rbp_end + 0.13, rbp_y - 0.25, 33.5, rbp_y + 0.25)
box("v1", rbp_end + 0.185, rbp_y - 0.095, rbp_end + 0.375, rbp_y + 0.095)
label("m2", "vbp", 33.3, rbp_y)

# LO DRIVERS
# nMOS row under the pMOS row, gates meeting on one Metal1 block that carries lo_x.
wn = max(MOS["drvp_n"][0], MOS["drvn_n"][0])
wp = max(MOS["drvp_p"][0], MOS["drvn_p"][0])
n_top = ccn_top + 0.6 + 2.0 + wn
p_bottom = n_top + 1.2
tap_y = n_top - wn - 0.9
tap(-11.0, tap_y - 0.5, 7.0, tap_y, "p")
box("m1", -35.5, tap_y - 0.5, -11.0, tap_y)
stack(-35.0, tap_y - 0.25, "m1", "m4")
box("m4", -35.5, 0.2, -34.5, tap_y)
drivers = {
    "drvp_n": Mos("n", "drvp_n", -9.0, n_top - MOS["drvp_n"][0]),
    "drvn_n": Mos("n", "drvn_n", 3.0, n_top - MOS["drvn_n"][0]),
    "drvp_p": Mos("p", "drvp_p", -10.0, p_bottom, down=True),
    "drvn_p": Mos("p", "drvn_p", 3.0, p_bottom, down=True),
}
ntap_y = p_bottom + wp + 0.65
box("nwell", -10.5, p_bottom - 0.31, 3.0 + drivers["drvn_p"].width + 0.5, ntap_y + 0.9)
tap(-10.0, ntap_y, 3.0 + drivers["drvn_p"].width, ntap_y + 0.5, "n")
join_n = 3.0 + max(drivers["drvn_n"].width, drivers["drvn_p"].width) + 2.0
for name, device in drivers.items():
    device.gates(list(range(device.fingers)))
    right = name.startswith("drvn")
    x1, x2 = (device.x0, join_n + 0.3) if right else (-14.1, device.x0 + device.width)
    if name.endswith("_n"):
        device.extend(device.evens(), tap_y - 0.25)
        device.bar(device.odds(), n_top - 1.0, n_top, x1, x2)
    else:
        device.extend(device.evens(), ntap_y + 0.25)
        device.bar(device.odds(), p_bottom, p_bottom + 1.0, x1, x2)
# SUPPLY STRAPS OF THE DRIVERS
# Sources leave through via columns along each source stripe to Metal2 bars under Metal4 pins, because
# a 0.16 um Metal1 stripe to the taps would carry several times its current limit. The drain bars sit at
# the far end of each finger and the source stripes carry 0.26 um of Metal1, so the stretch of stripe
# that feeds the vias stays under 1 mA/um.
n_right = 3.0 + drivers["drvn_n"].width
p_right = 3.0 + drivers["drvn_p"].width
for name, device in drivers.items():
    for n in device.evens():
        box("m1", device.stripe(n) - 0.13, device.y0, device.stripe(n) + 0.13, device.y0 + device.finger)
    if name.endswith("_n"):
        device.bar(device.evens(), n_top - 3.5, n_top - 1.35, -9.0, n_right)
    else:
        device.bar(device.evens(), p_bottom + 1.35, p_bottom + 3.8, -10.0, p_right)
strap(-22.0, n_top - 3.5, 22.0, n_top - 1.35, "m2", "m4")
label("m4", "vss", -2.0, n_top - 2.4)
strap(-31.0, p_bottom + 1.35, 31.0, p_bottom + 3.8, "m2", "m4")
label("m4", "vddlo", -2.0, p_bottom + 2.6)

box("m1", -9.8, n_top + 0.2, 3.0 + drivers["drvn_p"].width - 0.2, p_bottom - 0.2)
label("m1", "lo_x", -3.0, n_top + 0.6)
for x in (-13.8, join_n):
    box("m2", x - 0.3, n_top - 1.0, x + 0.3, p_bottom + 1.0)
    stack(x, n_top + 0.6, "m2", "m5")
box("m5", -14.6, ccp_top - 1.0, -12.6, p_bottom + 1.3)
box("m5", join_n - 1.0, ccn_top - 1.0, join_n + 1.0, p_bottom + 1.3)
box("m5", 0.0, ccn_top - 1.0, join_n + 1.0, ccn_top + 0.6)

# SUPPLY DECOUPLING
# pMOS capacitors from vddlo to vss in rows above the drivers. Gates go to vss on Metal5 columns that reach
# the drivers' vss strap, and sources, drains and wells to vddlo on Metal4 columns from the drivers' strap.
decap_pitch = MOS["decap"][0] + 2.2
decap_bottom = ntap_y + 1.4
decap_top = decap_bottom + DECAP_ROWS * decap_pitch
for t in SIDES:
    strap(-22.0, n_top - 3.5, -17.0, n_top - 1.35, "m4", "m5", t)
    box("m5", -22.0, n_top - 3.5, -17.0, decap_top - 1.0, t)
    box("m4", -31.0, p_bottom + 1.35, -29.0, decap_top - 1.0, t)
decap_x0 = -(MOS["decap"][1] * (MOS["decap"][2] + 0.38) + 0.3) / 2
box("nwell", decap_x0 - 0.5, ntap_y, -decap_x0 + 0.5, decap_top - 0.1)
for row in range(DECAP_ROWS):
    y0 = decap_bottom + row * decap_pitch
    decap = Mos("p", "decap", decap_x0, y0, down=True)
    decap.gates(list(range(decap.fingers)))
    tap_low = y0 + decap.finger + 0.65
    tap(decap_x0, tap_low, -decap_x0, tap_low + 0.5, "n")
    decap.extend(list(range(decap.fingers + 1)), tap_low + 0.25)
    for t in SIDES:
        for x in (-21.5, -19.5, -17.5):
            box("v1", x - 0.095, y0 - 0.425, x + 0.095, y0 - 0.235, t)
            stack(x, y0 - 0.33, "m2", "m5", t)
        for x in (-30.5, -29.5):
            box("v1", x - 0.095, tap_low + 0.155, x + 0.095, tap_low + 0.345, t)
            stack(x, tap_low + 0.25, "m2", "m4", t)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/cutring_core.gds")
print(f"cutring_core {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
