import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
BITS = 8
PERIOD = 3.90625e-6
TEDGE = 1e-6

# The logic is driven by the channel's own input bridge, with clock and phi edges of 5 ns through 1 kOhm as
# in the whole-channel benches. below is held low, so every window cycle counts down by one.
DECK = """bridge and logic
.param dvdd=1.2 period={period} tedge={tedge}
vdvdd dvdd 0 {{dvdd}}
vclk clk_source 0 pulse(0 {{dvdd}} {{tedge}} 5n 5n {{period/2-5n}} {{period}})
rclk clk_source clk 1k
cclk clk 0 20f
vphi phi_source 0 pulse(0 {{dvdd}} {{tedge + 39*period + 10n}} 5n 5n {{64*period-5n}} {{128*period}})
rphi phi_source phi 1k
vrst rst_n 0 pwl(0 0 {{tedge + 5.5*period}} 0 {{tedge + 5.5*period + 5n}} {{dvdd}})
vlow low 0 0
abridge_in [low low low low low rst_n phi clk] [d_below d_nsel2 d_nsel1 d_nsel0 d_range d_rst_n d_phi d_clk] logic_in
acontrol [d_below d_nsel2 d_nsel1 d_nsel0 d_range d_rst_n d_phi d_clk] [d_count13 d_count12 d_count11 d_count10
+ d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_done d_rng d_dn d_up
+ d_reset_int] conversion_logic
abridge_out [{digital}] [{analog}] logic_out
{bridge}
.model logic_out dac_bridge out_low=0 out_high={{dvdd}} t_rise=0.5n t_fall=0.5n
.model conversion_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]
.control
tran 10n {stop}
{measures}
.endc
.end
"""


def count_at(values, label):
    code = sum(1 << bit for bit in range(BITS) if values[f"{label}{bit}"] > 0.6)
    return code - (1 << BITS) if code >= 1 << (BITS - 1) else code


def test_logic_counts_once_per_clock_cycle(tmp_path):
    channel = open(os.path.join(ROOT, "spice", "channel.spice")).read()
    bridge = re.search(r"^\.model logic_in adc_bridge .*$", channel, re.M)
    assert bridge, "spice/channel.spice has no logic_in bridge"
    vvp = os.path.abspath(os.path.join(ROOT, "build", "rtl", "conversion.vvp"))
    assert os.path.exists(vvp), "run make first"
    # ngspice lowercases the deck, so the logic is passed as a local copy with a lowercase name.
    shutil.copy(vvp, tmp_path / "conversion.vvp")
    first, last = TEDGE + 60.5 * PERIOD, TEDGE + 70.5 * PERIOD
    measures = "\n".join(f"meas tran {label}{bit} find v(c{bit}) at={at:.9e}"
                         for label, at in (("a", first), ("b", last)) for bit in range(BITS))
    deck = DECK.format(period=PERIOD, tedge=TEDGE, bridge=bridge.group(0), vvp="./conversion.vvp", stop=f"{last + 1e-6:.9e}",
                       digital=" ".join(f"d_count{bit}" for bit in reversed(range(BITS))),
                       analog=" ".join(f"c{bit}" for bit in reversed(range(BITS))), measures=measures)
    (tmp_path / "bridge.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "bridge.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    values = {name: float(value) for name, value in
              re.findall(r"^([ab]\d)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)}
    assert len(values) == 2 * BITS, run.stdout[-2000:]
    assert count_at(values, "b") - count_at(values, "a") == -10


@pytest.mark.parametrize("bits,expected", [({0: 1}, 1), ({7: 1}, -128), ({0: 1, 1: 1, 7: 1}, -125)])
def test_count_decoding(bits, expected):
    values = {f"a{bit}": 1.2 * bits.get(bit, 0) for bit in range(BITS)}
    assert count_at(values, "a") == expected
