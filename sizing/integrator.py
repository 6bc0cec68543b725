import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid

# TARGETS
IBIAS = 0.5e-6
TAIL = 3.1e-6
BRANCH = 0.18e-6
GM_MIN = 30e-6
CORNERS = ("tt", "slow", "fast")


def show(name, kind, corner, length, gm_id, current, fingers=1):
    width = gmid.width_for(kind, corner, length, gm_id, current)
    print(f"{name:6s} {kind} W={width:6.2f}u L={length}u ng={fingers:<2d} "
          f"gm/ID {gm_id} at {corner}, {current * 1e6:.2f} uA")
    return width


def gm_at_width(kind, corner, width, length, current):
    """gm/ID reached by a device of this width at this current, from the table rows."""
    density = current / width
    rows = [row for row in gmid.load(kind, corner) if abs(row["l_um"] - length) < 1e-9]
    rows = [row for row in rows if row["id_per_um"] > 1e-12]
    above = min((row for row in rows if row["id_per_um"] >= density), key=lambda row: row["id_per_um"])
    below = max((row for row in rows if row["id_per_um"] <= density), key=lambda row: row["id_per_um"])
    if above is below:
        return above["gm_id"]
    share = (density - below["id_per_um"]) / (above["id_per_um"] - below["id_per_um"])
    return below["gm_id"] + share * (above["gm_id"] - below["gm_id"])


# INPUT PAIR
# Sized at the fast corner, where 70 C brings the weak-inversion gm/ID down to about 22.
print("INPUT PAIR")
show("xm1/2", "pmos", "fast", 0.45, 21.5, TAIL / 2)
for corner in CORNERS:
    ratio = gm_at_width("pmos", corner, 96, 0.45, TAIL / 2)
    gm = ratio * TAIL / 2
    print(f"  W=96u at {corner}: gm/ID {ratio:.1f}, gm {gm * 1e6:.1f} uS "
          f"({'meets' if gm >= GM_MIN else 'misses'} {GM_MIN * 1e6:.0f} uS before cascode losses)")

# MIRRORS AND CASCODES
print("PMOS MIRRORS")
unit = show("xmb1", "pmos", "tt", 4, 12, IBIAS)
print(f"xm0    W={unit * TAIL / IBIAS:6.2f}u, xm7/8 W={unit * BRANCH / IBIAS:5.2f}u (ratios of xmb1)")
stack = show("xmb2", "pmos", "tt", 1, 20, IBIAS)
print(f"xm9/10 W={stack * BRANCH / IBIAS:6.2f}u (ratio of xmb2)")

print("NMOS MIRROR AND CASCODES")
show("xm3/4", "nmos", "tt", 4, 14, TAIL / 2 + BRANCH)
show("xm5/6", "nmos", "tt", 1, 25, BRANCH)
for corner in CORNERS:
    ratio = gm_at_width("nmos", corner, 4, 1, BRANCH)
    print(f"  W=4u at {corner}: gm/ID {ratio:.1f}, cascode gm {ratio * BRANCH * 1e6:.1f} uS")

# SUPPLY
total = IBIAS + TAIL + 2 * BRANCH
print(f"OTA avdd current {total * 1e6:.2f} uA (ibias included)")
