#!/usr/bin/env python3
# ==============================================================================
# function_mc.py
# Function error of the whole bench over mismatch samples
# ==============================================================================
"""Usage: python3 tools/function_mc.py run [--samples N] [--jobs N]   (make function-mc: runs, then the report)
       python3 tools/function_mc.py report                          (the report from the last runs)"""

import argparse
import datetime
import math
import shlex
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings_table import TableError, commit, read_run  # noqa: E402
from results_table import extracted, source  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/kaht.toml"
LIMITS = ROOT / "signoff" / "kaht.limits.toml"
OUT = ROOT / "build" / "function_mc"
REPORT = ROOT / "doc" / "function_mc.md"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SAMPLES = 40
BOUND_ROW = "function"


class SpreadError(Exception):
    pass


# ---- statistics -------------------------------------------------------------------------------------------

def normal_below(x):
    """The standard normal distribution's share below x."""
    return 0.5 * math.erfc(-x / math.sqrt(2))


def summary(values, bound):
    """Mean, sample sigma, least, greatest, the count within +/- bound, mean -/+ 3 sigma, and the share of a
    normal fit to the values that lies beyond +/- bound."""
    if len(values) < 2:
        raise SpreadError(f"{len(values)} samples: a spread needs two or more")
    if any(not math.isfinite(value) for value in values):
        raise SpreadError("a sample is not a finite number")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    if sigma == 0:
        raise SpreadError("the samples do not spread: a normal fit needs a sigma above zero")
    inside = sum(abs(value) <= bound for value in values)
    beyond = normal_below((-bound - mean) / sigma) + normal_below((mean - bound) / sigma)
    return {"mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values), "inside": inside,
            "count": len(values), "low3": mean - 3 * sigma, "high3": mean + 3 * sigma, "beyond": beyond}


def kelvin(percent, temp_c):
    """An error in % of the ideal PTAT output, as kelvin at temp_c."""
    return percent / 100 * (temp_c + 273.15)


# ---- runs -------------------------------------------------------------------------------------------------

def locked():
    """The locked function row's bound (%) and each corner's temperature."""
    limits = tomllib.loads(LIMITS.read_text())
    row, = [row for row in limits["spec"] if row["name"] == BOUND_ROW]
    if -row["min"] != row["max"]:
        raise SpreadError(f"the {BOUND_ROW} row's bounds are not symmetric")
    return row["max"], {corner["name"]: corner["temp"] for corner in limits["corner"]}


def command(corner, samples, jobs):
    return ["signoff", "sim", CONFIG, "whole", "--corner", corner, "--samples", str(samples), "-j", str(jobs),
            "--out", str((OUT / corner).relative_to(ROOT))]


def err_pct(log):
    figures, error = read_run(log)
    if error:
        raise SpreadError(f"{log}: {error}")
    if "err_pct" not in figures:
        raise SpreadError(f"{log} printed no err_pct")
    return figures["err_pct"]


