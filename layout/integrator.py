import sys

import gdstk

import kit
from kit import ACTIV, GATPOLY, METAL, NWELL, PSD, TGO, VIA, port, rect, snap, tap_bar, via_array, via_stack

lib = gdstk.Library()
top = lib.new_cell("integrator")


def mos(kind, w, l, ng):
    return kind, {"w": w, "l": l, "ng": ng}


cells = kit.pcells(lib, {
    "integrator_pair": mos("pmosHV", "16u", "0.45u", 2),
    "integrator_mirror": mos("nmosHV", "7u", "4u", 1),
    "integrator_ncascode": mos("nmosHV", "4u", "1u", 1),
    "integrator_tail": mos("pmosHV", "49.6u", "4u", 8),
    "integrator_bias": mos("pmosHV", "8u", "4u", 2),
    "integrator_bias_cascode": mos("pmosHV", "12u", "1u", 2),
    "integrator_source": mos("pmosHV", "2.88u", "4u", 1),
    "integrator_pcascode": mos("pmosHV", "4.32u", "1u", 1),
    "integrator_rc": ("rhigh", {"w": "0.5u", "l": "51u", "b": "9"}),
    "integrator_cint": ("cmim", {"w": "57.75u", "l": "57.75u"}),
    "integrator_cx": ("cmim", {"w": "36.5u", "l": "36.5u"}),
})


# HELPERS
def boxes(cell, layer):
    found = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return sorted((a[0], a[1], b[0], b[1]) for a, b in (p.bounding_box() for p in found))


class Device:
    def __init__(self, name, x, y, pmos=True):
        cell = cells[name]
        top.add(gdstk.Reference(cell, (x, y)))
        self.gates = [(snap(x + b[0]), snap(x + b[2])) for b in boxes(cell, GATPOLY)]
        self.strips = [snap(x + (b[0] + b[2]) / 2) for b in boxes(cell, METAL[1])]
        self.y0 = y
        self.y1 = snap(y + max(b[3] for b in boxes(cell, ACTIV)))
        self.pmos = pmos

    def gate(self, side):
        """Joins the gates in a poly bar beyond the active (side -1 below, +1 above); returns its middle."""
        base = self.y0 if side < 0 else self.y1
        x0, x1 = self.gates[0][0], self.gates[-1][1]

        def span(a, b):
            return sorted((snap(base + side * a), snap(base + side * b)))

        for g0, g1 in self.gates:
            rect(top, GATPOLY, g0, span(0.18, 0.66)[0], g1, span(0.18, 0.66)[1])
        rect(top, GATPOLY, x0, span(0.30, 0.66)[0], x1, span(0.30, 0.66)[1])
        via_array(top, 0, x0 + 0.02, span(0.32, 0.64)[0], x1 - 0.02, span(0.32, 0.64)[1])
        rect(top, METAL[1], x0, span(0.30, 0.72)[0], x1, span(0.30, 0.72)[1])
        if self.pmos:
            rect(top, PSD, x0 - 0.18, span(0, 0.8)[0], x1 + 0.18, span(0, 0.8)[1])
        return snap((x0 + x1) / 2)

    def drops(self, nets, buses):
        """Takes each strip to the bus of its net, leaving the active on the side away from the gate bar."""
        for x, net in zip(self.strips, nets):
            bus = buses[net]
            drop(x, self.y1 if bus > self.y1 else self.y0, bus)


def cut(level, x, y):
    size = kit.VIA_SIZE[level] / 2
    rect(top, VIA[level], snap(x - size), snap(y - size), snap(x + size), snap(y + size))


def drop(x, y, bus):
    """Metal1 from y to a Metal2 bus, with a via on the bus."""
    end = bus + 0.2 if bus > y else bus - 0.2
    rect(top, METAL[1], x - 0.15, y, x + 0.15, end)
    cut(1, x, bus)


def bus(y, *xs):
    rect(top, METAL[2], min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)


def riser(x, y0, y1, width=0.4):
    """Metal3 between two Metal2 buses, with a via on each."""
    rect(top, METAL[3], x - width / 2, min(y0, y1) - 0.2, x + width / 2, max(y0, y1) + 0.2)
    cut(2, x, y0)
    cut(2, x, y1)


def plate_stack(x0, y0, x1, y1):
    """Metal3 to Metal5 over a box, with two by two vias, clear of the wider spacing of larger arrays."""
    for level in (3, 4, 5):
        rect(top, METAL[level], x0, y0, x1, y1)
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    for level in (3, 4):
        via_array(top, level, xm - 0.5, ym - 0.5, xm + 0.5, ym + 0.5)


