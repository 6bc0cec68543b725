import json
import os
import subprocess
import tempfile

import gdstk

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
TGO = (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}  # VIA[n] joins METAL[n] and METAL[n+1]

# RULES (um)
VIA_SIZE = {0: 0.16, 1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}  # 0 is the contact
VIA_SPACE = {0: 0.18, 1: 0.22, 2: 0.22, 3: 0.22, 4: 0.22, 5: 0.42}
VIA_END = {0: 0.05, 1: 0.05, 2: 0.05, 3: 0.05, 4: 0.05, 5: 0.1}  # enclosure on every side, the larger end rule

KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
HERE = os.path.dirname(os.path.abspath(__file__))


def um(text):
    """A PCell parameter string such as '0.45u'."""
    return f"{text:g}u" if not isinstance(text, str) else text


def pcells(lib, specs):
    """Draw the kit PCells named in specs {name: (pcell, params)} with KLayout and add them to lib."""
    items = [{"name": n, "pcell": p, "params": {k: str(v) for k, v in prm.items()}}
             for n, (p, prm) in specs.items()]
    with tempfile.TemporaryDirectory() as tmp:
        spec = os.path.join(tmp, "spec.json")
        out = os.path.join(tmp, "pcells.gds")
        with open(spec, "w") as f:
            json.dump(items, f)
        env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
        run = subprocess.run(["klayout", "-zz", "-t", "-r", os.path.join(HERE, "pcell.py"),
                              "-rd", f"spec={spec}", "-rd", f"out={out}"],
                             env=env, capture_output=True, text=True)
        if run.returncode != 0 or not os.path.exists(out):
            raise SystemExit("KLayout failed on the PCells:\n" + run.stdout + run.stderr)
        drawn = gdstk.read_gds(out)
    names = {c.name: c for c in drawn.cells}
    cells = {}
    for c in drawn.cells:
        if c.name not in [x.name for x in lib.cells]:
            lib.add(c)
    for n in specs:
        if n not in names:
            raise SystemExit("KLayout wrote no cell " + n)
        cells[n] = names[n]
    return cells


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via_array(cell, level, x0, y0, x1, y1):
    """Fill the box with as many cuts of VIA[level] (0: contacts) as fit, centred."""
    size, space, enc = VIA_SIZE[level], VIA_SPACE[level], VIA_END[level]
    layer = CONT if level == 0 else VIA[level]
    if x1 - x0 < size + 2 * enc - 1e-6 or y1 - y0 < size + 2 * enc - 1e-6:
        raise ValueError(f"no room for a cut of level {level} in ({x0}, {y0}, {x1}, {y1})")
    nx = max(1, int((x1 - x0 - 2 * enc + space) // (size + space) + 1e-9))
    ny = max(1, int((y1 - y0 - 2 * enc + space) // (size + space) + 1e-9))
    sx = (x0 + x1 - nx * size - (nx - 1) * space) / 2
    sy = (y0 + y1 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = snap(sx + i * (size + space))
            y = snap(sy + j * (size + space))
            rect(cell, layer, x, y, x + size, y + size)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Metal boxes from METAL[bottom] to METAL[top] over one box, with vias between each pair."""
    for level in range(bottom, top + 1):
        rect(cell, METAL[level], x0, y0, x1, y1)
    for level in range(bottom, top):
        via_array(cell, level, x0, y0, x1, y1)


def snap(v, grid=0.005):
    return round(round(v / grid) * grid, 4)


def port(cell, level, x0, y0, x1, y1, name):
    """A port: metal, its pin shape and its label, in the top cell."""
    rect(cell, METAL[level], x0, y0, x1, y1)
    rect(cell, PIN[level], x0, y0, x1, y1)
    for layer in (PIN[level], TEXT[level]):
        cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=layer[1]))


def tap_ring(cell, x0, y0, x1, y1, width=0.5, ptap=True):
    """A closed tap ring of active, contacts and Metal1; p+ taps carry pSD, n taps sit in an NWell."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for i, b in enumerate(sides):
        rect(cell, ACTIV, *b)
        rect(cell, METAL[1], *b)
        # Cuts keep 0.07 of active around them (Cnt.c), and side cuts stay clear of the corner cuts.
        cut = (b[0] + 0.02, b[1] + 0.02, b[2] - 0.02, b[3] - 0.02)
        if i >= 2:
            cut = (cut[0], cut[1] + 0.2, cut[2], cut[3] - 0.2)
        via_array(cell, 0, *cut)
        grow = 0.03 if ptap else 0.62  # NW.e1 under thick oxide
        rect(cell, PSD if ptap else NWELL, b[0] - grow, b[1] - grow, b[2] + grow, b[3] + grow)


def tap_bar(cell, x0, y0, x1, y1, ptap=True):
    """A straight tap of active, contacts and Metal1; p+ taps carry pSD, n taps sit in an NWell."""
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, METAL[1], x0, y0, x1, y1)
    # Contacts keep 0.08 of active around them, over the 0.07 of Cnt.c.
    via_array(cell, 0, x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03)
    grow = 0.03 if ptap else 0.31
    rect(cell, PSD if ptap else NWELL, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