def corner_runs(folder, corner):
    """The nominal run's err_pct and the samples' in sample order."""
    runs = folder / "spec" / "whole"
    nominal = runs / corner / "run.log"
    if not nominal.is_file():
        raise SpreadError(f"no nominal run of the whole bench at {corner} in {runs}")
    logs = sorted(runs.glob(f"{corner}_sample_*/run.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise SpreadError(f"no mismatch sample of the whole bench at {corner} in {runs}")
    return err_pct(nominal), [err_pct(log) for log in logs]


# ---- report -----------------------------------------------------------------------------------------------

def report(out=OUT):
    bound, temps = locked()
    stamp_file = out / "stamp"
    if not stamp_file.is_file():
        raise SpreadError(f"no {stamp_file}: run `make function-mc` first")
    stamp = dict(line.split("=", 1) for line in stamp_file.read_text().split("\n") if "=" in line)
    rows, kelvin_rows, commands, sources = [], [], [], set()
    for corner in CORNERS:
        nominal, samples = corner_runs(out / corner, corner)
        spread = summary(samples, bound)
        temp = temps[corner]
        rows.append(f"| {corner} | {temp:.0f} | {nominal:.3f} | {spread['mean']:.3f} | {spread['sigma']:.3f} | "
                    f"{spread['least']:.3f} | {spread['greatest']:.3f} | {spread['inside']} of {spread['count']} | "
                    f"{spread['low3']:.3f} .. {spread['high3']:.3f} | {100 * spread['beyond']:.2f} |")
        kelvin_rows.append(f"| {corner} | {temp:.0f} | {kelvin(nominal, temp):.2f} | {kelvin(spread['mean'], temp):.2f} | "
                           f"{kelvin(spread['sigma'], temp):.2f} | {kelvin(spread['least'], temp):.2f} | "
                           f"{kelvin(spread['greatest'], temp):.2f} |")
        commands.append(f"| {corner} | `{shlex.join(command(corner, stamp['samples'], stamp['jobs']))}` |")
        sources.add(source({"schematic"}, extracted(out / corner / "spec" / "whole")))
    if len(sources) != 1:
        raise SpreadError(f"the corners ran different netlists: {sorted(sources)}")
    netlist, = sources
    lines = [
        "# Kaht function error under mismatch", "",
        f"Generated by `make function-mc` (tools/function_mc.py) on {stamp['commit']}. The runs ended "
        f"{stamp['ended']} and took {stamp['took']}. The project commits this file with its generator.", "",
        f"Each corner runs the whole bench (benches/whole.spice, kaht_analog with kaht_ctrl in d_cosim) once without "
        f"mismatch (nominal) and in {stamp['samples']} fixed-seed mismatch samples. Every run calibrates at its "
        f"corner's temperature and reads err_pct, the output after release against the ideal 10 (kT/q) ln 8. The "
        f"netlist is the {netlist}. The bound is the locked function row's +/-{bound:g}%.", "",
        "## 1. Function error", "",
        "The table gives the nominal run beside the samples' mean, sigma, least and greatest values, in percent "
        "of the ideal output, the samples within the bound, mean -/+ 3 sigma, and the share of a normal "
        "distribution of the samples' mean and sigma that lies beyond the bound (a yield estimate, which the "
        "count of samples within is not).", "",
        "| Corner | Temperature (C) | Nominal (%) | Mean (%) | Sigma (%) | Least (%) | Greatest (%) | Within bound | "
        "Mean -/+ 3 sigma (%) | Normal fit beyond (%) |",
        "|---|---|---|---|---|---|---|---|---|---|", *rows, "",
        "## 2. Temperature error", "",
        "The same runs as a temperature error, err_pct / 100 x (T + 273.15), for a reading that takes the ideal "
        "slope.", "",
        "| Corner | Temperature (C) | Nominal (K) | Mean (K) | Sigma (K) | Least (K) | Greatest (K) |",
        "|---|---|---|---|---|---|---|", *kelvin_rows, "",
        "## 3. Runs", "",
        "The runs were made with these commands, one after the other.", "",
        "| Corner | Command |", "|---|---|", *commands, ""]
    REPORT.write_text("\n".join(lines))


def run(samples, jobs):
    if samples < 2:
        raise SpreadError("a spread needs two or more samples a corner")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "stamp").unlink(missing_ok=True)
    stamp = commit()
    start = time.monotonic()
    for corner in CORNERS:
        print(f"function-mc: {corner}, {samples} samples", flush=True)
        log = OUT / f"{corner}.log"
        with open(log, "w") as handle:
            result = subprocess.run(command(corner, samples, jobs), cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        # signoff sim exits 1 where a row is missed, as function_mc is; every run is read for its figure below
        if result.returncode not in (0, 1):
            raise SpreadError(f"the whole bench failed at {corner}: see {log}")
        _, found = corner_runs(OUT / corner, corner)
        if len(found) != samples:
            raise SpreadError(f"{len(found)} of {samples} samples at {corner}: see {log}")
    took = int(time.monotonic() - start)
    ended = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (OUT / "stamp").write_text(f"commit={stamp}\nsamples={samples}\njobs={jobs}\nended={ended}\n"
                               f"took={took // 60} min {took % 60} s\n")
    report()


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("action", choices=("run", "report"))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        run(args.samples, args.jobs) if args.action == "run" else report()
    except (SpreadError, TableError) as error:
        sys.exit(f"function_mc: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
