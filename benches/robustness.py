#!/usr/bin/env python3
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

from build_state import build_state

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "robustness"
RECORD = ROOT / "doc" / "robustness.md"

CORNERS = ("tt", "slow", "fast")
LEADS = tuple(range(0, 360, 30))
PHI = {"2 kHz": 128, "1 kHz": 256}
WINDOW_CYCLES = 64
ZERO_SAMPLES = 13  # covers samples 6, 7 and 12 (stopped on build 807a98d) and 8 and 9 (stopped on build d1f34f5)

STOP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")
ABORTED = re.compile(r"simulation\(s\) aborted|simulation interrupted", re.I)
REACHED = re.compile(r"^count = -?\d+\s*$", re.M)
CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def bench_timing(bench_inc):
    """Clock period (us), first clock edge (us) and first window edge of the whole-channel bench."""
    period = re.search(r"period=([0-9.]+)u", bench_inc)
    first = re.search(r"tedge=([0-9.]+)u", bench_inc)
    window = re.search(r"first_edge=(\d+)", bench_inc)
    if not (period and first and window):
        raise ValueError("channel_bench.inc no longer sets period, tedge and first_edge")
    return float(period.group(1)), float(first.group(1)), int(window.group(1))


PERIOD_US, TEDGE_US, FIRST_EDGE = bench_timing((ROOT / "benches" / "channel_bench.inc").read_text())


def phi_lag(deck):
    """Cycles by which the deck's window edge trails the first edge that the settle allows."""
    found = re.findall(r"^\.param phi_lag=(\d+)\s*$", deck, re.M)
    if len(found) != 1:
        raise ValueError("deck does not set phi_lag once")
    return int(found[0])


def stop_us(lag=0, window=WINDOW_CYCLES):
    return TEDGE_US + (FIRST_EDGE + lag + window + 2) * PERIOD_US + 0.01


TSTOP_US = stop_us()


# RUN RECORDS
def end_time_us(log_text, target_us=TSTOP_US):
    """Return (end time in us, reached) from the ngspice log of a variant deck."""
    stop = STOP.search(log_text)
    if stop:
        return float(stop.group(1)) * 1e6, False
    if ABORTED.search(log_text) or not REACHED.search(log_text):
        raise ValueError("log has neither a time-step stop nor a finished count")
    return target_us, True


def cpu_seconds(log_text):
    """ngspice's own analysis time of a finished run, in CPU seconds."""
    found = CPU.findall(log_text)
    if len(found) != 1:
        raise ValueError("log does not give the analysis time once")
    return float(found[0])


# VARIANT DECKS
BENCH_ANCHORS = ("{64*period-5n} {128*period}", "spacing={64*period}",
                 "omega={2*3.141592653589793*256k/128}", ".param window=256 ")


def bench_text(bench_inc, phi_cycles):
    missing = [anchor for anchor in BENCH_ANCHORS if anchor not in bench_inc]
    if missing:
        raise ValueError(f"channel_bench.inc no longer holds {missing}")
    half = phi_cycles // 2
    text = bench_inc.replace("{64*period-5n} {128*period}", f"{{{half}*period-5n}} {{{phi_cycles}*period}}")
    text = text.replace("spacing={64*period}", f"spacing={{{half}*period}}")
    text = text.replace("256k/128}", f"256k/{phi_cycles}}}")
    return text.replace(".param window=256 ", f".param window={WINDOW_CYCLES} ")


def deck_text(deck, include_name, lead_deg=None):
    text = deck.replace(".include ../spice/", ".include ../../../spice/")
    text = text.replace(".include channel_bench.inc", f".include {include_name}")
    text = text.replace(".include count_control.inc", ".include ../../../benches/count_control.inc")
    if lead_deg is not None:
        text, count = re.subn(r"lead_deg=\S+", f"lead_deg={lead_deg}", text)
        if count != 1:
            raise ValueError("deck does not set lead_deg once")
    return text


def write_cases(corners):
    benches = WORK / "benches"
    benches.mkdir(parents=True, exist_ok=True)
    bench_inc = (ROOT / "benches" / "channel_bench.inc").read_text()
    cases = []
    for label, phi_cycles in PHI.items():
        include = benches / f"channel_bench_{phi_cycles}.inc"
        include.write_text(bench_text(bench_inc, phi_cycles))
        for lead in LEADS:
            name = f"real_{phi_cycles}_{lead:03d}"
            deck = deck_text((ROOT / "benches" / "real.sp").read_text(), include.name, lead)
            (benches / f"{name}.sp").write_text(deck)
            for corner in corners:
                cases.append({"bench": name, "deck": "real", "corner": corner, "phi": label,
                              "case": f"lead {lead} deg", "order": lead, "samples": None,
                              "target_us": stop_us(phi_lag(deck))})
    name = "zero_128"
    deck = deck_text((ROOT / "benches" / "zero.sp").read_text(), "channel_bench_128.inc")
    (benches / f"{name}.sp").write_text(deck)
    for corner in corners:
        cases.append({"bench": name, "deck": "zero", "corner": corner, "phi": "2 kHz",
                      "case": f"70 C, samples 1 to {ZERO_SAMPLES}", "order": 0, "samples": ZERO_SAMPLES,
                      "target_us": stop_us(phi_lag(deck))})
    return cases


