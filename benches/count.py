"""Count figures of a whole-channel conversion run, read from the deck's log."""

import cmath
import math
import os
import re
import sys

CLOCK_HZ = 256e3
PHI_HZ = CLOCK_HZ / 128
NEEDED = ("done", "count", "charge_start_v", "charge_end_v", "c_int_f", "window", "full_scale_na",
          "amp_mv", "lead_deg", "rs", "rm", "cm")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_values(text):
    """Last value of each needed name; a missing or unreadable one is an error."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in NEEDED:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise ValueError(f"unreadable value in '{line.strip()}'") from error
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise ValueError(f"missing from the log: {', '.join(missing)}")
    return values


def ideal_count(values):
    """N (2/pi) A cos(theta) / I_FS for the bench's electrode and stimulus."""
    omega = 2 * math.pi * PHI_HZ
    membrane = values["rm"] / (1 + 1j * omega * values["rm"] * values["cm"])
    current = values["amp_mv"] * 1e-3 / (values["rs"] + membrane)
    theta = cmath.phase(current) + math.radians(values["lead_deg"])
    return values["window"] * (2 / math.pi) * abs(current) * math.cos(theta) / (values["full_scale_na"] * 1e-9)


def figures(values):
    if values["done"] != 1:
        raise ValueError("the conversion did not finish inside the run")
    full_scale = values["window"] * 2 / math.pi
    step_charge = values["full_scale_na"] * 1e-9 / CLOCK_HZ
    ideal = ideal_count(values)
    count = values["count"]
    corrected = count + (values["charge_end_v"] - values["charge_start_v"]) * values["c_int_f"] / step_charge
    return {
        "ideal": ideal,
        "corrected": corrected,
        "error_pct": abs(count - ideal) / full_scale * 100,
        "corrected_error_pct": abs(corrected - ideal) / full_scale * 100,
        "count_pct": abs(count) / full_scale * 100,
        "offset_pct": (corrected - ideal) / full_scale * 100,
    }


# SCRIPT
def run_folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def log_text():
    with open(os.path.join(run_folder(), "run.log")) as handle:
        return handle.read()


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def run_script(main, name):
    """Run a readout script's main; an unreadable or missing input exits non-zero."""
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    print_figures(figures(read_values(log_text())))


if __name__ == "__main__":
    run_script(main, "count")
