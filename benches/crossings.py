#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

from build_state import build_state

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "crossings.md"
PROJECT = "signoff/jinloq.toml"

# CROSSING CORNERS
# The first three keep the passives of the locked corner with the same MOS corner, so only the supply
# or the temperature crosses. The channel holds no HBT, and hbt follows the passives.
CASES = (
    {"name": "slow_cold_low", "process": "ss", "vdd": 2.7, "temp": 0, "res": "wcs", "cap": "wcs",
     "hbt": "wcs", "dvdd": 1.08},
    {"name": "slow_cold_high", "process": "ss", "vdd": 3.6, "temp": 0, "res": "wcs", "cap": "wcs",
     "hbt": "wcs", "dvdd": 1.08},
    {"name": "fast_hot_low", "process": "ff", "vdd": 2.7, "temp": 70, "res": "bcs", "cap": "bcs",
     "hbt": "bcs", "dvdd": 1.08},
    {"name": "slow_mos_best_passives", "process": "ss", "vdd": 3.3, "temp": 27, "res": "bcs", "cap": "bcs",
     "hbt": "bcs", "dvdd": 1.2},
    {"name": "fast_mos_worst_passives", "process": "ff", "vdd": 3.3, "temp": 27, "res": "wcs", "cap": "wcs",
     "hbt": "wcs", "dvdd": 1.2},
)

# SHORTEST BENCH OF EACH BLOCK
BENCHES = (
    ("comparator", "comparator"),
    ("switches and shifters", "deadtime"),
    ("integrator", "stability"),
    ("source_sink with bias", "ranges"),
    ("bias and references", "startup"),
)

# OPERATING FIGURES
# Figures with no row that a design review holds at every crossing, as (bench, figure, meaning, least).
OPERATING = (
    ("ranges", "pout_vsd_v", "least voltage across xmpout (V)", 0.25),
    ("ranges", "nout_vds_v", "least voltage across xmnout (V)", 0.25),
)

ROW = re.compile(r"^row (\w+), ([^:]+):")
CLOSING = re.compile(r"^Not a sign-off\.")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


# CONFIGURATION
def read_text_of(path):
    return (ROOT / path).read_text()


def read_rows(path=PROJECT):
    """Rows of a configuration and every file it includes, as (name, bench, figure, samples)."""
    data = tomllib.loads(read_text_of(path))
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += read_rows(include)
    for spec in data.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        rows.append({"name": spec["name"], "bench": bench, "figure": figure,
                     "samples": spec.get("samples", 0)})
    return rows


def config_text(cases=CASES):
    lines = [f'include = "{PROJECT}"', ""]
    for case in cases:
        lines += ["[[corner]]", f'name = "{case["name"]}"', f'process = "{case["process"]}"',
                  f"vdd = {case['vdd']}", f"temp = {case['temp']}", f'res = "{case["res"]}"',
                  f'cap = "{case["cap"]}"', f'hbt = "{case["hbt"]}"', f"params = {{dvdd = {case['dvdd']}}}", ""]
    return "\n".join(lines)


def write_config(folder=WORK, cases=CASES):
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossings.toml"
    config.write_text(config_text(cases))
    return config


# SIGNOFF OUTPUT
def checked_value(text):
    # A name printed more than once in a run comes as its least and greatest value (0.1..1.2).
    for part in text.split(".."):
        float(part)
    return text


def parse_output(text, bench, corner):
    """Figures, row lines and the end of one `signoff sim` run of one bench at one corner."""
    head = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: (.*)$")
    figures, rows, ends, closed = {}, {}, [], False
    for line in text.splitlines():
        line = line.rstrip()
        found = head.match(line)
        if found:
            pairs = [FIGURE.match(item) for item in found.group(1).split(", ")]
            if all(pairs):
                for pair in pairs:
                    figures[pair.group(1)] = checked_value(pair.group(2))
                ends.append("finished")
            else:
                ends.append(found.group(1))
            continue
        row = ROW.match(line)
        if row:
            rows[row.group(1)] = {"verdict": row.group(2), "line": line}
        elif CLOSING.match(line):
            closed = True
    if not ends:
        raise ValueError(f"no result line for {bench} at {corner}")
    if not closed:
        raise ValueError(f"the output of {bench} at {corner} stops before signoff's closing line")
    errors = [end for end in ends if end != "finished"]
    return {"figures": figures, "rows": rows, "end": errors[0] if errors else "finished"}


