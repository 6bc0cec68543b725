import os
import pathlib
import sys
import tomllib

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import crossings  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
SLOW_COLD_LOW, SLOW_COLD_HIGH, FAST_HOT_LOW = crossings.CASES[:3]


def sample(name):
    return (CASES / name).read_text()


def stored(tmp_path, case, bench, name):
    (tmp_path / f"{case['name']}_{bench}.txt").write_text(sample(name))
    return crossings.collect(case, bench, "block", crossings.read_rows(), tmp_path)


# PARSING
def test_known_answer_of_a_finished_run():
    parsed = crossings.parse_output(sample("crossings_deadtime.txt"), "deadtime", "slow_cold_low")
    assert parsed["end"] == "finished"
    assert parsed["figures"]["dead_min_ns"] == "21.757"
    assert parsed["figures"]["dead_max_ns"] == "21.757"
    assert parsed["figures"]["vth_sw_v"] == "2.2602"
    assert parsed["rows"]["dead_time_min"]["verdict"] == "met on the schematic"
    assert parsed["rows"]["dead_time_max"]["line"] == \
        "row dead_time_max, met on the schematic: 21.757 ns (at most 30) at slow_cold_low dvdd=1.08 vdd=2.7"


def test_known_answer_with_values_printed_more_than_once():
    parsed = crossings.parse_output(sample("crossings_comparator.txt"), "comparator", "slow_cold_low")
    assert parsed["end"] == "finished"
    assert parsed["figures"]["delay_ns"] == "17.875"
    assert parsed["figures"]["errors"] == "0"
    assert parsed["figures"]["hold_max"] == "0.00016329..1.0805"
    assert parsed["rows"]["comparator_delay"]["verdict"] == "met on the schematic"


def test_errored_run_keeps_its_error():
    parsed = crossings.parse_output(sample("crossings_error.txt"), "stability", "slow_cold_high")
    assert parsed["end"].startswith("ngspice: Error: no convergence in operating point")
    assert parsed["figures"] == {}
    assert parsed["rows"]["phase_margin"]["verdict"] == "not measured"


def test_missed_row_keeps_its_verdict():
    text = ("comparator slow_cold_high dvdd=1.08 vdd=3.6: delay_ns=412.5, errors=0\n"
            "row comparator_delay, missed on the schematic: 412.5 ns (at most 300) at slow_cold_high\n"
            "Not a sign-off. Schematic of comparator; runs in build/crossings/runs/x/spec\n")
    parsed = crossings.parse_output(text, "comparator", "slow_cold_high")
    assert parsed["figures"]["delay_ns"] == "412.5"
    assert parsed["rows"]["comparator_delay"]["verdict"] == "missed on the schematic"


