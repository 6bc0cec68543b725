#!/usr/bin/env python3
import os
import re

import numpy as np

import count

NEEDED = ("time", "v(we)", "v(membrane)", "v(ce)", "v(vcm)", "v(xchannel.phi1)", "v(xchannel.phi2)")
READ_BEFORE = 30e-9  # the count readout reads the plates 30 ns before each window edge
GRID = 2e-9
FAST_HZ = 30e3


# RAW FILE
def read_raw(path):
    """Vectors of an ngspice binary raw file of one real transient analysis."""
    with open(path, "rb") as handle:
        data = handle.read()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise ValueError("raw file has no binary section")
    header = data[:mark].decode(errors="replace")
    variables = re.search(r"^No\. Variables:\s*(\d+)\s*$", header, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", header, re.M)
    if not (variables and points) or "Flags: real" not in header:
        raise ValueError("raw file header is not a real analysis")
    width, length = int(variables.group(1)), int(points.group(1))
    names = [line.split()[1] for line in header.split("Variables:\n", 1)[1].splitlines()[:width]]
    body = data[mark + len(b"Binary:\n"):]
    if len(names) != width or len(body) != 8 * width * length:
        raise ValueError("raw file is truncated")
    table = np.frombuffer(body, dtype="<f8").reshape(length, width)
    vectors = {name.lower(): table[:, index] for index, name in enumerate(names)}
    missing = [name for name in NEEDED if name not in vectors]
    if missing:
        raise ValueError(f"missing from the raw file: {', '.join(missing)}")
    return vectors


# CHARGE
def admittance(values, hz):
    """Electrode admittance from ce to the working electrode."""
    omega = 2 * np.pi * hz
    membrane = values["rm"] / (1 + 1j * omega * values["rm"] * values["cm"])
    return 1 / (values["rs"] + membrane)


def figures(vectors, values):
    """Electrode charge over the window in counts, in the capacitor's frame, with its error split."""
    time = vectors["time"]
    start = values["tstart"] - READ_BEFORE
    end = start + values["window"] / count.CLOCK_HZ
    if time[0] > start - 50e-6 or time[-1] < end:
        raise ValueError("raw file does not span the window and 50 us before it")
    grid = np.arange(start - 50e-6, end, GRID)
    inside = grid >= start
    step_charge = values["full_scale_na"] * 1e-9 / count.CLOCK_HZ

    def frame(name):
        return np.interp(grid, time, vectors[name])

    sign = np.where(frame("v(xchannel.phi1)") > frame("v(xchannel.phi2)"), 1.0, -1.0)

    def chopped(current):
        return np.sum((sign * current)[inside]) * GRID / step_charge

    electrode = chopped((frame("v(we)") - frame("v(membrane)")) / values["rs"])
    # vcm - ce through the electrode's admittance; we follows vcm in the benches
    deviation = frame("v(vcm)") - frame("v(ce)")
    hz = np.fft.rfftfreq(len(grid), GRID)
    spectrum = np.fft.rfft(deviation) * admittance(values, hz)
    from_ce = chopped(np.fft.irfft(spectrum, len(grid)))
    from_ce_fast = chopped(np.fft.irfft(np.where(hz >= FAST_HZ, spectrum, 0), len(grid)))
    ideal = count.ideal_count(values)
    return {
        "electrode_counts": electrode,
        "electrode_ideal": ideal,
        "electrode_error": electrode - ideal,
        "error_from_ce": from_ce,
        "error_from_ce_fast": from_ce_fast,
        "ce_dc_mv": -np.mean(deviation[inside]) * 1e3,
    }


def main():
    text = count.log_text()
    values = count.read_values(text)
    found = re.findall(r"^tstart = (\S+)\s*$", text, re.M)
    if not found:
        raise ValueError("missing from the log: tstart")
    values["tstart"] = float(found[-1])
    results = count.figures(values)
    results.update(figures(read_raw(os.path.join(count.run_folder(), "electrode.raw")), values))
    count.print_figures(results)


if __name__ == "__main__":
    count.run_script(main, "electrode_charge")
