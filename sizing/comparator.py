import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

AVT_NMOS = 7e-3 * 1e-6  # V m, the kit's hv NMOS threshold mismatch coefficient
AVT_PMOS = 4.5e-3 * 1e-6  # V m, the same for the hv PMOS


def row_at_vgs(kind, corner, length_um, vgs):
    """Interpolate one length's row at a gate-source voltage (magnitude)."""
    rows = sorted((row for row in gmid.load(kind, corner) if abs(row["l_um"] - length_um) < 1e-9),
                  key=lambda row: row["vgs"])
    for lower, upper in zip(rows, rows[1:]):
        if lower["vgs"] <= vgs <= upper["vgs"]:
            share = (vgs - lower["vgs"]) / (upper["vgs"] - lower["vgs"])
            return {key: lower[key] + share * (upper[key] - lower[key]) for key in lower}
    raise ValueError(f"vgs {vgs} outside the {kind} table at L={length_um} um, {corner}")


def row_at_density(kind, corner, length_um, id_per_um):
    """Interpolate one length's row at a drain current per um of width."""
    rows = sorted((row for row in gmid.load(kind, corner) if abs(row["l_um"] - length_um) < 1e-9),
                  key=lambda row: row["id_per_um"])
    for lower, upper in zip(rows, rows[1:]):
        if lower["id_per_um"] <= id_per_um <= upper["id_per_um"]:
            share = math.log(id_per_um / lower["id_per_um"]) / math.log(upper["id_per_um"] / lower["id_per_um"])
            return {key: lower[key] + share * (upper[key] - lower[key]) for key in lower}
    raise ValueError(f"{id_per_um} A/um outside the {kind} table at L={length_um} um, {corner}")


def gate_capacitance_per_um2(corner):
    """Gate capacitance per area from the longest device in strong inversion (cgg = gm / 2 pi fT)."""
    row = row_at_vgs("nmos", corner, 16.0, 2.0)
    cgg = row["gm_id"] * row["id_per_um"] * gmid.WIDTH_UM / (2 * math.pi * row["ft_hz"])
    return cgg / (gmid.WIDTH_UM * 16.0)


def show(name, kind, width, length, reason):
    print(f"{name:12s} {kind:5s} W={width:5.2f}u L={length:5.2f}u ng=1  {reason}")