def top_via(x0, y0, x1, y1):
    """TopVia1 inside a Metal5 box, with the 0.42 um of TopMetal1 around it."""
    via_array(top, 5, x0 + 0.32, y0 + 0.32, x1 - 0.32, y1 - 0.32)


SX = 41.5  # left edge of the transistors

# NMOS MIRROR AND CASCODES
# Substrate taps on three sides. The top stays open so that f1 and f2 share their buses with the pair.
YN = 3.6
tap_bar(top, SX, 0.5, SX + 40.64, 1.1)
tap_bar(top, SX, 1.1, SX + 0.6, 11.6)
tap_bar(top, SX + 40.04, 1.1, SX + 40.64, 11.6)
NBUS = {"gc": 1.9, "gn": 2.7, "vss": 11.2, "gn_top": 12.0, "out": 12.8, "f1": 13.6, "f2": 14.4}

xm6 = Device("integrator_ncascode", SX + 1.6, YN, pmos=False)
xm5 = Device("integrator_ncascode", SX + 4.28, YN, pmos=False)
mirror = [Device("integrator_mirror", snap(SX + 6.96 + 5.48 * i), YN, pmos=False) for i in range(6)]
xm6.drops(["f2", "out"], NBUS)
xm5.drops(["f1", "gn_top"], NBUS)
for dev, nets in zip(mirror, [["vss", "vss"], ["vss", "f1"], ["vss", "f2"],
                              ["f2", "vss"], ["f1", "vss"], ["vss", "vss"]]):
    dev.drops(nets, NBUS)
cascode_gates = [dev.gate(-1) for dev in (xm6, xm5)]
for x in cascode_gates:
    drop(x, YN - 0.72, NBUS["gc"])
mirror_gates = [dev.gate(-1) for dev in mirror]
for x in mirror_gates[1:5]:
    drop(x, YN - 0.72, NBUS["gn"])
for x in (mirror_gates[0], mirror_gates[5]):
    rect(top, METAL[1], x - 0.15, 1.1, x + 0.15, YN - 0.72)

bus(NBUS["vss"], SX + 0.3, SX + 40.34)
cut(1, SX + 0.3, NBUS["vss"])
cut(1, SX + 40.34, NBUS["vss"])
bus(NBUS["out"], xm6.strips[1])
bus(NBUS["gn_top"], xm5.strips[1])
riser(xm5.strips[1], NBUS["gn_top"], NBUS["gn"])

# INPUT PAIR
# Double-finger units in ABBA order with a dummy at each end, in a well of their own tied to tail.
# Every terminal of a dummy is on tail, because netgen drops a device only when all its terminals
# share one net, and dummy drains on avdd would forward-bias the well.
PX = SX + 5.99  # A drains line up with the xm3 drain on f1
YP = 15.8
PBUS = {"tail": 15.2, "f1": NBUS["f1"], "f2": NBUS["f2"], "vcmf": 25.1, "x": 25.9, "tail_top": 27.7}
order = "DABBAABBAABBAD"
units = [Device("integrator_pair", snap(PX + 2.5 * k), YP) for k in range(len(order))]
pair_gates = {"A": [], "B": []}
for dev, role in zip(units, order):
    drain = {"A": "f1", "B": "f2", "D": "tail"}[role]
    dev.drops(["tail", drain, "tail"], PBUS)
    x = dev.gate(+1)
    if role == "D":
        rect(top, METAL[1], x - 0.15, dev.y1 + 0.72, x + 0.15, PBUS["tail_top"])
    else:
        drop(x, dev.y1 + 0.72, PBUS[{"A": "vcmf", "B": "x"}[role]])
        pair_gates[role].append(x)

left, right = snap(PX - 1.6), snap(PX + 35.46)
tap_bar(top, left, 14.9, left + 0.6, 27.5, ptap=False)
tap_bar(top, right, 14.9, right + 0.6, 27.5, ptap=False)
tap_bar(top, left, 27.5, right + 0.6, 28.1, ptap=False)
rect(top, NWELL, left - 0.62, 14.28, right + 1.22, 28.72)
rect(top, PSD, PX - 0.18, YP - 0.4, PX + 34.64, YP + 8.8)
bus(PBUS["tail"], left + 0.3, right + 0.3)
cut(1, left + 0.3, PBUS["tail"])
cut(1, right + 0.3, PBUS["tail"])

