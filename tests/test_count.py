import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import count  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
REAL = {"rs": 100e3, "rm": 1e6, "cm": 100e-12, "amp_mv": 34.47, "window": 256, "full_scale_na": 100}


def log(**overrides):
    values = {"done": 1, "count": 58, "charge_start_v": 0.0, "charge_end_v": 0.0, "c_int_f": 20e-12, "lead_deg": 0,
              **REAL}
    values.update(overrides)
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def test_ideal_counts_of_the_electrode_models():
    assert count.ideal_count(count.read_values(log())) == pytest.approx(57.65, abs=0.01)
    assert count.ideal_count(count.read_values(log(lead_deg=90))) == pytest.approx(-57.59, abs=0.01)
    ten = {"rs": 1e6, "rm": 10e6, "cm": 10e-12, "full_scale_na": 10}
    assert count.ideal_count(count.read_values(log(**ten))) == pytest.approx(57.65, abs=0.01)


def test_residue_correction_sign():
    # One step of 100 nA for one clock period is 19.53 mV on 20 pF. Ending one step above the start
    # means one more count of input than the decisions show.
    step = 100e-9 / 256e3 / 20e-12
    result = count.figures(count.read_values(log(count=56, charge_start_v=0.5 * step,
                                                 charge_end_v=1.5 * step)))
    assert result["corrected"] == pytest.approx(57.0, abs=1e-6)
    result = count.figures(count.read_values(log(count=58, charge_start_v=1.5 * step,
                                                 charge_end_v=0.5 * step)))
    assert result["corrected"] == pytest.approx(57.0, abs=1e-6)


def test_residue_read_with_the_corners_capacitance():
    # The same plate voltages hold 10% more charge on the 22 pF of the wcs corner.
    step = 100e-9 / 256e3 / 20e-12
    result = count.figures(count.read_values(log(count=56, charge_end_v=2 * step, c_int_f=22e-12)))
    assert result["corrected"] == pytest.approx(58.2, abs=1e-6)
    result = count.figures(count.read_values(log(count=56, charge_end_v=2 * step, c_int_f=18e-12)))
    assert result["corrected"] == pytest.approx(57.8, abs=1e-6)


def test_error_in_percent_of_full_scale():
    full_scale = 256 * 2 / math.pi
    result = count.figures(count.read_values(log(count=62)))
    assert result["error_pct"] == pytest.approx((62 - 57.65) / full_scale * 100, abs=0.01)
    result = count.figures(count.read_values(log(count=54)))
    assert result["error_pct"] == pytest.approx((57.65 - 54) / full_scale * 100, abs=0.01)
    zero = count.figures(count.read_values(log(count=-2, amp_mv=0)))
    assert zero["count_pct"] == pytest.approx(2 / full_scale * 100, abs=1e-6)
    assert zero["offset_pct"] == pytest.approx(-2 / full_scale * 100, abs=1e-6)


def test_missing_garbled_or_unfinished_input_fails():
    with pytest.raises(ValueError, match="missing"):
        count.read_values("count = 58\n")
    with pytest.raises(ValueError, match="unreadable"):
        count.read_values(log(count="5x8"))
    with pytest.raises(ValueError, match="c_int_f"):
        count.read_values(log().replace("c_int_f", "c_int"))
    with pytest.raises(ValueError, match="did not finish"):
        count.figures(count.read_values(log(done=0)))


def test_script_exits_non_zero_without_a_log(tmp_path):
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "count.py")],
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode != 0
    (tmp_path / "run.log").write_text(log())
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "count.py")],
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode == 0
    assert "error_pct = " in run.stdout
