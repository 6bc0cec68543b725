import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import ACTIV, CONT, GATPOLY, METAL, NWELL, PSD, TGO, VIA, rect  # noqa: E402

EXTBLOCK = (111, 0)

lib = gdstk.Library()
top = lib.new_cell("source_sink")


# KIT DEVICES
def hv(kind, w, l):
    return ("pmosHV" if kind == "p" else "nmosHV", {"w": kit.um(w), "l": kit.um(l), "ng": "1"})


RPPD = {"w": "0.5u", "l": "145.3u"}
cells = kit.pcells(lib, {
    "rppd_unit": ("rppd", dict(RPPD, b="19")),
    "rppd_dummy": ("rppd", dict(RPPD, b="1")),
    "p_branch": hv("p", 0.5, 48), "n_branch": hv("n", 0.5, 80),
    "p_mirror": hv("p", 3.3, 8), "n_mirror": hv("n", 2.2, 16),
    "p_column": hv("p", 0.5, 40), "n_column": hv("n", 0.5, 72),
    "p_dec": hv("p", 10, 10), "n_dec": hv("n", 10, 10),
    "p_switch": hv("p", 0.6, 0.45), "n_switch": hv("n", 0.6, 0.45),
    "p_half": hv("p", 0.3, 0.45), "n_half": hv("n", 0.3, 0.45),
    "p_inv": hv("p", 1, 0.45), "n_inv": hv("n", 0.5, 0.45),
    "n_pull": hv("n", 4, 0.45), "p_keep": hv("p", 0.45, 4),
})