f1 = [xm5.strips[0], mirror[1].strips[1], mirror[4].strips[0]] + [u.strips[1] for u, r in zip(units, order) if r == "A"]
f2 = [xm6.strips[0], mirror[2].strips[1], mirror[3].strips[0]] + [u.strips[1] for u, r in zip(units, order) if r == "B"]
bus(NBUS["f1"], *f1)
# The right A drain passes 0.44 um from the xm3 drain. Metal1 between them avoids a notch.
rect(top, METAL[1], mirror[4].strips[0] - 0.15, NBUS["f1"] - 0.2, units[9].strips[1] + 0.15, NBUS["f1"] + 0.2)
bus(NBUS["f2"], *f2)
top.add(gdstk.Label("f1", (PX + 17.2, NBUS["f1"]), layer=kit.TEXT[2][0], texttype=kit.TEXT[2][1]))
top.add(gdstk.Label("f2", (PX + 17.2, NBUS["f2"]), layer=kit.TEXT[2][0], texttype=kit.TEXT[2][1]))

# PMOS SOURCES, TAIL AND BIAS STACK
# An n-tap ring on avdd. Gates join on buses below the row, sources and drains on three tracks above.
YA = 34.4
tap_bar(top, SX, 31.2, SX + 69.4, 31.8, ptap=False)
tap_bar(top, SX, 43.6, SX + 69.4, 44.2, ptap=False)
tap_bar(top, SX, 31.8, SX + 0.6, 43.6, ptap=False)
tap_bar(top, SX + 68.8, 31.8, SX + 69.4, 43.6, ptap=False)
rect(top, NWELL, SX - 0.62, 30.58, SX + 70.02, 44.82)
ABUS = {"ibias": 32.5, "vbp": 33.3, "avdd": 41.2, "p1": 42.0, "p2": 42.0, "tail": 42.0, "vbp_top": 42.0,
        "out": 42.8, "gc": 42.8, "ibias_top": 42.8}

xm10 = Device("integrator_pcascode", SX + 1.6, YA)
xm8 = Device("integrator_source", SX + 4.28, YA)
xm7 = Device("integrator_source", SX + 9.96, YA)
xm9 = Device("integrator_pcascode", SX + 15.64, YA)
xm0 = Device("integrator_tail", SX + 18.32, YA)
xmb1 = Device("integrator_bias", SX + 54.66, YA)
xmb2 = Device("integrator_bias_cascode", SX + 64.72, YA)
xm10.drops(["p2", "out"], ABUS)
xm8.drops(["avdd", "p2"], ABUS)
xm7.drops(["avdd", "p1"], ABUS)
xm9.drops(["p1", "gc"], ABUS)
xm0.drops(["avdd", "tail"] * 4 + ["avdd"], ABUS)
xmb1.drops(["avdd", "vbp_top", "avdd"], ABUS)
xmb2.drops(["vbp_top", "ibias_top", "vbp_top"], ABUS)
row_gates = {"ibias": [], "vbp": []}
for dev, net in ((xm10, "ibias"), (xm8, "vbp"), (xm7, "vbp"), (xm9, "ibias"),
                 (xm0, "vbp"), (xmb1, "vbp"), (xmb2, "ibias")):
    x = dev.gate(-1)
    drop(x, YA - 0.72, ABUS[net])
    row_gates[net].append(x)

bus(ABUS["avdd"], SX + 0.3, SX + 69.1)
cut(1, SX + 0.3, ABUS["avdd"])
cut(1, SX + 69.1, ABUS["avdd"])
bus(ABUS["p2"], xm10.strips[0], xm8.strips[1])
bus(ABUS["p1"], xm7.strips[1], xm9.strips[0])
bus(ABUS["tail"], *xm0.strips[1::2])
bus(ABUS["vbp"], *row_gates["vbp"])
bus(ABUS["vbp_top"], xmb1.strips[1], *xmb2.strips[0::2])
bus(ABUS["ibias"], *row_gates["ibias"], SX + 44)
bus(ABUS["out"], xm10.strips[1])
bus(ABUS["gc"], xm9.strips[1])
bus(ABUS["ibias_top"], xmb2.strips[1])
riser(xmb1.strips[1], ABUS["vbp_top"], ABUS["vbp"])  # diode xmb1
riser(xmb2.strips[1], ABUS["ibias_top"], ABUS["ibias"])  # diode xmb2
rect(top, TGO, SX - 1.0, 0.2, SX + 70.4, 45.2)

# NETS BETWEEN THE ROWS
riser(xm0.strips[1], ABUS["tail"], PBUS["tail"])
riser(xm9.strips[1], ABUS["gc"], NBUS["gc"])
riser(xm10.strips[1], NBUS["out"], ABUS["out"])
bus(PBUS["vcmf"], SX + 1.0, *pair_gates["A"])

