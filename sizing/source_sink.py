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
WIDTH_SPREAD = 3e-3  # kit mismatch, um per device, not scaled by area

# MATCHED DEVICES (width um, length um, current A)
BIAS_NMOS_UNIT = (2, 40, FULL_SCALE)
BIAS_PMOS_UNIT = (3.3, 8, FULL_SCALE)
SOURCE_MAIN = (3.3, 8, FULL_SCALE)
SINK_MAIN = (2.2, 16, FULL_SCALE)
SOURCE_FINE = (0.5, 48, FULL_SCALE / BRANCHES)
SINK_FINE = (0.5, 80, FULL_SCALE / BRANCHES)


def gm_id_at_density(kind, corner, length, density):
    """gm/ID (1/V) where one length's table carries a current per um of width."""
    rows = sorted((row for row in gmid.load(kind, corner) if row["l_um"] == length),
                  key=lambda row: row["id_per_um"])
    for lower, upper in zip(rows, rows[1:]):
        if lower["id_per_um"] <= density <= upper["id_per_um"]:
            share = math.log(density / lower["id_per_um"]) / math.log(upper["id_per_um"] / lower["id_per_um"])
            return {key: lower[key] + share * (upper[key] - lower[key]) for key in lower}
    raise ValueError(f"{density:.3g} A/um outside the {kind} L={length} table at {corner}")


def operating_row(kind, corner, width, length, current):
    return gm_id_at_density(kind, corner, length, current / width)


def device_spread(kind, corner, device, degeneration=0.0):
    """Relative sigma of one device's current, with a source resistor dropping degeneration (V)."""
    width, length, current = device
    row = operating_row(kind, corner, width, length, current)
    area = width * length
    spread = math.hypot(math.hypot(row["gm_id"] * VT_SPREAD[kind], BETA_SPREAD[kind]) / math.sqrt(area),
                        WIDTH_SPREAD / width)
    return spread / (1 + row["gm_id"] * degeneration), row


def split_spread(kind, corner, fine):
    """Relative sigma of the fine branch's share of the ten, the coarse nine being one device."""
    width, length, current = fine
    coarse = (width * (BRANCHES - 1), length, current * (BRANCHES - 1))
    fine_spread, row = device_spread(kind, corner, fine)
    coarse_spread, _ = device_spread(kind, corner, coarse)
    return (1 - 1 / BRANCHES) * math.hypot(fine_spread, coarse_spread), row


def full_scale_budget(corner):
    """Sigma of each full scale and the pairs behind it, each a copy against its reference."""
    pair = math.sqrt(2)
    terms = {
        "bias nmos copy": pair * device_spread("nmos", corner, BIAS_NMOS_UNIT)[0],
        "bias pmos copy": pair * device_spread("pmos", corner, BIAS_PMOS_UNIT)[0],
        "source main pair": pair * device_spread("pmos", corner, SOURCE_MAIN, DEGENERATION_V)[0],
        "sink main pair": pair * device_spread("nmos", corner, SINK_MAIN, DEGENERATION_V)[0],
        "source split": split_spread("pmos", corner, SOURCE_FINE)[0],
        "sink split": split_spread("nmos", corner, SINK_FINE)[0],
    }
    source = math.hypot(terms["bias nmos copy"], terms["source main pair"])
    sink = math.hypot(math.hypot(terms["bias nmos copy"], terms["bias pmos copy"]), terms["sink main pair"])
    totals = {
        "source 100 nA": source,
        "sink 100 nA": sink,
        "source 10 nA": math.hypot(source, terms["source split"]),
        "sink 10 nA": math.hypot(sink, terms["sink split"]),
    }
    return terms, totals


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
    print("# BRANCHES (ten per polarity, 10 nA each)")
    for kind, fine in (("pmos", SOURCE_FINE), ("nmos", SINK_FINE)):
        for corner in ("tt", "slow", "fast"):
            spread, row = split_spread(kind, corner, fine)
            print(f"{kind} branch {corner}: W={fine[0]} L={fine[1]} ng=1, gm/ID {row['gm_id']:.1f}, "
                  f"vgs {row['vgs']:.3f} V, sigma of the fine share {100 * spread:.2f}%")

    print("# MAIN DEVICES (100 nA, degenerated)")
    for kind, device in (("pmos", SOURCE_MAIN), ("nmos", SINK_MAIN)):
        spread, row = device_spread(kind, "tt", device, DEGENERATION_V)
        slow = operating_row(kind, "slow", *device)
        print(f"{kind} main: W={device[0]} L={device[1]} ng=1, gm/ID {row['gm_id']:.1f} at tt, "
              f"vgs {slow['vgs']:.3f} V at slow, gm R = {row['gm_id'] * DEGENERATION_V:.1f}, "
              f"pair sigma {100 * math.sqrt(2) * spread:.2f}%")

    print("# FULL-SCALE MATCHING (kit Pelgrom figures, one sigma)")
    for corner in ("tt", "slow", "fast"):
        terms, totals = full_scale_budget(corner)
        print(f"{corner}: " + ", ".join(f"{name} {100 * value:.2f}%" for name, value in terms.items()))
        print(f"{corner}: " + ", ".join(f"{name} {100 * value:.2f}%" for name, value in totals.items()))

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
