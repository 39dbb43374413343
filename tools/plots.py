#!/usr/bin/env python3
# ==============================================================================
# plots.py
# Datasheet runs, their tables and plots
# ==============================================================================
"""Usage: python3 tools/plots.py [--out build/plots] [--doc doc]   (make plots)"""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from crossings_table import TableError, commit
from results_table import extracted, source

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "signoff/kaht.toml"
LIMITS  = ROOT / "signoff" / "kaht.limits.toml"
TYPICAL = "tt"
CORES   = 2

BOLTZMANN_Q       = 8.617333262e-5                         # k/q, V/K
KELVIN            = 273.15
SLOPE_MV          = 10 * BOLTZMANN_Q * math.log(8) * 1000  # ideal output, mV/K
NOISE_GAIN        = 11                                     # in calibration, output / 11 is input-referred
TRIM_TEMPERATURES = (-40, 27, 125)
SWEEP             = [float(t) for t in range(-40, 126, 5)]  # as benches/sweep_temp.spice's dc line

# key, name in the tables, --at settings
REFERENCES = (
    ("bandgap", "bandgap/R", ()),
    ("constant", "constant 10 uA", ("iconst=1",)),
)

PIXELS       = (900, 600)
DPI          = 100
PNG_LIMIT    = 100 * 1024
FIGURE       = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s*$")
SUMMARY_WORD = re.compile(r"\w+=[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class PlotError(Exception):
    pass


# ---- runs --------------------------------------------------------------------------------------------------

def corners():
    """The lock's corners, in its order: name, process, vdd, temp."""
    found = tomllib.loads(LIMITS.read_text()).get("corner", [])
    if not found:
        raise PlotError(f"{LIMITS.relative_to(ROOT)} has no [[corner]]")
    return found


def start(bench, folder, names, at=(), cores=CORES):
    """One `signoff sim` of a bench at some corners, in the background; its output goes to FOLDER.log."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(names), "--samples", "0", "-j", str(cores),
               "--out", str(folder.relative_to(ROOT))]
    for setting in at:
        command += ["--at", setting]
    log = folder.parent / f"{folder.name}.log"
    print(f"plots: {' '.join(command)}", flush=True)
    handle = log.open("w")
    process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True)
    return process, handle, log, " ".join(command)


def finish(started):
    """Wait for a run; every run in it must have printed only figures. A missed row is no failure here."""
    process, handle, log, command = started
    process.wait()
    handle.close()
    text = log.read_text()
    lines = [line for line in text.splitlines() if line.strip()]
    if process.returncode not in (0, 1) or not lines or not lines[-1].startswith("Not a sign-off."):
        raise PlotError(f"{command} failed (exit {process.returncode}); see {log.relative_to(ROOT)}")
    for line in lines[:-1]:
        if line.startswith("row "):
            continue
        label, _, summary = line.partition(": ")
        words = re.sub(r" and \d+ more$", "", summary).split(", ")
        if not all(SUMMARY_WORD.fullmatch(word) for word in words):
            raise PlotError(f"{command}: the run {label} failed: {summary}")
    return command


def simulate(bench, folder, names, at=(), cores=CORES):
    return finish(start(bench, folder, names, at, cores))


def runs(folder, bench, table):
    """The run folders of a bench as {(corner, temp): folder}, the temperature from the folder's name."""
    found = {}
    base = folder / "spec" / bench
    for path in sorted(base.iterdir()) if base.is_dir() else []:
        corner = next((c for c in table if path.name == c["name"] or path.name.startswith(c["name"] + "_")), None)
        if corner is None or not path.is_dir():
            continue
        match = re.search(r"temp_(-?\d+(?:\.\d+)?)", path.name)
        found[(corner["name"], float(match[1]) if match else float(corner["temp"]))] = path
    if not found:
        raise PlotError(f"{base.relative_to(ROOT)} holds no run")
    return found


def figures(path, names):
    """The last value printed as 'name = number' for each name; each must be there and finite."""
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing")
    printed = dict(FIGURE.findall(path.read_text()))
    values = {}
    for name in names:
        try:
            values[name] = float(printed[name])
        except (KeyError, ValueError):
            raise PlotError(f"{path.relative_to(ROOT)} printed no number for {name}") from None
        if not math.isfinite(values[name]):
            raise PlotError(f"{path.relative_to(ROOT)}: {name} is {printed[name]}")
    return values


def table_file(path, names):
    """A wrdata file with its vector names as {name: [values]}."""
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not set(names) <= set(header):
        raise PlotError(f"{path.relative_to(ROOT)} lacks {sorted(set(names) - set(header))}")
    columns = {name: [] for name in header}
    for line in lines[1:]:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise PlotError(f"{path.relative_to(ROOT)}: a line of {len(words)} values under {len(header)} names")
        for name, word in zip(header, words):
            try:
                value = float(word)
            except ValueError:
                raise PlotError(f"{path.relative_to(ROOT)}: {name} is {word}") from None
            if not math.isfinite(value):
                raise PlotError(f"{path.relative_to(ROOT)}: {name} is {word}")
            columns[name].append(value)
    return columns


def netlist(folder):
    return source({"schematic"}, extracted(folder))


# ---- model over the sweep ----------------------------------------------------------------------------------

def model_sweep(fit_file, code, folder):
    """rtl/kaht_model.sv with the model bench's own fit (its model_fit.svh) at each temperature of the sweep."""
    folder.mkdir(parents=True, exist_ok=True)
    if not fit_file.is_file():
        raise PlotError(f"the model bench left no {fit_file.relative_to(ROOT)}")
    lines = [f"code = 6'd{code};", f"points = {len(SWEEP)};"]
    lines += [f"temperature[{index}] = {temperature!r};" for index, temperature in enumerate(SWEEP)]
    (folder / "model_sweep.svh").write_text("\n".join(lines) + "\n")

    sources = [ROOT / "rtl" / "kaht_model.sv", ROOT / "tools" / "model_sweep_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-I", str(fit_file.parent), "-o", "model_sweep.vvp",
                            *map(str, sources)],
                           cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise PlotError(f"iverilog failed on the model's sweep; see {(folder / 'iverilog.log').relative_to(ROOT)}")
    run = subprocess.run(["vvp", "-n", "model_sweep.vvp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "model_sweep.log").write_text(log)
    points = [(float(t), float(v)) for t, v in re.findall(r"(?m)^point (\S+) (\S+)$", log)]
    if run.returncode != 0 or re.search(r"(?im)^(error|warning)", log) or [t for t, _ in points] != SWEEP:
        raise PlotError(f"the model's sweep failed; see {(folder / 'model_sweep.log').relative_to(ROOT)}")
    if figures(folder / "model_sweep.log", ["code"])["code"] != code:
        raise PlotError("the model's sweep did not hold the code it was given")
    return [value for _, value in points]


# ---- tables ------------------------------------------------------------------------------------------------

def write_csv(path, header, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def iref_tables(out, table, whole, trim, stamp):
    """The trim step and residual offset with each reference, at each corner."""
    rows, steps = [], []
    for corner in table:
        name, own = corner["name"], float(corner["temp"])
        row = {"corner": name, "process": corner["process"], "vdd": corner["vdd"], "temp_c": own}
        for key, _, _ in REFERENCES:
            row[f"step_{key}_mv"] = trim[key][(name, own)]["step_mv"]
            row[f"offset_{key}_mv"] = whole[key][(name, own)]["offset_mv"]
            row[f"err_{key}_pct"] = whole[key][(name, own)]["err_pct"]
            row[f"code_{key}"] = int(whole[key][(name, own)]["code"])
            for temperature in TRIM_TEMPERATURES:
                steps.append([name, key, temperature, f"{trim[key][(name, float(temperature))]['step_mv']:.5f}"])
        rows.append(row)

    header = list(rows[0])
    write_csv(out / "iref.csv", header, [[row[name] for name in header] for row in rows])
    write_csv(out / "iref_steps.csv", ["corner", "reference", "temp_c", "step_mv"], steps)

    text = [
        "# Trim step and residual offset with a constant iref", "",
        "The table below gives the trim step (trim bench, input-referred) and the residual offset after",
        "calibration (whole bench, output / 11 just before release) at each corner and its own temperature, with",
        "the bandgap-over-res_high_po reference (bandgap/R) and with a constant 10 uA iref of the same output",
        "resistance (iconst=1). The last two columns give the whole bench's function error.", "",
        "| Corner | Process, supply, temperature | Step, bandgap/R (mV) | Step, constant (mV) "
        "| Residual, bandgap/R (mV) | Residual, constant (mV) | Error, bandgap/R (%) | Error, constant (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        text.append(f"| {row['corner']} | {row['process']}, {row['vdd']} V, {row['temp_c']:g} C "
                    f"| {row['step_bandgap_mv']:.4f} | {row['step_constant_mv']:.4f} "
                    f"| {row['offset_bandgap_mv']:.4f} | {row['offset_constant_mv']:.4f} "
                    f"| {row['err_bandgap_pct']:.3f} | {row['err_constant_pct']:.3f} |")
    text += [
        "", "The trim step at -40, 27 and 125 C at each corner's process, supply and passives is given in the table",
        "below. Corners that differ only in temperature share a row.", "",
        "| Corners | Reference | " + " | ".join(f"{t} C (mV)" for t in TRIM_TEMPERATURES) + " | Spread (%) |",
        "|---|---|" + "---|" * (len(TRIM_TEMPERATURES) + 1),
    ]
    groups = {}
    for corner in table:
        conditions = tuple(corner.get(name) for name in ("process", "vdd", "res", "cap"))
        groups.setdefault(conditions, []).append(corner["name"])
    for members in groups.values():
        for key, label, _ in REFERENCES:
            values = [trim[key][(members[0], float(t))]["step_mv"] for t in TRIM_TEMPERATURES]
            spread = 100 * (max(values) - min(values)) / (sum(values) / len(values))
            text.append(f"| {', '.join(members)} | {label} | " + " | ".join(f"{v:.4f}" for v in values)
                        + f" | {spread:.1f} |")
    text += ["", f"Runs: `signoff sim {CONFIG} trim|whole --corner " + ",".join(c["name"] for c in table)
             + " --samples 0` with and without `--at iconst=1` (trim also with `--at temp=-40,27,125`), "
             f"{netlist(out / 'trim-bandgap' / 'spec' / 'trim')}; {stamp}.", ""]
    (out / "iref.md").write_text("\n".join(text))
    return rows


def search_steps(trace):
    """Each comparator strobe of the trace: time, trial code, output / 11 before it, decision."""
    mid = trace["mid"]
    level = {name: [v > m for v, m in zip(trace[name], mid)] for name in ("cmp_clk", "cmp", "cal", "half", "done")}
    code = [sum(2 ** bit * (trace[f"b{bit}"][i] > mid[i]) for bit in range(6)) for i in range(len(mid))]
    steps = []
    clock = level["cmp_clk"]
    for i in range(1, len(clock)):
        if clock[i] and not clock[i - 1]:
            end = next((j for j in range(i, len(clock)) if not clock[j]), None)
            if end is None:
                raise PlotError("the trace ends with the comparator clock high")
            steps.append({"time_us": trace["time"][i] * 1e6, "code": code[i - 1],
                          "input_mv": trace["dout"][i - 1] / NOISE_GAIN * 1000, "keep": level["cmp"][end - 1]})
    if len(steps) != 6:
        raise PlotError(f"the trace holds {len(steps)} comparator strobes, not 6")
    return steps, code, level


# ---- plots -------------------------------------------------------------------------------------------------

def save(figure, path):
    figure.savefig(path, dpi=DPI)
    if path.stat().st_size > PNG_LIMIT:
        from PIL import Image
        Image.open(path).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    if size > PNG_LIMIT:
        raise PlotError(f"{path.name} is {size // 1024} kB, over {PNG_LIMIT // 1024} kB")
    print(f"plots: wrote {path.relative_to(ROOT)}, {PIXELS[0]} x {PIXELS[1]} px, {size // 1024} kB")


def plot_sweep(path, temperatures, transistors, model, code, corner, source):
    import matplotlib.pyplot as plt

    ideal = [SLOPE_MV * (t + KELVIN) for t in temperatures]
    error = [[v / SLOPE_MV - (t + KELVIN) for t, v in zip(temperatures, values)] for values in (transistors, model)]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(PIXELS[0] / DPI, PIXELS[1] / DPI),
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(temperatures, ideal, "--", color="0.5", label="ideal 10 (kT/q) ln 8")
    top.plot(temperatures, model, "-", color="tab:orange", label=f"model ({corner['name']} fit)")
    top.plot(temperatures, transistors, "o", color="tab:blue", markersize=4, label="transistors")
    top.set_ylabel("Differential output (mV)")
    top.legend(loc="upper left", frameon=False)
    top.set_title(f"Output against temperature, code {code} held ({corner['name']}, {corner['vdd']} V)")
    bottom.axhline(0, color="0.5", linewidth=0.8)
    bottom.plot(temperatures, error[1], "-", color="tab:orange", label="model")
    bottom.plot(temperatures, error[0], "o", color="tab:blue", markersize=4, label="transistors")
    bottom.set_ylabel("Error (K)")
    bottom.set_xlabel("Temperature (C)")
    bottom.legend(loc="upper left", frameon=False)
    for axes in (top, bottom):
        axes.grid(True, color="0.9")
    figure.text(0.01, 0.01, f"Transistors: benches/sweep_temp.spice, {source}. Model: rtl/kaht_model.sv with the "
                f"model bench's fit at {corner['name']}.", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)
    plt.close(figure)


def plot_search(path, trace, steps, code, level, corner, source):
    import matplotlib.pyplot as plt

    time_us = [t * 1e6 for t in trace["time"]]
    done = next((i for i in range(1, len(time_us)) if level["done"][i] and not level["done"][i - 1]), None)
    if done is None:
        raise PlotError("done never rises in the trace")
    shown = [t <= time_us[done] + 15 for t in time_us]
    input_mv = [v / NOISE_GAIN * 1000 if level["cal"][i] else math.nan for i, v in enumerate(trace["dout"])]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(PIXELS[0] / DPI, PIXELS[1] / DPI),
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.axhline(0, color="0.5", linewidth=0.8)
    top.plot([t for t, s in zip(time_us, shown) if s], [v for v, s in zip(input_mv, shown) if s],
             color="tab:blue")
    for step in steps:
        top.axvline(step["time_us"], color="tab:red", linewidth=0.6, alpha=0.6)
        top.annotate(f"{step['code']}\n{'keep' if step['keep'] else 'clear'}", (step["time_us"], 1),
                     xycoords=("data", "axes fraction"), xytext=(-3, -3), textcoords="offset points",
                     ha="right", va="top", fontsize=8)
    top.set_ylabel("Output / 11 (mV)")
    top.set_title(f"Offset search at power-up, input-referred ({corner['name']}, {corner['vdd']} V, "
                  f"{corner['temp']} C)")

    lanes = [("done", level["done"]), ("half", level["half"]), ("cal", level["cal"]), ("cmp", level["cmp"]),
             ("cmp_clk", level["cmp_clk"])]
    lanes += [(f"b{bit}", [bool(value >> bit & 1) for value in code]) for bit in range(6)]
    for index, (name, values) in enumerate(lanes):
        xs = [t for t, s in zip(time_us, shown) if s]
        ys = [index + 0.7 * v for v, s in zip(values, shown) if s]
        bottom.step(xs, ys, where="post", color="tab:red" if name == "cmp_clk" else "0.2", linewidth=1)
    bottom.set_yticks([index + 0.35 for index in range(len(lanes))], [name for name, _ in lanes], fontsize=8)
    bottom.set_ylim(-0.3, len(lanes))
    bottom.set_xlabel("Time (us)")
    for axes in (top, bottom):
        axes.grid(True, axis="x", color="0.9")
    figure.text(0.01, 0.01, f"benches/whole.spice with kaht_ctrl in d_cosim, {source}. The numbers are the trial "
                "codes at each strobe.", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)
    plt.close(figure)


# ---- main --------------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="The datasheet's runs, tables and plots")
    parser.add_argument("--out", default="build/plots")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args()
    out, doc = (ROOT / args.out).resolve(), (ROOT / args.doc).resolve()
    if ROOT not in out.parents or ROOT not in doc.parents:
        raise PlotError("--out and --doc must be folders inside the project")
    try:
        import matplotlib
        matplotlib.use("Agg")
    except ImportError:
        raise PlotError("matplotlib is missing (python3 -m pip install matplotlib)") from None
    for tool in ("signoff", "ngspice", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise PlotError(f"{tool} is not on PATH")

    begun = time.monotonic()
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    stamp = commit()
    table = corners()
    names = [corner["name"] for corner in table]
    typical = next((corner for corner in table if corner["name"] == TYPICAL), None)
    if typical is None:
        raise PlotError(f"the lock has no corner {TYPICAL}")
    times = []

    def timed(what, since):
        times.append((what, time.monotonic() - since))
        print(f"plots: {what} took {times[-1][1]:.0f} s", flush=True)

    # ---- whole and trim at every corner, with each reference -------------------------------------------
    whole, trim = {}, {}
    for key, _, at in REFERENCES:
        since = time.monotonic()
        simulate("whole", out / f"whole-{key}", names, at)
        whole[key] = {point: figures(folder / "run.log", ["offset_mv", "err_pct", "code", "done"])
                      for point, folder in runs(out / f"whole-{key}", "whole", table).items()}
        timed(f"whole at {len(whole[key])} corners, {key} reference", since)
        since = time.monotonic()
        simulate("trim", out / f"trim-{key}", names, at + ("temp=" + ",".join(map(str, TRIM_TEMPERATURES)),))
        trim[key] = {point: figures(folder / "run.log", ["step_mv"])
                     for point, folder in runs(out / f"trim-{key}", "trim", table).items()}
        timed(f"trim at {len(trim[key])} corners and temperatures, {key} reference", since)
        for corner in table:
            if (corner["name"], float(corner["temp"])) not in whole[key]:
                raise PlotError(f"the whole bench made no run at {corner['name']} ({key} reference)")
            if whole[key][(corner["name"], float(corner["temp"]))]["done"] != 1:
                raise PlotError(f"the calibration did not finish at {corner['name']} ({key} reference)")
            for temperature in TRIM_TEMPERATURES:
                if (corner["name"], float(temperature)) not in trim[key]:
                    raise PlotError(f"the trim bench made no run at {corner['name']}, {temperature} C")

    # ---- sweep on transistors and the model bench at tt, two at a time ---------------------------------
    since = time.monotonic()
    point = (typical["name"], float(typical["temp"]))
    code = int(whole["bandgap"][point]["code"])
    sweep_run = start("sweep_temp", out / "sweep_temp", [typical["name"]], (f"code={code}",), cores=1)
    model_run = start("model", out / "model", [typical["name"]], cores=1)
    sweep_command, model_command = finish(sweep_run), finish(model_run)
    sweep_folder = runs(out / "sweep_temp", "sweep_temp", table)
    model_folder = runs(out / "model", "model", table)
    if len(sweep_folder) != 1 or len(model_folder) != 1:
        raise PlotError("the sweep and the model bench must each make one run at tt")
    sweep_folder, model_folder = next(iter(sweep_folder.values())), next(iter(model_folder.values()))
    swept = table_file(sweep_folder / "sweep.txt", ["temp_c", "vd_mv", "err_k"])
    if swept["temp_c"] != SWEEP:
        raise PlotError(f"the sweep ran at {swept['temp_c']}, not from -40 to 125 C in 5 C steps")
    sweep_figures = figures(sweep_folder / "run.log", ["points", "v_m40_mv", "v_125_mv", "ratio"])
    if sweep_figures["points"] != len(SWEEP):
        raise PlotError(f"the sweep printed {sweep_figures['points']:g} points, not {len(SWEEP)}")
    model_figures = figures(model_folder / "command.log", ["err_mv", "code"])
    timed("sweep and model bench at tt", since)

    since = time.monotonic()
    model = model_sweep(model_folder / "model_fit.svh", code, out / "model_sweep")
    timed("model over the sweep in Icarus", since)

    # ---- tables ------------------------------------------------------------------------------------------
    iref_tables(out, table, whole, trim, stamp)
    transistors = swept["vd_mv"]
    rows = []
    for t, tr, mo in zip(SWEEP, transistors, model):
        ideal = SLOPE_MV * (t + KELVIN)
        rows.append([f"{t:g}", f"{tr:.4f}", f"{mo:.4f}", f"{ideal:.4f}", f"{tr / SLOPE_MV - t - KELVIN:.4f}",
                     f"{mo / SLOPE_MV - t - KELVIN:.4f}", f"{mo - tr:.4f}"])
    write_csv(out / "sweep.csv", ["temp_c", "transistors_mv", "model_mv", "ideal_mv", "transistors_err_k",
                                  "model_err_k", "model_less_transistors_mv"], rows)
    sweep_source = netlist(out / "sweep_temp" / "spec" / "sweep_temp")
    errors = {"transistors": [float(r[4]) for r in rows], "model": [float(r[5]) for r in rows]}
    text = [
        "# Output against temperature", "",
        f"kaht_analog at {typical['name']} ({typical['vdd']} V) with code {code} held on the pins (the code that the "
        f"whole bench found at {typical['temp']} C), swept from -40 to 125 C in 5 C steps, on transistors and on "
        "the model fitted at tt. The error in kelvin is output / (10 (k/q) ln 8) less the temperature.", "",
        "| Figure | Transistors | Model |", "|---|---|---|",
        f"| Output at -40 C (mV) | {transistors[0]:.2f} | {model[0]:.2f} |",
        f"| Output at 125 C (mV) | {transistors[-1]:.2f} | {model[-1]:.2f} |",
        f"| V(125 C) / V(-40 C) | {transistors[-1] / transistors[0]:.4f} | {model[-1] / model[0]:.4f} |",
        f"| Error, least (K) | {min(errors['transistors']):.2f} | {min(errors['model']):.2f} |",
        f"| Error, greatest (K) | {max(errors['transistors']):.2f} | {max(errors['model']):.2f} |",
        "",
        f"The model and the transistors differ by at most {max(abs(float(r[6])) for r in rows):.3f} mV over the "
        f"sweep. The model bench itself printed err_mv = {model_figures['err_mv']:.4f} (code "
        f"{model_figures['code']:g}).", "",
        f"Runs: `{sweep_command}` ({sweep_source}); `{model_command}` "
        f"({netlist(out / 'model' / 'spec' / 'model')}); rtl/kaht_model.sv in Icarus (tools/model_sweep_tb.sv); "
        f"{stamp}.", ""]
    (out / "sweep.md").write_text("\n".join(text))

    whole_folder = runs(out / "whole-bandgap", "whole", table)[point]
    trace = table_file(whole_folder / "trace.txt", ["time", "dout", "cal", "half", "done", "cmp_clk", "cmp", "b5",
                                                    "b4", "b3", "b2", "b1", "b0", "mid"])
    steps, code_trace, level = search_steps(trace)
    whole_source = netlist(out / "whole-bandgap" / "spec" / "whole")
    text = ["# Offset search at power-up", "",
            f"The whole bench at {typical['name']} ({typical['vdd']} V, {typical['temp']} C): each comparator strobe "
            "with the trial code, the input-referred output (output / 11) just before it and the decision.", "",
            "| Strobe (us) | Trial code | Output / 11 (mV) | Decision |", "|---|---|---|---|"]
    text += [f"| {s['time_us']:.0f} | {s['code']} | {s['input_mv']:.4f} | {'keep' if s['keep'] else 'clear'} |"
             for s in steps]
    text += ["", f"Code found {whole['bandgap'][point]['code']:g}, residual offset "
             f"{whole['bandgap'][point]['offset_mv']:.4f} mV. Run: the whole bench of `signoff sim {CONFIG} whole "
             f"--corner {','.join(names)} --samples 0` ({whole_source}), its trace.txt; {stamp}.", ""]
    (out / "search.md").write_text("\n".join(text))

    # ---- plots -------------------------------------------------------------------------------------------
    doc.mkdir(exist_ok=True)
    plot_sweep(doc / "output_vs_temperature.png", SWEEP, transistors, model, code, typical, sweep_source)
    plot_search(doc / "search_trace.png", trace, steps, code_trace, level, typical, whole_source)
    captions = [
        "# Captions", "",
        f"- doc/output_vs_temperature.png: kaht_analog at {typical['name']} ({typical['vdd']} V), code {code} held, "
        f"DC sweep -40 to 125 C in 5 C steps (benches/sweep_temp.spice, {sweep_source}), and rtl/kaht_model.sv "
        f"with the model bench's fit at {typical['name']} ({netlist(out / 'model' / 'spec' / 'model')}); "
        f"{stamp}.",
        f"- doc/search_trace.png: whole bench at {typical['name']} ({typical['vdd']} V, {typical['temp']} C), "
        f"kaht_ctrl in d_cosim ({whole_source}), trace at 1 us steps; {stamp}.", ""]
    (out / "captions.md").write_text("\n".join(captions))
    times.append(("make plots, all", time.monotonic() - begun))
    (out / "times.md").write_text("\n".join(f"- {what}: {seconds:.0f} s" for what, seconds in times) + "\n")
    print(f"plots: done in {times[-1][1]:.0f} s; tables in {out.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, TableError) as error:
        sys.exit(f"plots: {error}")
