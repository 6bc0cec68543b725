import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import robustness  # noqa: E402

BENCH = os.path.join(os.path.dirname(__file__), "..", "benches")


def read(name):
    with open(os.path.join(BENCH, name)) as handle:
        return handle.read()


def test_stopped_run_gives_its_stop_time_in_us():
    log = ("doAnalyses: TRAN:  Timestep too small; time = 4.39779e-05, timestep = 1.25e-18: "
           "trouble with node \"iref\"\ncount = 0\n")
    assert robustness.end_time_us(log) == (pytest.approx(43.9779), False)


def test_finished_run_reaches_the_target():
    end, reached = robustness.end_time_us("done = 0\ncount = -3\ncharge_start_v = 0.01\n", 419.16)
    assert reached and end == 419.16
    assert robustness.TSTOP_US == pytest.approx(1.0 + 105 * 3.90625 + 0.01)


@pytest.mark.parametrize("log", ["", "count =\n", "garbled ngspice output\n",
                                 "tran simulation(s) aborted\ncount = 4\n"])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(ValueError):
        robustness.end_time_us(log)


def test_cpu_of_a_finished_run():
    log = "count = 3\nTotal analysis time (seconds) = 181.25\nAccepted timepoints = 20\n"
    assert robustness.cpu_seconds(log) == pytest.approx(181.25)


@pytest.mark.parametrize("log", ["count = 3\n", "Total analysis time (seconds) = fast\n",
                                 "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n"])
def test_missing_or_garbled_cpu_fails(log):
    with pytest.raises(ValueError):
        robustness.cpu_seconds(log)


def test_bench_timing_read_from_the_channel_bench():
    assert robustness.bench_timing(read("channel_bench.inc")) == (3.90625, 1.0, 39)
    with pytest.raises(ValueError):
        robustness.bench_timing(read("channel_bench.inc").replace("first_edge=", "first="))


def test_phi_variant_of_the_channel_bench():
    slow = robustness.bench_text(read("channel_bench.inc"), 256)
    assert "{128*period-5n} {256*period}" in slow
    assert "spacing={128*period}" in slow
    assert "256k/256}" in slow and "256k/128}" not in slow
    assert ".param window=64 " in slow
    same = robustness.bench_text(read("channel_bench.inc"), 128)
    assert "{64*period-5n} {128*period}" in same and ".param window=64 " in same
    with pytest.raises(ValueError):
        robustness.bench_text(read("channel_bench.inc").replace("256k/128", "256k/64"), 256)


def test_lead_variant_of_the_real_deck():
    deck = robustness.deck_text(read("real.sp"), "channel_bench_256.inc", 150)
    assert "lead_deg=150 " in deck and "lead_deg=0 " not in deck
    assert ".include channel_bench_256.inc" in deck
    assert ".include ../../../spice/channel.spice" in deck
    with pytest.raises(ValueError):
        robustness.deck_text(read("zero.sp").replace("lead_deg=0 ", ""), "x.inc", 30)


def test_target_follows_the_deck_phi_lag():
    assert robustness.phi_lag(read("real.sp")) == 0
    assert robustness.phi_lag(read("zero.sp")) == 8
    assert robustness.stop_us(16) == pytest.approx(robustness.TSTOP_US + 16 * 3.90625)
    with pytest.raises(ValueError):
        robustness.phi_lag(read("real.sp").replace(".param phi_lag=0\n", ""))
    with pytest.raises(ValueError):
        robustness.phi_lag(read("real.sp") + ".param phi_lag=8\n")
