#!/usr/bin/env python3
# ==============================================================================
# run.py
# Controller bench in Icarus and Verilator, reset and power-up tests
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / "kaht_ctrl.sv", ROOT / "rtl" / "kaht_model.sv", ROOT / "rtl" / "kaht.sv"]
BENCH = ROOT / "tests" / "logic" / "kaht_logic_tb.sv"
RESET = ROOT / "tests" / "logic" / "kaht_ctrl_reset_tb.sv"
POWER_UP = ROOT / "tests" / "logic" / "kaht_ctrl_por_tb.sv"

# The logic bench's thermal-shutdown sequence runs each of its checks once: fewer means one was skipped.
HOT_CHECKS = 15
# The power-up test runs one controller from an unknown state and one from each of 64 set states.
POWER_UP_CASES = 65


def run(command, folder, log_name):
    """Runs one tool in folder, keeps its output in log_name and stops the script if the tool failed."""
    try:
        done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        sys.exit(f"logic: {command[0]} could not be run ({error})")
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    if done.returncode != 0:
        sys.exit(f"logic: {command[0]} failed (exit {done.returncode}); see {folder / log_name}")
    return log


def figure(log, name, where):
    """The one value that a simulation printed as 'name = N'."""
    found = re.findall(rf"(?m)^{name} = (\d+)$", log)
    if len(found) != 1:
        sys.exit(f"logic: {where} printed {len(found)} lines '{name} = N', not one")
    return int(found[0])


def icarus(top, sources, folder):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", image, *sources], folder, f"{top}.iverilog.log")
    return run(["vvp", "-n", image], folder, f"{top}.vvp.log")


def verilator(top, sources, folder):
    objects = folder / f"{top}_obj_dir"
    run(["verilator", "--binary", "--timing", "-j", "2", "--Mdir", objects, "--top-module", top, "-o", top,
         *sources], folder, f"{top}.verilator.log")
    return run([objects / top], folder, f"{top}.run.log")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    folder = Path(parser.parse_args().out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    bench = [BENCH, *RTL]
    failures = 0
    hot_failures = 0
    for simulator, log in (("Icarus", icarus("kaht_logic_tb", bench, folder)),
                           ("Verilator", verilator("kaht_logic_tb", bench, folder))):
        where = f"the logic bench in {simulator}"
        hot_checks = figure(log, "hot_checks", where)
        if hot_checks != HOT_CHECKS:
            sys.exit(f"logic: {where} ran {hot_checks} thermal-shutdown checks, not {HOT_CHECKS}")
        failures += figure(log, "failures", where)
        hot_failures += figure(log, "hot_failures", where)
    reset = icarus("kaht_ctrl_reset_tb", [RESET, RTL[0]], folder)
    unknown = figure(reset, "unknown_outputs", "the reset test")
    power_up = icarus("kaht_ctrl_por_tb", [POWER_UP, RTL[0]], folder)
    cases = figure(power_up, "por_cases", "the power-up test")
    if cases != POWER_UP_CASES:
        sys.exit(f"logic: the power-up test ran {cases} cases, not {POWER_UP_CASES}")
    por_failures = figure(power_up, "por_failures", "the power-up test")
    por_unknown = figure(power_up, "por_unknown_outputs", "the power-up test")

    print(f"hot_checks = {HOT_CHECKS}")
    print(f"hot_failures = {hot_failures}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"por_failures = {por_failures}")
    print(f"por_unknown_outputs = {por_unknown}")


if __name__ == "__main__":
    main()