def write_config(cases, work=WORK):
    project = (ROOT / "signoff" / "jinloq.toml").read_text()
    head = project.split("# WHOLE CHANNEL")[0]
    lines = [head.rstrip(), ""]
    for name in sorted({case["bench"] for case in cases}):
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{(work / "benches").relative_to(ROOT)}/{name}.sp"',
                  "minutes = 60", ""]
    config = work / f"{work.name}.toml"
    config.write_text("\n".join(lines))
    return config


# RUNS
def run_folder(case):
    return WORK / "runs" / f"{case['bench']}_{case['corner']}"


def run_case(config, case, sample_jobs=1):
    jobs = sample_jobs if case["samples"] else 1
    command = ["signoff", "sim", str(config.relative_to(ROOT)), case["bench"], "--corner", case["corner"],
               "--out", str(run_folder(case)), "-j", str(jobs)]
    if case["samples"]:
        command += ["--samples", str(case["samples"]), "--at", "temp=70"]
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return collect_case(case)


def collect_case(case):
    logs = sorted((run_folder(case) / "spec" / case["bench"]).glob("*/run.log"))
    if not logs:
        return [dict(case, run="none", end_us=None, reached=None, cpu=None)]
    results = []
    for log in logs:
        text = log.read_text(errors="replace")
        try:
            end, reached = end_time_us(text, case["target_us"])
            cpu = cpu_seconds(text) if reached else None
        except ValueError:
            end, reached, cpu = None, False, None
        results.append(dict(case, run=log.parent.name, end_us=end, reached=reached, cpu=cpu))
    return results


def build_conditions(jobs, sample_jobs=1):
    build, dirty = build_state(ROOT, ("spice", "benches", "rtl", "layout"))
    return f"Build {build}{' with uncommitted circuit, layout or bench changes' if dirty else ''}, " \
           "the core extracted from its layout and the other blocks from their schematics, " \
           f"{jobs} {'case' if jobs == 1 else 'cases'} side by side" + \
           (f", {sample_jobs} runs side by side within a mismatch case." if sample_jobs > 1 else ".")


def write_record(results, conditions):
    reached = sum(1 for result in results if result["reached"])
    made = sum(1 for result in results if result["reached"] is not None)
    lines = [
        "# Robustness record",
        "",
        "Generated by benches/robustness.py (`make robustness`); do not edit by hand.",
        "",
        f"{conditions} Each run goes {WINDOW_CYCLES} cycles into its window. "
        f"{made} of the {len(results)} planned runs were made, and {reached} of them reached their end.",
        "",
        "| Deck | Corner | phi | Case | Run | End (us) | Target (us) | Reached | CPU (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in sorted(results, key=lambda r: (r["deck"], CORNERS.index(r["corner"]), r["phi"] != "2 kHz",
                                                 r["order"], [int(part) if part.isdigit() else part
                                                                for part in re.split(r"(\d+)", r["run"])])):
        end = f"{result['end_us']:.3f}" if result["end_us"] is not None else "none"
        cpu = f"{result['cpu']:.0f}" if result["cpu"] is not None else "none"
        state = {True: "yes", False: "no", None: "not run"}[result["reached"]]
        lines.append(f"| {result['deck']} | {result['corner']} | {result['phi']} | {result['case']} | "
                     f"{result['run']} | {end} | {result['target_us']:.3f} | "
                     f"{state} | {cpu} |")
    RECORD.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--decks", default="real,zero")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--sample-jobs", type=int, default=1, help="runs side by side within a mismatch case")
    parser.add_argument("--collect", action="store_true", help="record the runs already made, run nothing")
    args = parser.parse_args()
    corners = [corner for corner in args.corners.split(",") if corner]
    decks = set(args.decks.split(","))
    cases = [case for case in write_cases(corners) if case["deck"] in decks]
    config = write_config(cases)
    results = []
    conditions_file = WORK / "runs" / "conditions.txt"
    if args.collect:
        if not conditions_file.exists():
            raise SystemExit("no runs to collect")
        for case in cases:
            results += collect_case(case)
    else:
        conditions_file.parent.mkdir(parents=True, exist_ok=True)
        conditions = build_conditions(args.jobs, args.sample_jobs)
        # Runs made in several calls on one build keep each call's conditions.
        earlier = conditions_file.read_text().splitlines() if conditions_file.exists() else []
        conditions_file.write_text("\n".join(dict.fromkeys(earlier + [conditions])) + "\n")
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for found in pool.map(lambda case: run_case(config, case, args.sample_jobs), cases):
                results += found
    write_record(results, " ".join(conditions_file.read_text().split("\n")).strip())
    return 0 if all(result["reached"] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
