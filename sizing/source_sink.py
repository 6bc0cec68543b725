"""Sizes of the range-switched source and sink, from the gm/ID tables."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid

FULL_SCALE = 100e-9
BRANCHES = 10
DEGENERATION_V = 0.15
RPPD_SHEET = 260.0
RHIGH_SHEET = 1360.0
VT_SPREAD = {"nmos": 7e-3, "pmos": 4.5e-3}  # kit mismatch, V um per device
BETA_SPREAD = {"nmos": 5e-3, "pmos": 4e-3}
UNIT_L = 16


def gm_id_at_density(kind, corner, length, density):
    """gm/ID (1/V) where one length's table carries a current per um of width."""
    rows = sorted((row for row in gmid.load(kind, corner) if row["l_um"] == length),
                  key=lambda row: row["id_per_um"])
    for lower, upper in zip(rows, rows[1:]):
        if lower["id_per_um"] <= density <= upper["id_per_um"]:
            share = math.log(density / lower["id_per_um"]) / math.log(upper["id_per_um"] / lower["id_per_um"])
            return {key: lower[key] + share * (upper[key] - lower[key]) for key in lower}
    raise ValueError(f"{density:.3g} A/um outside the {kind} L={length} table at {corner}")


def branch_spread(kind, corner, width, stack):
    """Relative sigma of one branch current against the mean, stack of units in series."""
    row = gm_id_at_density(kind, corner, UNIT_L, stack * FULL_SCALE / BRANCHES / width)
    area = width * UNIT_L * stack
    spread = math.hypot(row["gm_id"] * VT_SPREAD[kind], BETA_SPREAD[kind]) / math.sqrt(area)
    return spread, row


def rppd_layout(resistance, width=0.5):
    """Length and bends of an rppd meander of a resistance (ohm)."""
    squares = resistance / RPPD_SHEET
    bends = 19
    head = (2 / 1.85 * (width + 0.006) + 0.18) * bends
    length = (squares * (width + 0.006) - head) / (bends + 1)
    return length, bends


def rhigh_length(resistance, width=0.5, bends=0):
    head = (2 / 1.85 * (width - 0.04) + 0.18) * bends
    return (resistance / RHIGH_SHEET * (width - 0.04) - head) / (bends + 1)


def main():
    print("# BRANCH STACKS (ten per polarity, 10 nA each)")
    for kind, width, stack in (("pmos", 0.5, 3), ("nmos", 0.5, 5)):
        for corner in ("tt", "slow", "fast"):
            spread, row = branch_spread(kind, corner, width, stack)
            ratio_sigma = spread * math.sqrt(0.9) / math.sqrt(2)
            print(f"{kind} branch {corner}: W={width} L={UNIT_L} ng=1 x{stack} in series, "
                  f"gm/ID {row['gm_id']:.1f}, vgs {row['vgs']:.3f} V, branch sigma {100 * spread:.2f}%, "
                  f"ratio sigma from this polarity {100 * ratio_sigma:.2f}%")

    print("# MAIN DEVICES (100 nA, degenerated)")
    for kind, length, gm_id in (("pmos", 8, 12), ("nmos", 8, 12)):
        width = gmid.width_for(kind, "tt", length, gm_id, FULL_SCALE)
        row = gmid.at_gm_id(kind, "slow", length, gm_id)
        gm_r = gm_id * DEGENERATION_V
        print(f"{kind} main: W={width:.2f} L={length} ng=1, gm/ID {gm_id} at tt, vgs {row['vgs']:.3f} V at slow, "
              f"gm R = {gm_r:.1f}")

    print("# SWITCHES AND LOGIC (not from the tables)")
    print("steering switches: W=0.6 L=0.45, the least gate charge on x that still passes 100 nA with "
          "millivolts of drop; dummies W=0.3 on x, driven by the dump gate, cancel half the channel")
    print("shifter pull-downs: nmos W=4 L=0.45, so they win over the latch at dvdd 1.08 V and avdd 3.6 V "
          "against pmos W=0.45 L=4")
    print("gates: W=0.6 to 2 at L=0.45, minimum devices at avdd")

    print("# RESISTORS")
    degeneration = DEGENERATION_V / FULL_SCALE
    length, bends = rppd_layout(degeneration)
    print(f"rppd degeneration {degeneration / 1e6:.2f} MOhm: w=0.5 l={length:.1f} b={bends}")
    for kind, drop in (("pmos", 0.55), ("nmos", 0.45)):
        resistance = drop / FULL_SCALE
        print(f"rhigh {kind} cascode bias {resistance / 1e6:.2f} MOhm ({drop} V): "
              f"w=0.5 l={rhigh_length(resistance, bends=9):.1f} b=9")


if __name__ == "__main__":
    main()
