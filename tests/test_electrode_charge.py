import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import electrode_charge  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
PERIOD = 1 / 256e3
TSTART = 100e-6
VALUES = {"rs": 100e3, "rm": 1e6, "cm": 100e-12, "amp_mv": 34.47, "lead_deg": 0, "window": 256,
          "full_scale_na": 100, "tstart": TSTART}
OMEGA = 2 * math.pi * 2e3


def write_raw(path, vectors):
    names = list(vectors)
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def electrode_run(deviation_mv=0.0, swap=False):
    """Ideal electrode driven from vcm, with ce off vcm by a 2 kHz sine in phase with phi."""
    time = np.arange(0, TSTART + 260 * PERIOD, 5e-9)
    values = dict(VALUES)
    admittance = electrode_charge.admittance(values, 2e3)
    drive = values["amp_mv"] * 1e-3 * np.sin(OMEGA * (time - TSTART))
    deviation = deviation_mv * 1e-3 * np.sin(OMEGA * (time - TSTART))
    # current through rs from we to ce: (we - ce) times the admittance, as a phasor
    current = abs(admittance) * (values["amp_mv"] * 1e-3 * np.sin(OMEGA * (time - TSTART) + np.angle(admittance))
                                 + deviation_mv * 1e-3 * np.sin(OMEGA * (time - TSTART) + np.angle(admittance)))
    vcm = np.full_like(time, 1.65)
    we = vcm + drive
    phi = np.where(np.sin(OMEGA * (time - TSTART + 1e-9)) >= 0, 1.2, 0.0)
    phi1, phi2 = (1.2 - phi, phi) if swap else (phi, 1.2 - phi)
    return {"time": time, "v(we)": we, "v(membrane)": we - values["rs"] * current, "v(ce)": vcm - deviation,
            "v(vcm)": vcm, "v(xchannel.phi1)": phi1, "v(xchannel.phi2)": phi2}


def test_ideal_electrode_gives_the_ideal_count():
    result = electrode_charge.figures(electrode_run(), VALUES)
    assert result["electrode_counts"] == pytest.approx(57.65, abs=0.05)
    assert result["electrode_error"] == pytest.approx(0, abs=0.05)
    assert result["error_from_ce"] == pytest.approx(0, abs=1e-6)


def test_swapped_bridge_frame_flips_the_sign():
    result = electrode_charge.figures(electrode_run(swap=True), VALUES)
    assert result["electrode_counts"] == pytest.approx(-57.65, abs=0.05)


def test_ce_deviation_known_answer():
    # 0.5 mV in phase on ce draws (2/pi) 0.5 mV |Y| cos(arg Y) for 256 cycles, in steps of 100 nA / 256 kHz
    admittance = electrode_charge.admittance(VALUES, 2e3)
    expected = 256 * (2 / math.pi) * 0.5e-3 * abs(admittance) * math.cos(np.angle(admittance)) / 100e-9
    result = electrode_charge.figures(electrode_run(deviation_mv=0.5), VALUES)
    assert result["electrode_error"] == pytest.approx(expected, rel=0.03)
    assert result["error_from_ce"] == pytest.approx(expected, rel=0.03)
    assert abs(result["error_from_ce_fast"]) < 0.03 * abs(expected)
    assert result["ce_dc_mv"] == pytest.approx(0, abs=0.01)


def test_raw_file_round_trip_and_missing_vector(tmp_path):
    run = electrode_run()
    write_raw(tmp_path / "electrode.raw", run)
    read = electrode_charge.read_raw(tmp_path / "electrode.raw")
    assert np.array_equal(read["v(we)"], run["v(we)"])
    del run["v(ce)"]
    write_raw(tmp_path / "short.raw", run)
    with pytest.raises(ValueError, match="missing"):
        electrode_charge.read_raw(tmp_path / "short.raw")


def test_garbled_or_short_raw_file_fails(tmp_path):
    (tmp_path / "text.raw").write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(ValueError, match="binary"):
        electrode_charge.read_raw(tmp_path / "text.raw")
    write_raw(tmp_path / "cut.raw", electrode_run())
    data = (tmp_path / "cut.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-8])
    with pytest.raises(ValueError, match="truncated"):
        electrode_charge.read_raw(tmp_path / "cut.raw")
    run = electrode_run()
    short = {name: vector[run["time"] < TSTART + 100 * PERIOD] for name, vector in run.items()}
    with pytest.raises(ValueError, match="span"):
        electrode_charge.figures(short, VALUES)


def test_script_exits_non_zero_without_its_files(tmp_path):
    script = os.path.join(ROOT, "benches", "electrode_charge.py")
    result = subprocess.run([sys.executable, script], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    (tmp_path / "run.log").write_text("done = 1\ncount = 58\n")
    result = subprocess.run([sys.executable, script], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
