"""Sizes of the bias block, from the gm/ID tables."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid

REFERENCE = 100e-9
RHIGH_SHEET = 1360.0
CMIM_DENSITY = 1.5e-3  # pF per um2


def rhigh_length(resistance, width=0.5, bends=9):
    head = (2 / 1.85 * (width - 0.04) + 0.18) * bends
    return (resistance / RHIGH_SHEET * (width - 0.04) - head) / (bends + 1)


def cmim_side(capacitance_pf):
    return (capacitance_pf / CMIM_DENSITY) ** 0.5


def device(label, kind, length, gm_id, current, reason, fingers=1):
    width = gmid.width_for(kind, "tt", length, gm_id, current)
    slow = gmid.at_gm_id(kind, "slow", length, gm_id)
    print(f"{label}: {kind} W={width:.2f} L={length} ng={fingers} for {current * 1e9:.0f} nA at gm/ID {gm_id} "
          f"(vgs {slow['vgs']:.3f} V at slow, gm/gds {slow['gm_gds']:.0f}); {reason}")


def main():
    print("# MIRRORS")
    device("nmos unit", "nmos", 40, 8.3, REFERENCE, "as long as start-up allows, for matching of the 100 nA copies")
    device("nmos cascode", "nmos", 4, 20, REFERENCE, "weak inversion keeps its vgs below the unit's")
    device("nmos iota unit", "nmos", 8, 8.3, 5 * REFERENCE, "the unit width at a fifth of its length for the OTA")
    device("nmos iota cascode", "nmos", 4, 20, 5 * REFERENCE, "as the unit cascode", fingers=5)
    device("pmos unit", "pmos", 8, 12, REFERENCE, "gm/gds above 2000, so no cascode is needed")

    print("# DUMP FOLLOWER")
    device("nmos follower", "nmos", 4, 20, REFERENCE, "weak inversion for the lowest output resistance")
    device("pmos follower", "pmos", 4, 18, REFERENCE, "weak inversion for the lowest output resistance")
    gm = 2 * 19 * REFERENCE
    print(f"dump output resistance about {1 / gm / 1e3:.0f} kOhm at the quiescent point")

    print("# RESISTORS AND CAPACITORS")
    cascode_drop = 0.3
    print(f"rhigh cascode bias {cascode_drop / REFERENCE / 1e6:.1f} MOhm: w=0.5 "
          f"l={rhigh_length(cascode_drop / REFERENCE):.1f} b=9")
    for label, resistance, bends in (("vcm divider half", 4e6, 9), ("replica divider half", 4e6, 9),
                                     ("vcmf filter", 3e6, 9), ("vcmref tap", 6e6, 9)):
        print(f"rhigh {label} {resistance / 1e6:g} MOhm: w=0.5 l={rhigh_length(resistance, bends=bends):.1f} "
              f"b={bends}")
    for label, capacitance in (("vcm", 1.0), ("vcmf", 0.5), ("replica", 1.0)):
        print(f"cap_cmim {label} {capacitance} pF: w=l={cmim_side(capacitance):.1f} um")

    # The references must sit within 0.5 mV by 100 us at slow, where rhigh is 1.33 times its
    # nominal value and each rhigh adds some of its own substrate capacitance. The tap's capacitance
    # is the comparator's input filter, its 30 fF route and about 0.1 pF at each end of its resistor.
    for label, thevenin, capacitance in (("vcm", 2e6, (1.0 + 0.5) * 1e-12), ("vcmf", 3e6, 0.5e-12),
                                         ("vcmref", 6e6, (0.25 + 0.03 + 0.1) * 1e-12)):
        print(f"{label} time constant {thevenin * capacitance * 1e6:.1f} us nominal, "
              f"{1.33 * thevenin * capacitance * 1e6:.1f} us at slow")
    print(f"divider current at 3.3 V: vcm {3.3 / 8e6 * 1e6:.2f} uA, "
          f"replica {3.3 / 8e6 * 1e6:.2f} uA")


if __name__ == "__main__":
    main()