# DRAWING HELPERS
class Mos:
    """A single-finger PCell placed at its origin; strips and gate in top-cell coordinates."""

    def __init__(self, name, x, y, w, l):
        self.x, self.y, self.w, self.l = x, y, w, l
        top.add(gdstk.Reference(cells[name], (x, y)))

    def sd(self, side):
        """Centre of the left or right contact strip."""
        return (self.x + (0.15 if side == "l" else self.l + 0.53), self.y + self.w / 2)

    def strip_to(self, side, y):
        """Metal1 from a contact strip to the height y."""
        cx = self.sd(side)[0]
        rect(top, METAL[1], cx - 0.08, self.y + self.w / 2, cx + 0.08, y)

    def gate(self, cx=None, above=False):
        """Poly tab, contact and Metal1 pad off the active; returns the pad centre."""
        cx = self.x + 0.34 + self.l / 2 if cx is None else cx
        edge = self.y + self.w if above else self.y
        sign = 1 if above else -1
        cy = edge + sign * 0.38
        rect(top, GATPOLY, cx - 0.15, edge + sign * 0.1, cx + 0.15, edge + sign * 0.53)
        rect(top, CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        rect(top, METAL[1], cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)
        return cx, cy


def via(level, x, y):
    """One cut of VIA[level] with pads on both metals, large enough for the Metal2 area rule."""
    rect(top, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for m in (level, level + 1):
        half = 0.15 if m == 1 else 0.19
        rect(top, METAL[m], x - half, y - half, x + half, y + half)


def stack(x, y, bottom, top_level):
    for level in range(bottom, top_level):
        via(level, x, y)


def hw(level, x0, x1, y, w=0.3):
    rect(top, METAL[level], min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)


def vw(level, x, y0, y1, w=0.3):
    rect(top, METAL[level], x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)


def drop(x, y0, y1, level=3):
    """A vertical run on METAL[level] between two Metal2 points, with its vias."""
    for y in (y0, y1):
        stack(x, y, 2, level)
    vw(level, x, y0, y1)


def label(level, x, y, name):
    top.add(gdstk.Label(name, (x, y), layer=kit.TEXT[level][0], texttype=kit.TEXT[level][1]))


def tap_strip(x0, y0, x1, y1, ptap=True, clear=0.0):
    """Active, contacts and Metal1; the cuts sit 0.07 inside the active (Cnt.c)."""
    rect(top, ACTIV, x0, y0, x1, y1)
    rect(top, METAL[1], x0, y0, x1, y1)
    kit.via_array(top, 0, x0 + 0.02, y0 + 0.02 + clear, x1 - 0.02, y1 - 0.02 - clear)
    if ptap:
        rect(top, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


def tap_ring(x0, y0, x1, y1, ptap=True, width=0.5):
    tap_strip(x0, y0, x1, y0 + width, ptap)
    tap_strip(x0, y1 - width, x1, y1, ptap)
    # Side cuts keep clear of the corner cuts.
    tap_strip(x0, y0 + width, x0 + width, y1 - width, ptap, clear=0.2)
    tap_strip(x1 - width, y0 + width, x1, y1 - width, ptap, clear=0.2)


def branch_stack(name, x, y0, l, fine, gate_x):
    """Twelve stacked single-finger devices: a dummy, ten branches and a dummy."""
    rows = [Mos(name, x, y0 + 1.2 * k, 0.5, l) for k in range(12)]
    first, last = rows[1].y, rows[10].y
    # Short poly straps join the branch gates and are contacted in every gap, clear of the active.
    # A poly sheet over the gaps would add some 50 fF of gate to well or substrate.
    for k in range(1, 10):
        cy = rows[k].y + 0.85
        rect(top, GATPOLY, gate_x - 0.15, rows[k].y + 0.5, gate_x + 0.15, rows[k + 1].y)
        rect(top, CONT, gate_x - 0.08, cy - 0.08, gate_x + 0.08, cy + 0.08)
    rect(top, METAL[1], gate_x - 0.15, rows[1].y + 0.7, gate_x + 0.15, rows[9].y + 1.0)
    # Common node on the left, branch drains on the right.
    left, right = rows[1].sd("l")[0], rows[1].sd("r")[0]
    for k in range(1, 11):
        via(1, left, rows[k].y + 0.25)
        if k != fine:
            via(1, right, rows[k].y + 0.25)
    # The fine drain leaves on Metal1 under the coarse drains' bar.
    vw(2, left, first + 0.25, last + 0.25)
    vw(2, right, first + 0.25, last + 0.25)
    return rows


# FLOORPLAN
SINK_W, SINK_H = 90.7, 32.2  # sink guard ring, outer edges
SX, SY = 3.0, 33.7  # source guard ring origin
SOURCE_W, SOURCE_H = 64.7, 21.9
DX, DY = 72.0, 34.2  # shifters
R0 = SY + SOURCE_H + 6.5  # resistor row, bottom of the stripes
CHANNEL = {"vss": 0.25, "snout": 1.0, "snref": 1.6, "sngate": 2.2}  # sink bias runs up the left edge
TRACK = {"vss": R0 - 1.2, "snout": R0 - 1.95, "snref": R0 - 2.55, "sngate": R0 - 3.15,
         "spout": R0 - 3.75, "spref": R0 - 4.35, "spgate": R0 - 4.95, "avdd": R0 - 5.7}
GATE_TRACK = {"dnhb": 31.6, "dnh": 32.2, "rngh": 32.8, "rnghb": 33.4, "gpd": 34.0, "gpx": 34.6}

# SINK
x0 = 3.0
tap_ring(0, 0, SINK_W, SINK_H)
rect(top, TGO, -0.3, -0.3, SINK_W + 0.3, SY - 0.62)
kit.port(top, 1, 10.0, 0, 11.0, 0.5, "vss")

n_column = Mos("n_column", x0, 1.7, 0.5, 72)  # xmngate: sngate left, gsnk right
g = n_column.gate(cx=n_column.sd("r")[0] - 1.2, above=True)
rect(top, METAL[1], g[0] - 0.15, g[1] - 0.15, n_column.sd("r")[0] + 0.08, g[1] + 0.15)
n_column.strip_to("r", g[1])
gsnk_x = n_column.sd("r")[0]
via(1, *n_column.sd("r"))

n_dec = Mos("n_dec", 78.3, 1.7, 10, 10)  # xmndec
n_dec.strip_to("l", 0.5)
n_dec.strip_to("r", 0.5)
dec_gate = n_dec.gate(above=True)
via(1, *dec_gate)
hw(2, gsnk_x, dec_gate[0], dec_gate[1])
kit.port(top, 2, gsnk_x - 0.15, dec_gate[1] - 0.15, gsnk_x + 0.15, dec_gate[1] + 0.15, "gsnk")

yn1 = 4.0
n_out = Mos("n_mirror", x0, yn1, 2.2, 16)  # xmnout: nc left, snout right
n_ref = Mos("n_mirror", x0 + 18.28, yn1, 2.2, 16)  # xmnref: snref left, isnk right
g_out, g_ref = n_out.gate(), n_ref.gate()
hw(1, g_out[0], n_ref.sd("r")[0], g_out[1])
n_ref.strip_to("r", g_ref[1])
isnk = n_ref.sd("r")
via(1, *isnk)
kit.port(top, 2, isnk[0] - 0.15, isnk[1] - 0.15, isnk[0] + 0.15, isnk[1] + 0.15, "isnk")

# bias runs to the left channel
snout, snref = n_out.sd("r"), n_ref.sd("l")
via(1, *snout)
vw(2, snout[0], snout[1], 3.4)
hw(2, CHANNEL["snout"], snout[0], 3.4)
drop(CHANNEL["snout"], 3.4, TRACK["snout"])
via(1, *snref)
vw(2, snref[0], snref[1], 2.8)
hw(2, CHANNEL["snref"], snref[0], 2.8)
drop(CHANNEL["snref"], 2.8, TRACK["snref"])
sngate = n_column.sd("l")
via(1, *sngate)
hw(2, CHANNEL["sngate"], sngate[0], sngate[1])
drop(CHANNEL["sngate"], sngate[1], TRACK["sngate"])
label(2, snout[0], 4.0, "snout")

n_rows = branch_stack("n_branch", x0, 13.0, 80, 5, gsnk_x)
vw(2, gsnk_x, n_column.sd("r")[1], n_rows[9].y + 0.85)
via(1, gsnk_x, n_rows[9].y + 0.85)

# dummies tied to vss
for row, above in ((n_rows[0], False), (n_rows[11], True)):
    gy = row.gate(above=above)[1]
    hw(1, 0.5, SINK_W - 0.5, gy)
    row.strip_to("l", gy)
    row.strip_to("r", gy)

# nc runs straight down to xmnout's drain
nc_x = n_out.sd("l")[0]
via(1, *n_out.sd("l"))
vw(2, nc_x, n_out.sd("l")[1], n_rows[1].y + 0.25)
label(2, nc_x, n_rows[3].y + 0.25, "nc")

# steering and range switches, drains below, gates above
ys = 29.9
TRACK_N = {"ncs": 27.5, "x": 28.05, "nf": 28.6, "dump": 29.15}  # x between the long ncs and nf runs
ncs_x = n_rows[1].sd("r")[0]
vw(2, ncs_x, n_rows[10].y + 0.25, TRACK_N["ncs"])
nf_pin = (x0 + 81.5, n_rows[5].y + 0.25)
rect(top, METAL[1], n_rows[5].sd("r")[0] - 0.08, n_rows[5].y, nf_pin[0] + 0.15, n_rows[5].y + 0.5)
via(1, *nf_pin)
drop(nf_pin[0], nf_pin[1], TRACK_N["nf"])
n_switches = [("n_switch", "ncs", "dump", "rngh"), ("n_switch", "ncs", "nf", "rnghb"),
              ("n_switch", "nf", "dump", "dnhb"), ("n_switch", "nf", "x", "dnh"),
              ("n_half", "x", "x", "dnhb")]
ends = {"ncs": [ncs_x], "nf": [nf_pin[0]], "x": [], "dump": []}
gate_ends = {net: [] for net in GATE_TRACK}
for i, (name, left, right, gate) in enumerate(n_switches):
    m = Mos(name, 56.0 + 2 * i, ys, 0.3 if name == "n_half" else 0.6, 0.45)
    for side, net in (("l", left), ("r", right)):
        px, py = m.sd(side)
        via(1, px, py)
        drop(px, py, TRACK_N[net])
        ends[net].append(px)
    gx, gy = m.gate(above=True)
    vw(1, gx, gy, gy + 0.45)
    gy += 0.45
    stack(gx, gy, 1, 3)
    vw(3, gx, gy, GATE_TRACK[gate], w=0.38)
    stack(gx, GATE_TRACK[gate], 3, 4)
    gate_ends[gate].append(gx)

# SOURCE
x0s = SX + 1.7
tap_ring(SX, SY, SX + SOURCE_W, SY + SOURCE_H, ptap=False)
# Taps under thick oxide need 0.62 um of NWell around them (NW.e1).
rect(top, NWELL, SX - 0.62, SY - 0.62, SX + SOURCE_W + 0.62, SY + SOURCE_H + 0.62)
rect(top, TGO, SX - 0.62, SY - 0.62, SX + SOURCE_W + 0.62, SY + SOURCE_H + 0.62)
kit.port(top, 1, SX, 45.0, SX + 0.5, 46.0, "avdd")

gsrc_x = x0s + 40
p_rows = branch_stack("p_branch", x0s, SY + 1.7, 48, 5, gsrc_x)

# dummies tied to avdd
gx, gy = p_rows[0].gate()
vw(1, gx, gy, SY + 0.5)
p_rows[0].strip_to("l", SY + 0.5)
p_rows[0].strip_to("r", SY + 0.5)
gy = p_rows[11].gate(above=True)[1]
hw(1, SX + 0.5, p_rows[11].sd("r")[0], gy)
p_rows[11].strip_to("l", gy)
p_rows[11].strip_to("r", gy)

y_s1 = SY + 16.9
p_out = Mos("p_mirror", x0s, y_s1, 3.3, 8)  # xmpout: pc left, spout right
p_ref = Mos("p_mirror", x0s + 10.28, y_s1, 3.3, 8)  # xmpref: spref left, isrc right
p_column = Mos("p_column", x0s + 20.56, y_s1, 0.5, 40)  # xmpgate: spgate left, gsrc right
g_out, g_ref = p_out.gate(), p_ref.gate()
hw(1, g_out[0], p_ref.sd("r")[0], g_out[1])
p_ref.strip_to("r", g_out[1])
isrc = p_ref.sd("r")
via(1, *isrc)
kit.port(top, 2, isrc[0] - 0.15, isrc[1] - 0.15, isrc[0] + 0.15, isrc[1] + 0.15, "isrc")
g_col = p_column.gate(cx=gsrc_x)
hw(1, gsrc_x, p_column.sd("r")[0], g_col[1])
p_column.strip_to("r", g_col[1])
via(1, *g_col)
via(1, gsrc_x, p_rows[9].y + 0.85)
vw(2, gsrc_x, p_rows[9].y + 0.85, g_col[1])
kit.port(top, 2, gsrc_x - 0.15, p_rows[11].y, gsrc_x + 0.15, p_rows[11].y + 0.5, "gsrc")

pc_x = p_out.sd("l")[0]
via(1, *p_out.sd("l"))
vw(2, pc_x, p_rows[10].y + 0.25, p_out.sd("l")[1])
label(2, pc_x, p_rows[3].y + 0.25, "pc")

for device, net in ((p_out.sd("r"), "spout"), (p_ref.sd("l"), "spref"), (p_column.sd("l"), "spgate")):
    via(1, *device)
    drop(device[0], device[1], TRACK[net])

p_dec = Mos("p_dec", x0s + 50.3, SY + 5.6, 10, 10)  # xmpdec
dec_gate = p_dec.gate(above=True)
vw(1, dec_gate[0], dec_gate[1], g_col[1])
mid = p_dec.y + 5
hw(1, p_dec.sd("r")[0], SX + SOURCE_W - 0.5, mid)
via(1, p_dec.sd("l")[0], mid)
via(1, p_dec.sd("r")[0], mid)
hw(2, p_dec.sd("l")[0], p_dec.sd("r")[0], mid)

# steering and range switches, drains above, gates below
ys = SY + 2.2
TRACK_P = {"dump": SY + 3.4, "x": SY + 4.0, "pcs": SY + 4.6, "pf": SY + 5.2}
pcs_x = p_rows[1].sd("r")[0]
pf_pin = (x0s + 49.5, p_rows[5].y + 0.25)
rect(top, METAL[1], p_rows[5].sd("r")[0] - 0.08, p_rows[5].y, pf_pin[0] + 0.15, p_rows[5].y + 0.5)
via(1, *pf_pin)
vw(2, pf_pin[0], pf_pin[1], TRACK_P["pf"])
p_switches = [("p_switch", "pcs", "dump", "rnghb"), ("p_switch", "pcs", "pf", "rngh"),
              ("p_switch", "pf", "dump", "gpd"), ("p_switch", "pf", "x", "gpx"),
              ("p_half", "x", "x", "gpd")]
ends_p = {"pcs": [pcs_x], "pf": [pf_pin[0]], "x": [], "dump": []}
for i, (name, left, right, gate) in enumerate(p_switches):
    m = Mos(name, x0s + 50.3 + 2 * i, ys, 0.3 if name == "p_half" else 0.6, 0.45)
    for side, net in (("l", left), ("r", right)):
        px, py = m.sd(side)
        via(1, px, py)
        drop(px, py, TRACK_P[net])
        ends_p[net].append(px)
    gx, gy = m.gate()
    vw(1, gx, gy, gy - 0.45)
    gy -= 0.45
    stack(gx, gy, 1, 3)
    vw(3, gx, gy, GATE_TRACK[gate], w=0.38)
    stack(gx, GATE_TRACK[gate], 3, 4)
    gate_ends[gate].append(gx)

# x and dump join the two rows
x_riser, dump_riser = 65.6, 54.6
ends["x"].append(x_riser)
ends_p["x"].append(x_riser)
ends["dump"].append(dump_riser)
ends_p["dump"].append(dump_riser)
drop(x_riser, TRACK_N["x"], TRACK_P["x"])
drop(dump_riser, TRACK_N["dump"], TRACK_P["dump"])
kit.port(top, 3, x_riser - 0.15, 32.0, x_riser + 0.15, 32.6, "x")
kit.port(top, 3, dump_riser - 0.15, 32.0, dump_riser + 0.15, 32.6, "dump")
for tracks, spans in ((TRACK_N, ends), (TRACK_P, ends_p)):
    for net, xs in spans.items():
        hw(2, min(xs), max(xs), tracks[net])

# SHIFTERS
# Each slice holds one dvdd inverter, the two wide pull-downs and the two weak avdd loads.
rect(top, TGO, DX - 0.62, SY - 0.62, DX + 21.72, DY + 16.52)
tap_strip(DX, DY, DX + 21.1, DY + 0.6)
tap_strip(DX, DY + 9.9, DX + 21.1, DY + 10.5, ptap=False)
rect(top, NWELL, DX - 0.62, DY + 6.5, DX + 21.72, DY + 11.12)
tap_strip(DX, DY + 15.3, DX + 17.4, DY + 15.9, ptap=False)
rect(top, NWELL, DX - 0.62, DY + 12.92, DX + 18.02, DY + 16.52)
kit.port(top, 1, DX + 16.4, DY + 15.3, DX + 17.4, DY + 15.9, "dvdd")
for xs in (DX, DX + 18.0):
    rect(top, METAL[1], xs, SINK_H - 0.5, xs + 0.6, DY + 0.3)
rect(top, METAL[1], SX + SOURCE_W - 0.5, DY + 9.9, DX + 0.3, DY + 10.5)

outputs = {}
for j, name in enumerate(("rng", "dn", "up")):
    ox = DX + 5.8 * j
    inv_n = Mos("n_inv", ox + 0.3, DY + 5.0, 0.5, 0.45)
    pull_a = Mos("n_pull", ox + 2.2, DY + 1.5, 4, 0.45)
    pull_b = Mos("n_pull", ox + 4.1, DY + 1.5, 4, 0.45)
    keep_a = Mos("p_keep", ox + 0.3, DY + 7.2, 0.45, 4)
    keep_b = Mos("p_keep", ox + 0.3, DY + 8.7, 0.45, 4)
    rect(top, PSD, ox + 0.12, DY + 6.8, ox + 5.16, DY + 9.55)
    inv_p = Mos("p_inv", ox + 0.3, DY + 13.7, 1, 0.45)
    for m in (inv_n, pull_a, pull_b):
        m.strip_to("l", DY + 0.3)
    keep_a.strip_to("l", DY + 10.2)
    keep_b.strip_to("l", DY + 10.2)
    inv_p.strip_to("l", DY + 15.6)

    # input, to the dvdd inverter and the first pull-down
    s_in, s_a = inv_n.gate(above=True), pull_a.gate(above=True)
    hw(1, s_in[0], s_a[0], s_in[1])
    s_p = inv_p.gate()
    hw(1, s_p[0], ox + 1.9, s_p[1])
    drop(ox + 1.9, s_in[1], s_p[1])
    via(1, ox + 1.9, s_in[1])
    via(1, ox + 1.9, s_p[1])
    vw(3, ox + 1.9, s_p[1], DY + 16.9)
    kit.port(top, 3, ox + 1.75, DY + 16.6, ox + 2.05, DY + 17.2, name)

    # inverted input, to the second pull-down
    b_n, b_p, b_g = inv_n.sd("r"), inv_p.sd("r"), pull_b.gate(above=True)
    via(1, *b_n)
    via(1, *b_p)
    via(1, *b_g)
    hw(2, b_n[0], b_g[0], b_n[1], w=0.38)
    vw(2, b_g[0], b_n[1], b_g[1], w=0.38)
    drop(b_n[0], b_n[1], b_p[1])

    # high side latch
    hb_n, hb_p = pull_a.sd("r"), keep_a.sd("r")
    h_n, h_p = pull_b.sd("r"), keep_b.sd("r")
    ga, gb = keep_a.gate(cx=ox + 2.2), keep_b.gate(cx=ox + 3.4)
    for pin in (hb_p, h_p, ga, gb):
        via(1, *pin)
    via(1, hb_n[0], DY + 3.5)
    via(1, h_n[0], DY + 3.5)
    for x0_, x1_, y in ((hb_n[0], ox + 3.9, DY + 3.5), (h_n[0], ox + 5.5, DY + 3.5),
                        (ox + 3.9, hb_p[0], hb_p[1]), (gb[0], ox + 3.9, gb[1]),
                        (ga[0], ox + 5.5, ga[1]), (h_p[0], ox + 5.5, h_p[1])):
        hw(2, x0_, x1_, y, w=0.38)
    for x, ys_ in ((ox + 3.9, (DY + 3.5, hb_p[1], gb[1])), (ox + 5.5, (DY + 3.5, ga[1], h_p[1]))):
        for y in ys_:
            stack(x, y, 2, 3)
        vw(3, x, min(ys_), max(ys_))
    outputs[name + "hb"] = (ox + 3.9, DY + 3.5)
    outputs[name + "h"] = (ox + 5.5, DY + 3.5)

# source gate inverters
oi = DX + 17.4
for k, (inp, out) in enumerate((("uph", "gpx"), ("uphb", "gpd"))):
    n = Mos("n_inv", oi + 0.3 + 1.9 * k, DY + 5.0, 0.5, 0.45)
    p = Mos("p_inv", oi + 0.3 + 1.9 * k, DY + 7.2, 1, 0.45)
    n.strip_to("l", DY + 0.3)
    p.strip_to("l", DY + 10.2)
    gn, gp = n.gate(above=True), p.gate()
    vw(1, gn[0], gn[1], gp[1])
    rect(top, METAL[1], n.sd("r")[0] - 0.08, n.y, n.sd("r")[0] + 0.08, p.y + 1)
    gm = (gn[0], (gn[1] + gp[1]) / 2)
    stack(gm[0], gm[1], 1, 3)
    level_y = DY + 11.8 + 0.6 * k
    src = outputs["up" + ("h" if inp == "uph" else "hb")]
    vw(3, src[0], src[1], level_y)
    vw(3, gm[0], gm[1], level_y)
    stack(src[0], level_y, 3, 4)
    stack(gm[0], level_y, 3, 4)
    hw(4, src[0], gm[0], level_y)
    dn = n.sd("r")
    stack(dn[0], dn[1], 1, 3)
    outputs[out] = dn

# outputs down to the gate tracks
for net, key in (("rngh", "rngh"), ("rnghb", "rnghb"), ("dnh", "dnh"), ("dnhb", "dnhb"), ("gpx", "gpx"), ("gpd", "gpd")):
    ox_, oy = outputs[key]
    vw(3, ox_, oy, GATE_TRACK[net])
    stack(ox_, GATE_TRACK[net], 3, 4)
    gate_ends[net].append(ox_)
for net, xs in gate_ends.items():
    hw(4, min(xs), max(xs), GATE_TRACK[net])

# RESISTORS
# Each polarity's three units share one row with their dummies; the sink's on the left.
def resistor_group(gx, nets, rail):
    pins = []
    # Units stand 0.4 um apart, where their SalBlocks just touch and each head keeps 0.2 um
    # from the next unit's SalBlock (Sal.d).
    top.add(gdstk.Reference(cells["rppd_dummy"], (gx, R0)))
    pins += [(gx + 0.25, R0 - 0.28, "vss"), (gx + 0.93, R0 - 0.28, "vss")]
    for k, net in enumerate(nets):
        rx = gx + 1.58 + 13.82 * k
        top.add(gdstk.Reference(cells["rppd_unit"], (rx, R0)))
        pins += [(rx + 0.25, R0 - 0.28, net), (rx + 13.17, R0 - 0.38, rail)]
    gx2 = gx + 1.58 + 13.82 * 3
    top.add(gdstk.Reference(cells["rppd_dummy"], (gx2, R0)))
    pins += [(gx2 + 0.25, R0 - 0.28, "vss"), (gx2 + 0.93, R0 - 0.28, "vss")]
    for x, y, net in pins:
        via(1, x, y)
        drop(x, y, TRACK[net])
    return [x for x, _, _ in pins]


# One pSD and one EXTBlock over both groups close the gaps between units.
rect(top, EXTBLOCK, 2.8, R0 - 0.71, 92.04, R0 + 146.625)
rect(top, PSD, 2.82, R0 - 0.71, 92.02, R0 + 146.605)


rail_ends = {net: [] for net in TRACK}
for x, net in zip(resistor_group(3.0, ("snout", "snref", "sngate"), "vss"),
                  ("vss", "vss", "snout", "vss", "snref", "vss", "sngate", "vss", "vss", "vss")):
    rail_ends[net].append(x)
for x, net in zip(resistor_group(47.62, ("spout", "spref", "spgate"), "avdd"),
                  ("vss", "vss", "spout", "avdd", "spref", "avdd", "spgate", "avdd", "vss", "vss")):
    rail_ends[net].append(x)
for net, x in CHANNEL.items():
    rail_ends[net].append(x)
for net, device in (("spout", p_out.sd("r")), ("spref", p_ref.sd("l")), ("spgate", p_column.sd("l"))):
    rail_ends[net].append(device[0])
rail_ends["avdd"] += [20.0, 60.0]
for net, xs in rail_ends.items():
    w = 0.6 if net in ("vss", "avdd") else 0.3
    hw(2, min(xs), max(xs), TRACK[net], w=w)
label(2, 20.0, TRACK["spout"], "spout")

# vss up the left edge, avdd strap down onto the source ring
vw(3, CHANNEL["vss"], 10.0, TRACK["vss"], w=0.5)
stack(CHANNEL["vss"], 10.0, 1, 3)
stack(CHANNEL["vss"], TRACK["vss"], 2, 3)
for x in (20.0, 60.0):
    vw(2, x, SY + SOURCE_H - 0.25, TRACK["avdd"])
    via(1, x, SY + SOURCE_H - 0.25)

lib.write_gds(sys.argv[1])
