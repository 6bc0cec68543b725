import os
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
GUARD = os.path.abspath(os.path.join(ROOT, "build", "osdi", "edge_guard.osdi"))

DECK = """edge guard on a clock into an RC load
vclk source 0 pulse(0 1.2 1u 5n 5n 1.948125u 3.90625u)
rclk source clk 1k
cload clk 0 10f
nguard clk guard
.model guard edge_guard first=1u spacing=1.953125u after=20n step=0.5n
.control
pre_osdi {guard}
tran 1u 12u
wrdata {out} v(clk)
.endc
.end
"""


@pytest.fixture(scope="module")
def times(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("guard")
    if not os.path.exists(GUARD):
        pytest.fail("build/osdi/edge_guard.osdi is missing; run make osdi")
    out = tmp_path / "points.txt"
    deck = tmp_path / "guard.sp"
    deck.write_text(DECK.format(guard=GUARD, out=out))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    return [float(line.split()[0]) for line in out.read_text().splitlines()]


def test_steps_stay_short_after_every_edge(times):
    edges = [1e-6 + k * 1.953125e-6 for k in range(6)]
    for edge in edges:
        assert min(abs(t - edge) for t in times) < 1e-15, f"no time point on the edge at {edge}"
        window = [t for t in times if edge <= t <= edge + 20e-9]
        steps = [later - earlier for earlier, later in zip(window, window[1:])]
        assert len(window) >= 40
        assert max(steps) <= 0.5e-9 * 1.001


def test_steps_are_long_between_edges(times):
    quiet = [t for t in times if 1.2e-6 <= t <= 2.9e-6]
    assert len(quiet) < 40
