import os
import sys
from collections import namedtuple

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit
from kit import ACTIV, CONT, GATPOLY, METAL, NWELL, PSD, TEXT, TGO, VIA, rect, snap

Device = namedtuple("Device", "x y w l left right gate")

PAD = 0.29     # metal square around one via
WIRE = 0.29    # signal wires on Metal2 to Metal4, as wide as a via pad to avoid notches


# DRAWING HELPERS
def place(cell, pcell, x, y, w, l=0.45):
    """Place a MOS PCell with its active's lower left corner at (x, y)."""
    cell.add(gdstk.Reference(pcell, (x, y)))
    width = l + 0.68
    return Device(x, y, w, l, snap(x + 0.15), snap(x + width - 0.15), snap(x + 0.34 + l / 2))


def gate(cell, d, side):
    """Gate contact beyond the active, above (side 1) or below (side -1); returns the pad centre."""
    edge = d.y + d.w if side > 0 else d.y
    rect(cell, GATPOLY, d.gate - d.l / 2, edge, d.gate + d.l / 2, edge + side * 0.37)
    y = snap(edge + side * 0.22)
    rect(cell, CONT, d.gate - 0.08, y - 0.08, d.gate + 0.08, y + 0.08)
    rect(cell, METAL[1], d.gate - 0.155, y - 0.155, d.gate + 0.155, y + 0.155)
    return d.gate, y