# FEEDBACK RESISTOR
# Both ends of xrc sit at its foot, by the gate buses of the NMOS row.
RX, RY = SX + 71.5, 3.6
top.add(gdstk.Reference(cells["integrator_rc"], (RX, RY)))
drop(RX + 0.25, RY - 0.15, NBUS["gn"])
drop(RX + 6.37, RY - 0.15, NBUS["gc"])
bus(NBUS["gn"], xm5.strips[1], *mirror_gates[1:5], RX + 0.25)
bus(NBUS["gc"], *cascode_gates, xm9.strips[1], RX + 6.37)

# SUMMING CAPACITOR
# C_X has its top plate on x. The plate leaves on TopMetal1 to a via stack beside the pair's x bus.
top.add(gdstk.Reference(cells["integrator_cx"], (1.6, 2.6)))
rect(top, METAL[5], 1.0, 0.0, 38.7, 2.0)
via_stack(top, 2, 5, 1.0, 0.0, 38.7, 1.0)
ISLAND = (39.0, 25.08, 40.64, 26.72)
rect(top, METAL[6], 37.0, ISLAND[1], ISLAND[2], ISLAND[3])
plate_stack(*ISLAND)
top_via(*ISLAND)
cut(2, 39.82, PBUS["x"])
bus(PBUS["x"], 39.82, *pair_gates["B"])

# INTEGRATING CAPACITOR
# Four units in a 2x2 array on one Metal5 sheet (cb) under one TopMetal1 sheet (ca).
AX, AY = 4.0, 57.0
pitch = 58.35  # MIM.b apart
side = pitch + 58.95
for i in range(2):
    for j in range(2):
        top.add(gdstk.Reference(cells["integrator_cint"], (AX + 0.6 + i * pitch, AY + 0.6 + j * pitch)))
rect(top, METAL[5], AX, AY, AX + side, AY + side)
rect(top, METAL[6], AX + 1.125, AY + 1.125, AX + side - 1.125, AY + side - 1.125)
MID = snap(AY + side / 2)

# PORTS
# ca and cb leave the array at the same distance above and below its middle, on Metal3 alike.
CA = (0.3, MID + 2.18, 1.94, MID + 3.82)
CB = (0.3, MID - 3.82, 1.94, MID - 2.18)
rect(top, METAL[6], CA[0], CA[1], AX + 1.5, CA[3])
plate_stack(*CA)
top_via(*CA)
rect(top, METAL[5], CB[0], CB[1], AX, CB[3])
plate_stack(*CB)
port(top, 3, 0.0, CA[1], CA[2], CA[3], "ca")
port(top, 3, 0.0, CB[1], CB[2], CB[3], "cb")

rect(top, METAL[3], 39.5, ISLAND[3], 40.1, 44.3)
rect(top, METAL[3], 0.0, 43.7, 40.1, 44.3)
port(top, 3, 0.0, 43.7, 1.5, 44.3, "x")
rect(top, METAL[3], xm10.strips[1] - 0.2, 42.2, xm10.strips[1] + 0.2, 46.3)
rect(top, METAL[3], 0.0, 45.7, xm10.strips[1] + 0.2, 46.3)
port(top, 3, 0.0, 45.7, 1.5, 46.3, "out")

rect(top, METAL[2], 1.0, 0.0, SX + 40.64, 1.0)
via_array(top, 1, SX, 0.5, SX + 40.64, 1.0)
port(top, 2, 1.0, 0.0, 3.0, 1.0, "vss")
rect(top, METAL[3], SX + 0.8, 0.0, SX + 1.2, PBUS["vcmf"] + 0.2)
cut(2, SX + 1.0, PBUS["vcmf"])
port(top, 3, SX + 0.7, 0.0, SX + 1.3, 0.6, "vcmf")
rect(top, METAL[3], SX + 43.8, 0.0, SX + 44.2, ABUS["ibias"] + 0.2)
cut(2, SX + 44, ABUS["ibias"])
port(top, 3, SX + 43.7, 0.0, SX + 44.3, 0.6, "ibias")
via_stack(top, 1, 3, SX + 49.5, 31.2, SX + 50.5, 31.8)
rect(top, METAL[3], SX + 49.5, 0.0, SX + 50.5, 31.8)
port(top, 3, SX + 49.5, 0.0, SX + 50.5, 1.0, "avdd")

lib.write_gds(sys.argv[1])