# RUNS
def run_name(case, bench):
    return f"{case['name']}_{bench}"


def run_case(config, case, bench):
    runs = WORK / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", case["name"],
               "--out", str((runs / run_name(case, bench)).relative_to(ROOT)), "-j", "1", "--samples", "0",
               "--at", f"vdd={case['vdd']}", "--at", f"dvdd={case['dvdd']}"]
    start = time.monotonic()
    with open(runs / f"{run_name(case, bench)}.txt", "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        # Reap with wait4 to read this run's own CPU time, which includes ngspice's.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    timing = {"wall_s": time.monotonic() - start, "cpu_s": usage.ru_utime + usage.ru_stime,
              "exit": process.returncode}
    (runs / f"{run_name(case, bench)}.json").write_text(json.dumps(timing))


def collect(case, bench, block, rows, runs=WORK / "runs"):
    result = {"case": case["name"], "bench": bench, "block": block, "wall_s": None, "cpu_s": None}
    timing = runs / f"{run_name(case, bench)}.json"
    if timing.exists():
        result.update(json.loads(timing.read_text()))
    output = ""
    try:
        output = (runs / f"{run_name(case, bench)}.txt").read_text()
        parsed = parse_output(output, bench, case["name"])
    except (OSError, ValueError) as error:
        last = [line.strip() for line in output.splitlines() if line.strip()]
        parsed = {"figures": {}, "rows": {}, "end": f"not made, {error}" + (f", last line '{last[-1]}'" if last else "")}
    result["end"] = parsed["end"]
    result["made"] = parsed["end"] == "finished"
    result["rows"] = []
    for row in rows:
        if row["bench"] != bench or row["samples"]:
            continue
        printed = parsed["rows"].get(row["name"])
        result["rows"].append({"name": row["name"], "figure": row["figure"],
                               "value": parsed["figures"].get(row["figure"], "no value"),
                               "verdict": printed["verdict"] if printed else "no row line",
                               "line": printed["line"] if printed else "no row line"})
    result["operating"] = [{"figure": figure, "meaning": meaning, "least": least,
                            "value": parsed["figures"].get(figure, "no value")}
                           for name, figure, meaning, least in OPERATING if name == bench]
    return result


def below_least(figure):
    """True when an operating figure is missing or its least value is under its bound."""
    try:
        return float(figure["value"].split("..")[0]) < figure["least"]
    except ValueError:
        return True


# RECORD
def build_conditions(jobs):
    build, dirty = build_state(ROOT, ("spice", "benches", "signoff", "layout"))
    return f"Build {build}{' with uncommitted circuit, layout, bench or configuration changes' if dirty else ''}, " \
           f"the core extracted from its layout and the other blocks from their schematics, {jobs} runs side by side."


def cell(text):
    return str(text).replace("|", "\\|")


