import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import release_sweep  # noqa: E402

BENCH = os.path.join(os.path.dirname(__file__), "..", "benches")
ZERO = {"rs": 1e6, "rm": 10e6, "cm": 10e-12, "amp_mv": 0, "lead_deg": 0, "window": 256, "full_scale_na": 10}


def log(count, start, end):
    values = {"done": 1, "count": count, "charge_start_v": start, "charge_end_v": end, "c_int_f": 20e-12, **ZERO}
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def result(lag, count, offset_pct):
    return {"lag": lag, "bench": f"zero_lag_{lag:03d}", "count": count, "corrected": 0.0, "offset_pct": offset_pct}


def test_known_answer_of_a_finished_run():
    # One step of 10 nA for one clock period is 1.953 mV on 20 pF, so ending 1.953 mV below the
    # start takes one count from a raw count of 2.
    found = release_sweep.result_of({"lag": 8}, log(2, 0.001, 0.001 - 1.953125e-3))
    assert found["count"] == 2
    assert found["corrected"] == pytest.approx(1.0, abs=1e-3)
    assert found["offset_pct"] == pytest.approx(100 / (256 * 2 / 3.141592653589793), rel=1e-3)


@pytest.mark.parametrize("text", ["", "garbled ngspice output\n", log(2, 0.0, 0.0).replace("done = 1", "done = 0"),
                                  log(2, 0.0, 0.0).replace("charge_end_v = 0.0", "charge_end_v = nan?")])
def test_unfinished_or_garbled_run_has_no_count(text):
    assert release_sweep.result_of({"lag": 0}, text)["count"] is None


def test_worst_is_the_largest_raw_count_in_either_order():
    small, large = result(0, 0, 0.9), result(8, -2, 0.1)
    assert release_sweep.worst([small, large])["lag"] == 8
    assert release_sweep.worst([large, small])["lag"] == 8


def test_worst_breaks_ties_on_the_corrected_offset_in_either_order():
    low, high = result(0, 2, 0.05), result(16, -2, -0.3)
    assert release_sweep.worst([low, high])["lag"] == 16
    assert release_sweep.worst([high, low])["lag"] == 16


def test_no_worst_phase_when_a_run_failed():
    assert release_sweep.worst([result(0, 0, 0.1), dict(result(8, 0, 0.1), count=None)]) is None
    assert release_sweep.worst([]) is None


def test_variant_sets_the_lag_once():
    with open(os.path.join(BENCH, "zero.sp")) as handle:
        deck = handle.read()
    text = release_sweep.variant(deck, 40)
    assert ".param phi_lag=40\n" in text and ".param phi_lag=8\n" not in text
    assert ".include ../../../benches/channel_bench.inc" in text
    with pytest.raises(ValueError):
        release_sweep.variant(deck.replace(".param phi_lag=8\n", ""), 40)