def via(cell, low, high, x, y):
    """Stacked vias from METAL[low] to METAL[high] centred on (x, y)."""
    for level in range(low, high + 1):
        # Pads between the ends stand alone, so they are drawn to the minimum area.
        half = PAD / 2 if level in (low, high) else 0.2
        rect(cell, METAL[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        rect(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def wire(cell, level, points, width=WIRE):
    """Manhattan wire through the points, square ends half a width past each point."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, METAL[level], min(x0, x1) - width / 2, min(y0, y1) - width / 2,
             max(x0, x1) + width / 2, max(y0, y1) + width / 2)


def tap(cell, x0, y0, x1, y1, ptap=True):
    """A tap strip: active, a row of contacts and Metal1; p taps carry pSD."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, METAL[1], x0, y0, x1, y1)
    kit.via_array(cell, 0, x0, y0, x1, y1)
    if ptap:
        rect(cell, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


def to_rail(cell, d, strip, rail_y):
    """Extend a source strip of Metal1 to a tap strip centred at rail_y."""
    top = d.y + d.w
    rect(cell, METAL[1], strip - 0.08, min(rail_y, d.y), strip + 0.08, max(rail_y, top))


def label(cell, level, x, y, name):
    cell.add(gdstk.Label(name, (x, y), layer=TEXT[level][0], texttype=TEXT[level][1]))


# DEVICES
lib = gdstk.Library("switches")
top = lib.new_cell("switches")
specs = {
    "n_2": ("nmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),
    "n_1": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}),
    "n_4": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": "1"}),
    "n_05": ("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": "1"}),
    "p_2": ("pmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),
    "p_1": ("pmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}),
    "p_long": ("pmosHV", {"w": "0.5u", "l": "1u", "ng": "1"}),
    "ramp_res": ("rppd", {"w": "0.5u", "l": "19u", "b": "4"}),
    "ramp_cap": ("cmim", {"w": "11.5u", "l": "11.5u"}),
}
pc = kit.pcells(lib, specs)

# FLOORPLAN
WIDTH = 38.4
AXIS = 8.0                  # bridge symmetry line between the ca and cb halves
DRIVER_Y = 18.6
DRIVER_X = (1.5, 20.0)
# Metal4 buses above the bridge. A vss line keeps the ramp nodes off the enb lines, and
# g1, the longer run, lies outermost with no neighbour but g2.
TRACK = {"enbr": 14.2, "gr": 14.7, "enb1": 15.2, "enb2": 15.7, "vss": 16.2, "g2": 16.7, "g1": 17.2}

# PHASE DRIVER
# Both phases use this one cell: ramp resistor on the left, ramp capacitor below the
# devices, and one half of the phase latch at the right end of each device row.
driver = lib.new_cell("phase_driver")
driver.add(gdstk.Reference(pc["ramp_res"], (0.2, 0.7)))
driver.add(gdstk.Reference(pc["ramp_cap"], (5.6, 0.6)))
Y0 = 14.0
xpd = place(driver, pc["n_4"], 5.4, Y0, 4)
xni = place(driver, pc["n_1"], 7.23, Y0, 1)
xnl = place(driver, pc["n_2"], 9.06, Y0, 2)
xpi = place(driver, pc["p_2"], 11.6, Y0, 2)
xpu = place(driver, pc["p_2"], 13.43, Y0, 2)
xpl = place(driver, pc["p_long"], 15.26, Y0, 0.5, 1.0)
rect(driver, TGO, 5.0, 12.6, 17.8, 19.0)
rect(driver, NWELL, 10.98, 12.28, 17.56, 16.62)

# rails
RAIL = 13.1
tap(driver, 5.3, 12.9, 10.3, 13.3)
tap(driver, 11.6, 12.9, 16.9, 13.3, ptap=False)
for d, strip in ((xpd, xpd.right), (xni, xni.left), (xnl, xnl.right),
                 (xpi, xpi.right), (xpu, xpu.left), (xpl, xpl.right)):
    to_rail(driver, d, strip, RAIL)
for x in (6.9, 8.8):
    via(driver, 1, 4, x, RAIL)
via(driver, 1, 3, 16.75, RAIL)
wire(driver, 3, [(16.75, RAIL), (16.75, 23.4)])
rect(driver, METAL[4], -1.3, 12.2, 18.4, 13.6)
kit.via_array(driver, 4, 5.2, 12.25, 17.5, 12.6)  # bottom plate to the vss rail

# ramp node g
rect(driver, METAL[6], 3.3, -1.3, 7.3, 2.0)
rect(driver, METAL[5], 3.8, -1.0, 4.5, -0.3)
rect(driver, VIA[5], 3.94, -0.86, 4.36, -0.44)
for level in (2, 3, 4):
    rect(driver, METAL[level], 3.8, -1.0, 4.5, -0.3)
    rect(driver, VIA[level], 4.055, -0.745, 4.245, -0.555)
via(driver, 1, 2, 0.45, 0.42)
wire(driver, 2, [(0.45, 0.42), (3.75, 0.42)])
via(driver, 2, 3, 3.75, 0.42)
wire(driver, 3, [(3.75, -0.65), (3.75, 14.2)])
via(driver, 2, 3, 3.75, 14.2)
via(driver, 1, 2, xpd.left, 14.2)
wire(driver, 2, [(3.75, 14.2), (xpd.left, 14.2)])

# drain tracks
wire(driver, 2, [(xnl.left, 14.2), (xpl.left, 14.2)])
for x in (xnl.left, xpl.left):
    via(driver, 1, 2, x, 14.2)
wire(driver, 2, [(xni.right, 14.7), (xpi.left, 14.7)])
for x in (xni.right, xpi.left):
    via(driver, 1, 2, x, 14.7)

# gate tracks
T1, T2 = 18.8, 19.4
for d, track in ((xni, T1), (xpi, T1), (xpd, T2), (xpu, T2)):
    x, y = gate(driver, d, 1)
    via(driver, 1, 2, x, y)
    wire(driver, 2, [(x, y), (x, track)])
wire(driver, 2, [(xni.gate, T1), (12.9, T1)])
via(driver, 2, 3, 12.9, T1)
wire(driver, 2, [(xpd.gate, T2), (xpu.gate, T2)])
via(driver, 2, 3, 11.0, 14.7)
via(driver, 2, 3, 11.0, T2)
wire(driver, 3, [(11.0, 14.7), (11.0, T2)])

# enb leaves downwards beside the ramp node
via(driver, 2, 3, 5.2, 14.7)
wire(driver, 2, [(5.2, 14.7), (xni.right, 14.7)])
wire(driver, 3, [(5.2, 14.7), (5.2, -2.5)])

# pull-up node r
via(driver, 1, 3, xpu.right, 15.25)
wire(driver, 3, [(xpu.right, 15.25), (xpu.right, 21.12)])
via(driver, 3, 4, xpu.right, 21.12)
via(driver, 1, 4, 3.17, 21.12)
wire(driver, 4, [(3.17, 21.12), (xpu.right, 21.12)])

# latch half
via(driver, 2, 3, 12.9, 14.2)
wire(driver, 3, [(12.9, 14.2), (12.9, 22.4)])
for d, end in ((xnl, 23.8), (xpl, 22.4)):
    x, y = gate(driver, d, 1)
    via(driver, 1, 3, x, y)
    wire(driver, 3, [(x, y), (x, end)])

# DRIVERS IN THE TOP CELL
for x in DRIVER_X:
    top.add(gdstk.Reference(driver, (x, DRIVER_Y)))
x1, x2 = DRIVER_X
P1, P2 = DRIVER_Y + 21.8, DRIVER_Y + 22.4
# p1 goes from driver 1 to the latch pull-up in driver 2 and p2 back
wire(top, 4, [(x1 + 12.9, P1), (x2 + 16.1, P1)])
via(top, 3, 4, x1 + 12.9, P1)
via(top, 3, 4, x2 + 16.1, P1)
wire(top, 4, [(x2 + 12.9, P2), (x1 + 16.1, P2)])
via(top, 3, 4, x2 + 12.9, P2)
via(top, 3, 4, x1 + 16.1, P2)
HEIGHT = DRIVER_Y + 24.0
rect(top, METAL[4], 0.2, HEIGHT - 1.0, WIDTH, HEIGHT - 0.2)
for x in DRIVER_X:
    via(top, 3, 4, x + 16.75, DRIVER_Y + 23.4)
# each driver's latch NMOS takes the other phase
kit.port(top, 3, x1 + 9.485, HEIGHT - 0.5, x1 + 9.765, HEIGHT, "phi2")
kit.port(top, 3, x2 + 9.485, HEIGHT - 0.5, x2 + 9.765, HEIGHT, "phi1")
kit.port(top, 4, 0.2, HEIGHT - 1.0, 3.0, HEIGHT - 0.2, "avdd")

# gate buses to the bridge
for x, name in ((x1, "1"), (x2, "2")):
    wire(top, 3, [(x + 4.15, DRIVER_Y - 0.65), (x + 4.15, TRACK["g" + name])])
    via(top, 3, 4, x + 4.15, TRACK["g" + name])
    wire(top, 3, [(x + 5.2, DRIVER_Y - 2.5), (x + 5.2, TRACK["enb" + name])])
    via(top, 3, 4, x + 5.2, TRACK["enb" + name])
label(top, 3, x1 + 4.15, DRIVER_Y - 1.0, "g1")
label(top, 3, x2 + 4.15, DRIVER_Y - 1.0, "g2")

# H-BRIDGE
# Rows A and B switch ca and rows C and D switch cb. The rows mirror about AXIS, so ca
# and cb see the same switches, dummies and wire lengths. The columns hold the x and out
# dummies, the switches and the ca and cb dummies.
COLUMN = (29.34, 31.17, 33.0)
ROWS = {  # centre, gate side, outer net, inner net, switch gate, dummy gate
    "A": (AXIS + 4.5, 1, "x", "ca", "g1", "enb1"),
    "B": (AXIS + 1.5, 1, "out", "ca", "g2", "enb2"),
    "C": (AXIS - 1.5, -1, "out", "cb", "g1", "enb1"),
    "D": (AXIS - 4.5, -1, "x", "cb", "g2", "enb2"),
}
X_STRAP, OUT_STRAP, C_STRAP = 27.74, 28.54, 35.6
TRUNK = {}
for column, (one, two) in zip(COLUMN, (("enb1", "enb2"), ("g1", "g2"), ("enb1", "enb2"))):
    TRUNK[(column, one)] = snap(column + 0.165)
    TRUNK[(column, two)] = snap(column + 0.965)
rect(top, TGO, 28.4, AXIS - 6.97, 38.3, AXIS + 6.97)
kit.tap_ring(top, 28.7, AXIS - 6.7, 38.0, AXIS + 6.7, width=0.4)
for name, (yc, side, outer, inner, switch_gate, dummy_gate) in ROWS.items():
    devices = [place(top, pc["n_1"], COLUMN[0], yc - 0.5, 1),
               place(top, pc["n_2"], COLUMN[1], yc - 1.0, 2),
               place(top, pc["n_1"], COLUMN[2], yc - 0.5, 1)]
    for d, net in zip(devices, (dummy_gate, switch_gate, dummy_gate)):
        x, y = gate(top, d, side)
        via(top, 1, 2, x, y)
        trunk = TRUNK[(d.x, net)]
        wire(top, 2, [(x, y), (trunk, y)])
        via(top, 2, 3, trunk, y)
    dummy_out, switch, dummy_in = devices
    for x in (dummy_out.left, dummy_out.right, switch.left, switch.right, dummy_in.left, dummy_in.right):
        via(top, 1, 2, x, yc)
    outer_x = X_STRAP if outer == "x" else OUT_STRAP
    wire(top, 2, [(outer_x, yc), (switch.left, yc)])
    wire(top, 2, [(switch.right, yc), (C_STRAP, yc)])
    if outer == "out":
        via(top, 2, 3, OUT_STRAP, yc)

# gate trunks from the buses
for (column, net), x in TRUNK.items():
    low = AXIS - 5.72 if net in ("g2", "enb2") else AXIS - 2.72
    wire(top, 3, [(x, TRACK[net]), (x, low)])
    via(top, 3, 4, x, TRACK[net])
wire(top, 4, [(x1 + 4.15, TRACK["g1"]), (TRUNK[(COLUMN[1], "g1")], TRACK["g1"])])
wire(top, 4, [(x2 + 4.15, TRACK["g2"]), (TRUNK[(COLUMN[1], "g2")], TRACK["g2"])])
wire(top, 4, [(x1 + 5.2, TRACK["enb1"]), (TRUNK[(COLUMN[2], "enb1")], TRACK["enb1"])])
wire(top, 4, [(x2 + 5.2, TRACK["enb2"]), (TRUNK[(COLUMN[2], "enb2")], TRACK["enb2"])])
wire(top, 4, [(0.6, TRACK["vss"]), (TRUNK[(COLUMN[2], "enb2")], TRACK["vss"])])

# reset switch and its dummies stand across the axis, turned a quarter
RESET_X = 34.6
for yc, cell, w in ((AXIS + 1.5, "n_1", 1), (AXIS, "n_2", 2), (AXIS - 1.5, "n_1", 1)):
    right = RESET_X + 1.0 + w / 2
    oy = yc - 0.565
    top.add(gdstk.Reference(pc[cell], (right, oy), rotation=1.5707963267948966))
    rect(top, GATPOLY, right, yc - 0.225, right + 0.37, yc + 0.225)
    rect(top, CONT, right + 0.14, yc - 0.08, right + 0.30, yc + 0.08)
    rect(top, METAL[1], right + 0.065, yc - 0.155, right + 0.375, yc + 0.155)
    via(top, 1, 2, right + 0.22, yc)
    net = "gr" if w == 2 else "enbr"
    target = 37.3 if net == "gr" else 37.8
    wire(top, 2, [(right + 0.22, yc), (target, yc)])
    via(top, 2, 3, target, yc)
    for strip in (oy + 0.15, oy + 0.98):
        rect(top, METAL[1], C_STRAP - 0.145, strip - 0.145, C_STRAP + 0.145, strip + 0.145)
        rect(top, VIA[1], C_STRAP - 0.095, strip - 0.095, C_STRAP + 0.095, strip + 0.095)
wire(top, 2, [(C_STRAP, AXIS + 0.415), (C_STRAP, AXIS + 4.5)], 0.4)
wire(top, 2, [(C_STRAP, AXIS - 0.415), (C_STRAP, AXIS - 4.5)], 0.4)
wire(top, 3, [(37.3, TRACK["gr"]), (37.3, AXIS)])
wire(top, 3, [(37.8, TRACK["enbr"]), (37.8, AXIS - 1.5)])
via(top, 3, 4, 37.3, TRACK["gr"])
via(top, 3, 4, 37.8, TRACK["enbr"])
label(top, 3, 37.3, AXIS + 3.0, "gr")

# x and out from the bottom edge, ca and cb to the right edge
wire(top, 2, [(X_STRAP, AXIS - 4.5), (X_STRAP, AXIS + 4.5)])
wire(top, 3, [(OUT_STRAP, AXIS - 1.5), (OUT_STRAP, AXIS + 1.5)])
wire(top, 2, [(X_STRAP, 0.3), (X_STRAP, AXIS - 4.5)])
wire(top, 3, [(OUT_STRAP, 0.3), (OUT_STRAP, AXIS - 1.5)])
kit.port(top, 2, X_STRAP - 0.14, 0.0, X_STRAP + 0.14, 0.5, "x")
kit.port(top, 3, OUT_STRAP - 0.14, 0.0, OUT_STRAP + 0.14, 0.5, "out")
wire(top, 2, [(C_STRAP, AXIS + 4.5), (WIDTH - 0.3, AXIS + 4.5)])
wire(top, 2, [(C_STRAP, AXIS - 4.5), (WIDTH - 0.3, AXIS - 4.5)])
kit.port(top, 2, WIDTH - 0.5, AXIS + 4.36, WIDTH, AXIS + 4.64, "ca")
kit.port(top, 2, WIDTH - 0.5, AXIS - 4.64, WIDTH, AXIS - 4.36, "cb")

# RESET SHIFTER AND DRIVER
# Columns of NMOS below PMOS, drains on the right strips joined by Metal1, gates wired
# on Metal2 tracks in the channel between the rows. The first PMOS sits in its own dvdd well.
YN, YP = 2.0, 7.6
RESET = [  # column x, NMOS, PMOS, NMOS gate, PMOS gate, drain
    (2.5, ("n_05", 0.5, 0.45), ("p_1", 1, 0.45), "rst", "rst", "rstb"),
    (7.6, ("n_2", 2, 0.45), ("p_long", 0.5, 1.0), "rst", "qr", "qrb"),
    (9.8, ("n_2", 2, 0.45), ("p_long", 0.5, 1.0), "rstb", "qrb", "qr"),
    (12.0, ("n_05", 0.5, 0.45), ("p_1", 1, 0.45), "qr", "qr", "enbr"),
    (14.2, ("n_05", 0.5, 0.45), ("p_1", 1, 0.45), "enbr", "enbr", "gr"),
]
CHANNEL = {"rst": 4.7, "rstb": 5.2, "qr": 5.7, "qrb": 6.2, "enbr": 6.7}  # Metal2
rect(top, TGO, 1.6, 0.8, 16.6, 10.6)
tap(top, 1.9, 1.1, 15.6, 1.5)
rect(top, NWELL, 1.68, 6.98, 4.5, 10.32)
rect(top, NWELL, 6.43, 6.98, 15.95, 10.32)
tap(top, 2.3, 9.3, 3.7, 9.7, ptap=False)
tap(top, 7.05, 9.3, 15.33, 9.7, ptap=False)
rect(top, PSD, 8.7, 7.2, 9.3, 8.5)  # joins the pSD of the two long PMOS
drains = {}
spans = {net: [] for net in CHANNEL}
spans["rst"].append(1.9)
for x, (ncell, nw, nl), (pcell, pw, plength), ngate, pgate, drain in RESET:
    n = place(top, pc[ncell], x, YN, nw, nl)
    p = place(top, pc[pcell], x + 1.13 - (plength + 0.68), YP, pw, plength)
    to_rail(top, n, n.left, 1.3)
    to_rail(top, p, p.left, 9.5)
    rect(top, METAL[1], n.right - 0.08, YN + nw / 2, n.right + 0.08, YP + pw / 2)
    drains[drain] = n.right
    if drain in CHANNEL:
        via(top, 1, 2, n.right, CHANNEL[drain])
        spans[drain].append(n.right)
    nx, ny = gate(top, n, 1)
    px, py = gate(top, p, -1)
    if ngate == pgate:
        rect(top, METAL[1], nx - 0.08, ny, nx + 0.08, py)
    else:
        rect(top, METAL[1], nx - 0.08, ny, nx + 0.08, CHANNEL[ngate])
        rect(top, METAL[1], px - 0.08, CHANNEL[pgate], px + 0.08, py)
        via(top, 1, 2, px, CHANNEL[pgate])
        spans[pgate].append(px)
    via(top, 1, 2, nx, CHANNEL[ngate])
    spans[ngate].append(nx)
for net, xs in spans.items():
    wire(top, 2, [(min(xs), CHANNEL[net]), (max(xs), CHANNEL[net])])

# reset outputs up to the buses
for net in ("enbr", "gr"):
    x = drains[net]
    via(top, 1, 2, x, YP + 0.75)
    wire(top, 2, [(x, YP + 0.75), (x, TRACK[net])])
    via(top, 2, 4, x, TRACK[net])
    wire(top, 4, [(x, TRACK[net]), (37.8 if net == "enbr" else 37.3, TRACK[net])])

# reset input from the bottom edge, dvdd on its own tap
wire(top, 2, [(1.9, 0.3), (1.9, CHANNEL["rst"])])
kit.port(top, 2, 1.76, 0.0, 2.04, 0.5, "rst")
via(top, 1, 2, 3.0, 9.5)
kit.port(top, 2, 2.6, 9.36, 3.4, 9.64, "dvdd")

# SUPPLIES
# vss rails joined at the left edge, avdd down on Metal3
rect(top, METAL[4], 0.2, 0.0, WIDTH, 1.6)
rect(top, METAL[4], 0.2, 0.0, 1.0, DRIVER_Y + 13.6)
for x in (3.0, 6.0, 10.0, 14.0, 29.5, 33.0, 36.5):
    via(top, 1, 4, x, 1.3 if x < 20 else AXIS - 6.5)
kit.port(top, 4, 0.2, 0.0, 3.0, 1.0, "vss")
wire(top, 3, [(1.4, HEIGHT - 0.6), (1.4, 10.9), (13.65, 10.9), (13.65, 9.5)])
via(top, 3, 4, 1.4, HEIGHT - 0.6)
via(top, 1, 3, 13.65, 9.5)

lib.write_gds(sys.argv[1])