def main():
    # INPUT PAIR
    # Area from the offset target, then the tail sets the current at evaluation.
    offset_sigma = 3.5e-3
    area = (math.sqrt(2) * AVT_NMOS / offset_sigma) ** 2 * 1e12
    in_length = 2.0
    in_width = area / in_length
    show("in_p/in_n", "nmos", in_width, in_length,
         f"{area:.1f} um2 for {offset_sigma * 1e3:.1f} mV differential sigma")

    # TAIL
    # A long, narrow switch limits the current, so the pair integrates at a useful gm/ID
    # instead of the strong inversion of a hard tail.
    tail_length, tail_width = 8.0, 0.4
    for corner in ("slow", "fast"):
        tail_current = tail_width * row_at_vgs("nmos", corner, tail_length, 2.0)["id_per_um"]
        pair = row_at_density("nmos", corner, in_length, tail_current / 2 / in_width)
        show("tail", "nmos", tail_width, tail_length,
             f"{corner}: {tail_current * 1e6:.1f} uA at vgs 2.0 V, pair at gm/ID {pair['gm_id']:.1f}")
    cox = gate_capacitance_per_um2("tt")
    print(f"{'':12s} gate {cox * 1e15:.1f} fF/um2, so {cox * area * 1.0 * 1e15:.0f} fC of inversion charge "
          f"at 1 V overdrive (kickback)")

    # INPUT FILTERS
    # The followers take the pair's gate charge, and their own gate kick (about 8 fC at slow) comes
    # from a local capacitor and reaches the integrator output through a resistor slower than the OTA.
    kick = 8e-15
    filter_resistance, filter_capacitance = 400e3, 0.25e-12
    print(f"{'input filter':12s} rhigh {filter_resistance / 1e3:.0f} kOhm, cap_cmim {filter_capacitance * 1e12:.2f} pF: "
          f"{filter_resistance * filter_capacitance * 1e9:.0f} ns, {kick / filter_capacitance * 1e3:.0f} mV follower kick")

    # INPUT FOLLOWERS
    # Area from the offset they may add, then the bias current from the rhigh's headroom above
    # vcm + |vgs|. rhigh is 1.31 times nominal at slow and 0.70 times at fast (testbench).
    follower_sigma = 1.6e-3
    follower_area = (math.sqrt(2) * AVT_PMOS / follower_sigma) ** 2 * 1e12
    follower_length = 4.0
    follower_width = round(follower_area / follower_length)
    bias_resistance = 8e6
    for corner, avdd, scale in (("slow", 2.7, 1.31), ("tt", 3.3, 1.0), ("fast", 3.6, 0.70)):
        current = 100e-9
        for _ in range(20):
            vgs = row_at_density("pmos", corner, follower_length, current / follower_width)["vgs"]
            current = (avdd - avdd / 2 - vgs) / (scale * bias_resistance)
        show("follow_*", "pmos", follower_width, follower_length,
             f"{corner}: |vgs| {vgs:.2f} V, {current * 1e9:.0f} nA, {avdd - avdd / 2 - vgs:.2f} V on the bias, "
             f"33 fC restored in {33e-15 / current * 1e6:.2f} us")
    print(f"{'':12s} {follower_area:.1f} um2 for {follower_sigma * 1e3:.1f} mV differential sigma, "
          f"{math.hypot(follower_sigma, offset_sigma) * 1e3:.1f} mV with the pair")

    # REGENERATION
    latch_length, latch_width = 1.0, 1.0
    node = 15e-15
    for kind in ("nmos", "pmos"):
        density = 5e-6 / 2 / latch_width
        row = row_at_density(kind, "slow", latch_length, density)
        tau = node / (row["gm_id"] * density * latch_width)
        show(f"latch_{kind[0]}", kind, latch_width, latch_length,
             f"tau {tau * 1e9:.2f} ns on {node * 1e15:.0f} fF at slow, L=1u for mismatch")

    # PRECHARGE
    precharge_width = 0.5
    current = precharge_width * row_at_vgs("pmos", "slow", 0.45, 2.0)["id_per_um"]
    show("pre_*", "pmos", precharge_width, 0.45,
         f"{current * 1e6:.0f} uA, 20 fF restored in {20e-15 * 2.7 / current * 1e9:.1f} ns at slow")

    # CLOCK UP-SHIFTER
    pull_down = 1.5 * row_at_vgs("nmos", "slow", 0.45, 1.08)["id_per_um"]
    pull_up = 0.3 * row_at_vgs("pmos", "fast", 2.0, 2.0)["id_per_um"]
    show("shift_n", "nmos", 1.5, 0.45, f"{pull_down * 1e6:.0f} uA at dvdd 1.08 V, slow")
    show("shift_p", "pmos", 0.3, 2.0,
         f"{pull_up * 1e6:.1f} uA at vgs 2.0 V, fast, ratio {pull_down / pull_up:.1f} "
         f"(avdd 3.6 V at slow is checked on the testbench)")

    # DVDD INVERTERS
    for name, width, load in (("clkinv_p", 1.0, 10e-15), ("down_p", 1.5, 20e-15)):
        current = width * row_at_vgs("pmos", "slow", 0.45, 1.08)["id_per_um"]
        show(name, "pmos", width, 0.45,
             f"{current * 1e6:.1f} uA at dvdd 1.08 V, slow, {load * 1.08 / current * 1e9:.1f} ns into "
             f"{load * 1e15:.0f} fF")


if __name__ == "__main__":
    main()