@pytest.mark.parametrize("text", [
    "",
    "garbled signoff output\n",
    "SIGNOFF ERROR: the deck of bench deadtime never uses {dvdd}, which this row or its corners set\n",
    sample("crossings_deadtime.txt").replace("Not a sign-off.", "Interrupted."),
    sample("crossings_deadtime.txt").replace("dead_min_ns=21.757", "dead_min_ns=abc"),
    sample("crossings_deadtime.txt").replace("dead_min_ns=21.757", "dead_min_ns=21.757..abc"),
    sample("crossings_deadtime.txt").replace("deadtime slow_cold_low", "deadtime slow_cold_high"),
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(ValueError):
        crossings.parse_output(text, "deadtime", "slow_cold_low")


# COLLECTED RUNS
def test_finished_run_gives_its_judged_figures(tmp_path):
    result = stored(tmp_path, SLOW_COLD_LOW, "deadtime", "crossings_deadtime.txt")
    assert result["made"] and result["end"] == "finished"
    assert [(row["name"], row["value"]) for row in result["rows"]] == \
        [("dead_time_min", "21.757"), ("dead_time_max", "21.757")]


def test_run_without_its_figure_gives_no_value(tmp_path):
    result = stored(tmp_path, FAST_HOT_LOW, "startup", "crossings_no_value.txt")
    assert result["made"]
    assert result["rows"][0]["value"] == "no value"
    assert result["rows"][0]["verdict"] == "not measured"


def test_errored_or_missing_run_is_not_made(tmp_path):
    errored = stored(tmp_path, SLOW_COLD_HIGH, "stability", "crossings_error.txt")
    assert not errored["made"] and "no convergence" in errored["end"]
    assert errored["rows"][0]["value"] == "no value"
    missing = crossings.collect(SLOW_COLD_LOW, "ranges", "block", crossings.read_rows(), tmp_path)
    assert not missing["made"] and missing["end"].startswith("not made")
    assert [row["name"] for row in missing["rows"]] == ["range_ratio"]


# CONFIGURATION
def test_configuration_holds_the_five_crossings(tmp_path):
    config = tomllib.loads(crossings.write_config(tmp_path).read_text())
    assert config["include"] == "signoff/jinloq.toml"
    corners = [(corner["name"], corner["process"], corner["vdd"], corner["temp"], corner["res"], corner["cap"],
                corner["params"]["dvdd"]) for corner in config["corner"]]
    assert corners == [
        ("slow_cold_low", "ss", 2.7, 0, "wcs", "wcs", 1.08),
        ("slow_cold_high", "ss", 3.6, 0, "wcs", "wcs", 1.08),
        ("fast_hot_low", "ff", 2.7, 70, "bcs", "bcs", 1.08),
        ("slow_mos_best_passives", "ss", 3.3, 27, "bcs", "bcs", 1.2),
        ("fast_mos_worst_passives", "ff", 3.3, 27, "wcs", "wcs", 1.2),
    ]
    locked = {corner["name"] for corner in tomllib.loads(crossings.read_text_of("signoff/jinloq.limits.toml"))["corner"]}
    assert locked.isdisjoint(name for name, *_ in corners)


def test_every_bench_is_in_the_project_with_its_rows():
    project = tomllib.loads(crossings.read_text_of(crossings.PROJECT))
    names = {bench["name"] for bench in project["bench"]}
    assert {bench for _, bench in crossings.BENCHES} <= names
    rows = {row["name"]: row for row in crossings.read_rows()}
    assert rows["comparator_delay"]["bench"] == "comparator"
    assert rows["dead_time_min"]["figure"] == "dead_min_ns"
    assert rows["phase_margin"]["bench"] == "stability"
    assert rows["startup"]["figure"] == "settle_us"
    assert rows["range_ratio"]["samples"] == 0 and rows["range_ratio_mismatch"]["samples"] == 20


# RECORD
def test_record_lists_every_run_and_its_verdict(tmp_path):
    results = [stored(tmp_path, SLOW_COLD_LOW, "deadtime", "crossings_deadtime.txt"),
               stored(tmp_path, SLOW_COLD_HIGH, "stability", "crossings_error.txt"),
               stored(tmp_path, FAST_HOT_LOW, "startup", "crossings_no_value.txt")]
    text = crossings.record_text(results, "Build abc1234, schematic, 2 runs side by side.",
                                 crossings.read_rows())
    assert "benches/crossings.py" in text.splitlines()[2] and "make crossings" in text.splitlines()[2]
    assert "2 of the 3 runs finished." in text
    assert "| slow_cold_low | block | deadtime | dead_min_ns | 21.757 | row dead_time_min, met on the schematic: " \
           "21.757 ns (at least 10) at slow_cold_low dvdd=1.08 vdd=2.7 | finished |" in text
    assert "| slow_cold_high | block | stability | phase_margin_deg | no value | row phase_margin, not measured" in text
    assert "The stability run at slow_cold_high did not finish (ngspice: Error: no convergence" in text
    assert "Row startup at fast_hot_low was not measured (settle_us no value)." in text
    assert "| fast_mos_worst_passives | ff | 3.3 | 1.2 | 27 | wcs | wcs | wcs |" in text
    assert "range_ratio_mismatch" in text


# OPERATING FIGURES
def test_operating_figures_of_a_ranges_run(tmp_path):
    result = stored(tmp_path, FAST_HOT_LOW, "ranges", "crossings_ranges.txt")
    assert result["made"]
    assert [(figure["figure"], figure["value"]) for figure in result["operating"]] == \
        [("pout_vsd_v", "0.3076"), ("nout_vds_v", "0.2778")]
    text = crossings.record_text([result], "Build abc1234, schematic, 2 runs side by side.", crossings.read_rows())
    assert "| fast_hot_low | ranges | pout_vsd_v | least voltage across xmpout (V) | 0.3076 | 0.25 |" in text
    assert "| fast_hot_low | ranges | nout_vds_v | least voltage across xmnout (V) | 0.2778 | 0.25 |" in text
    assert "- Every row was met and every operating figure held at every crossing." in text


@pytest.mark.parametrize("pout, nout, low", [
    ("0.2076", "0.2778", "pout_vsd_v"),
    ("0.3076", "0.2478", "nout_vds_v"),
    ("0.3076", "0.2478..0.31", "nout_vds_v"),
])
def test_operating_figure_under_its_least_is_a_finding(tmp_path, pout, nout, low):
    (tmp_path / "fast_hot_low_ranges.txt").write_text(
        sample("crossings_ranges.txt").replace("pout_vsd_v=0.3076", f"pout_vsd_v={pout}")
        .replace("nout_vds_v=0.2778", f"nout_vds_v={nout}"))
    result = crossings.collect(FAST_HOT_LOW, "ranges", "block", crossings.read_rows(), tmp_path)
    text = crossings.record_text([result], "Build abc1234, schematic, 2 runs side by side.", crossings.read_rows())
    findings = text.split("## Findings")[1].split("## Not run")[0]
    assert f"- {low} at fast_hot_low is " in findings
    assert findings.count(" under 0.25.") == 1
    assert "every operating figure held" not in text


def test_missing_operating_figure_is_a_finding(tmp_path):
    (tmp_path / "fast_hot_low_ranges.txt").write_text(
        sample("crossings_ranges.txt").replace("nout_vds_v=0.2778, ", ""))
    result = crossings.collect(FAST_HOT_LOW, "ranges", "block", crossings.read_rows(), tmp_path)
    assert result["operating"][1]["value"] == "no value"
    text = crossings.record_text([result], "Build abc1234, schematic, 2 runs side by side.", crossings.read_rows())
    assert "- nout_vds_v at fast_hot_low gave no value." in text


def test_operating_value_printed_twice_shows_once(tmp_path):
    (tmp_path / "fast_hot_low_ranges.txt").write_text(
        sample("crossings_ranges.txt").replace("pout_vsd_v=0.3076", "pout_vsd_v=0.3076..0.3076")
        .replace("nout_vds_v=0.2778", "nout_vds_v=0.2778..0.2791"))
    result = crossings.collect(FAST_HOT_LOW, "ranges", "block", crossings.read_rows(), tmp_path)
    text = crossings.record_text([result], "Build abc1234, schematic, 2 runs side by side.", crossings.read_rows())
    assert "| least voltage across xmpout (V) | 0.3076 | 0.25 |" in text
    assert "| least voltage across xmnout (V) | 0.2778..0.2791 | 0.25 |" in text