def record_text(results, conditions, rows, cases=CASES):
    made = sum(1 for result in results if result["made"])
    missed = [(result, row) for result in results if result["made"] for row in result["rows"]
              if row["verdict"] != "met" and not row["verdict"].startswith("met ")]
    left_out = sorted({row["name"] for row in rows if row["samples"]
                       and row["bench"] in {bench for _, bench in BENCHES}})
    cpu = [result["cpu_s"] for result in results if result["cpu_s"] is not None]
    lines = [
        "# Crossings record",
        "",
        "Generated by benches/crossings.py (`make crossings`); do not edit by hand.",
        "",
        "Each block's shortest bench runs once at each crossing of process, supply, temperature and passives "
        "below, through `signoff sim`. The script writes build/crossings/crossings.toml, which includes "
        f"{PROJECT} (and through it the locked limits) and adds the five corners, so that signoff judges "
        "every row of the bench against its own limit at the crossing corner. The dead-time and comparator "
        "rows sweep both rails at every corner, so `--at` pins each run to the rails of its case.",
        "",
        f"{conditions} {made} of the {len(results)} runs finished."
        + (f" The runs took {sum(cpu):.0f} s of CPU in all." if len(cpu) == len(results) else ""),
        "",
        "## Corners",
        "",
        "The first three cases keep the passives of the locked corner with the same MOS corner, so "
        "slow_cold_low repeats the locked slow corner and serves as the reference for the other two. "
        "The passive crossings run at the typical supplies and 27 C. The channel holds no HBT.",
        "",
        "| Corner | MOS | avdd (V) | dvdd (V) | Temperature (C) | Resistors | Capacitors | HBT |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for case in cases:
        lines.append(f"| {case['name']} | {case['process']} | {case['vdd']} | {case['dvdd']} | {case['temp']} | "
                     f"{case['res']} | {case['cap']} | {case['hbt']} |")
    lines += [
        "",
        "## Results",
        "",
        "| Corner | Block | Bench | Figure | Value | Row as signoff printed it | End | Wall time (s) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    order = [case["name"] for case in cases]
    benches = [bench for _, bench in BENCHES]
    for result in sorted(results, key=lambda r: (order.index(r["case"]), benches.index(r["bench"]))):
        wall = f"{result['wall_s']:.0f}" if result["wall_s"] is not None else "not timed"
        for row in result["rows"] or [{"figure": "none", "value": "no value", "line": "no row"}]:
            lines.append(f"| {result['case']} | {result['block']} | {result['bench']} | {row['figure']} | "
                         f"{cell(row['value'])} | {cell(row['line'])} | {cell(result['end'])} | {wall} |")
    operating = [(result, figure) for result in sorted(results, key=lambda r: order.index(r["case"]))
                 for figure in result.get("operating", [])]
    if operating:
        lines += [
            "",
            "## Operating figures",
            "",
            "Figures with no row that the design review holds at every crossing.",
            "",
            "| Corner | Bench | Figure | Meaning | Value | Least |",
            "|---|---|---|---|---|---|",
        ]
        for result, figure in operating:
            low, _, high = figure["value"].partition("..")
            value = low if high in ("", low) else figure["value"]
            lines.append(f"| {result['case']} | {result['bench']} | {figure['figure']} | {figure['meaning']} | "
                         f"{cell(value)} | {figure['least']} |")
    lines += ["", "## Findings", ""]
    for result in results:
        if not result["made"]:
            lines.append(f"- The {result['bench']} run at {result['case']} did not finish ({result['end']}).")
    for result, row in missed:
        lines.append(f"- Row {row['name']} at {result['case']} was {row['verdict']} "
                     f"({row['figure']} {row['value']}).")
    low = [(result, figure) for result, figure in operating if result["made"] and below_least(figure)]
    for result, figure in low:
        if figure["value"] == "no value":
            lines.append(f"- {figure['figure']} at {result['case']} gave no value.")
        else:
            lines.append(f"- {figure['figure']} at {result['case']} is {figure['value']}, under {figure['least']}.")
    if not missed and not low and all(result["made"] for result in results):
        lines.append("- Every row was met and every operating figure held at every crossing.")
    lines += [
        "",
        "## Not run",
        "",
        "- The whole-channel decks (real, quadrature, zero, excursion) are not run at the crossings.",
    ]
    if left_out:
        lines.append(f"- The mismatch rows ({', '.join(left_out)}) are left out (`--samples 0`).")
    lines.append("- The other rail pairings of the dead-time and comparator rows are not run at the crossings.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(case["name"] for case in CASES))
    parser.add_argument("--benches", default=",".join(bench for _, bench in BENCHES))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--collect", action="store_true", help="record the runs already made, run nothing")
    args = parser.parse_args()
    names = set(args.corners.split(","))
    chosen = set(args.benches.split(","))
    cases = [case for case in CASES if case["name"] in names]
    unknown = (names - {case["name"] for case in CASES}) | (chosen - {bench for _, bench in BENCHES})
    if unknown:
        raise SystemExit(f"unknown corner or bench: {', '.join(sorted(unknown))}")
    runs = [(case, block, bench) for case in cases for block, bench in BENCHES if bench in chosen]
    config = write_config()
    rows = read_rows()

    conditions_file = WORK / "runs" / "conditions.txt"
    if args.collect:
        if not conditions_file.exists():
            raise SystemExit("no runs to collect")
    else:
        conditions_file.parent.mkdir(parents=True, exist_ok=True)
        conditions_file.write_text(build_conditions(args.jobs))
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(lambda run: run_case(config, run[0], run[2]), runs))

    results = [collect(case, bench, block, rows) for case, block, bench in runs]
    RECORD.write_text(record_text(results, conditions_file.read_text().strip(), rows, cases))
    return 0 if all(result["made"] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
