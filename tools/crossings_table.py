#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py
# Crossings run into an RST list-table
# ==============================================================================
"""Usage: python3 tools/crossings_table.py BENCH [BENCH ...]  (after make crossings)
       python3 tools/crossings_table.py --stamp              (the commit, before the runs)"""

import datetime
import math
import re
import subprocess
import textwrap
import sys
import tomllib
from pathlib import Path

from results_table import extracted

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "crossings"
CONFIG = ROOT / "crossings" / "kaht_crossings.toml"
ROWS = ((ROOT / "signoff" / "kaht.limits.toml", "locked"), (ROOT / "signoff" / "kaht.toml", "own"))
LOCKED_CORNERS = {"tt", "ss_cold", "ss_hot", "ff_hot"}
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*error: measure\s+(\w+)", re.IGNORECASE)
# Besides the figures that a row judges, the ones that show a block still at its operating point.
KEY = {
    "insw": ["ron_run", "ron_cal"],
    "dac": ["step_mv", "range_pos_mv", "half_lsb", "sat_unit_mv", "sat_tail_mv", "sat_rep_mv"],
    "cmp": ["t_dec_ns", "wrong_decisions", "tail1_vds_mv"],
    "loop": ["op_gain", "vocm_mv", "ugf_dm_mhz", "ugf_cm_mhz"],
    "gain": ["vout_mv", "vocm_mv"],
    "startup": ["ve1_mv", "ve8_mv"],
    "bias": ["ie1_ua", "iref_pin_v", "sink_cascode_v"],
}


class TableError(Exception):
    pass


# ---- rows --------------------------------------------------------------------------------------------------

def applicable_rows(paths=ROWS):
    """Rows that hold at every corner, keyed by figure. Stretch rows and rows kept to fewer corners are left out."""
    rows = {}
    for path, kind in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if row.get("stretch") or not LOCKED_CORNERS <= set(row.get("corners", LOCKED_CORNERS)):
                continue
            if "min" not in row and "max" not in row:
                continue
            rows.setdefault(row["figure"], []).append(dict(row, kind=kind))
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return f"{row['name']} ({row['kind']}) " + " and ".join(parts)


def meets(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


# ---- run logs ----------------------------------------------------------------------------------------------

def read_run(log, may_fail=()):
    """Figures of one run.log in printed order, and the first error line (None for a run that completed)."""
    figures, error = {}, None
    for line in log.read_text(errors="replace").splitlines():
        measure = MEASURE_ERROR.match(line)
        if measure and measure[1] in may_fail:
            continue
        if ERROR.match(line):
            error = error or line.strip()
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise TableError(f"{log}: unparsed figure line: {line.strip()}") from None
        if not math.isfinite(value):
            raise TableError(f"{log}: figure {match[1]} is {match[2]}")
        if match[1] in figures:
            raise TableError(f"{log}: figure {match[1]} printed twice")
        figures[match[1]] = value
    if error is None and not figures:
        error = "no figure printed"
    return figures, error


def find_log(folder, bench, corner):
    runs = sorted((folder / f"{bench}-{corner}" / "spec" / bench).glob("*/run.log"))
    if len(runs) != 1:
        raise TableError(f"{folder / f'{bench}-{corner}'}: {len(runs)} run logs of {bench} at {corner}, not one")
    return runs[0]


# ---- table -------------------------------------------------------------------------------------------------

def commit():
    """The checkout's commit, and whether the files that the runs read held uncommitted changes."""
    def git(*args):
        return subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True, check=True).stdout.strip()
    try:
        head = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain", "--untracked-files=no", "--", "cells", "benches", "signoff", "crossings", "layout")
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError(f"git: {error}") from None
    return f"commit {head}" + (" with uncommitted changes to the cells, benches or configurations" if dirty else "")


def stamped(folder):
    """The commit that make crossings stamped before its runs (--stamp)."""
    stamp = Path(folder) / "commit"
    if not stamp.is_file():
        raise TableError(f"{stamp}: missing; make crossings writes it before the runs")
    return stamp.read_text().strip()


def corner_text(corner):
    passives = f", R and C {corner['res']}" if "res" in corner else ""
    return f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives})"


def table(benches, folder=FOLDER, config=CONFIG, rows_paths=ROWS):
    """The RST text and the list of failed runs."""
    corners = tomllib.loads(Path(config).read_text()).get("corner", [])
    if not corners:
        raise TableError(f"{config}: no [[corner]]")
    benches_config = {bench["name"]: bench for bench in tomllib.loads((ROOT / "signoff" / "kaht.toml").read_text()).get("bench", [])}
    rows = applicable_rows(rows_paths)
    lines, failed, drawn = [], [], {}
    body = []
    for bench in benches:
        may_fail = benches_config.get(bench, {}).get("may_fail", [])
        runs = {}
        for corner in corners:
            log = find_log(Path(folder), bench, corner["name"])
            drawn.setdefault(bench, set()).update(extracted(Path(folder) / f"{bench}-{corner['name']}" / "spec" / bench))
            runs[corner["name"]] = read_run(log, may_fail)
        names = []
        for figures, error in runs.values():
            names += [name for name in figures if name not in names]
        for corner, (figures, error) in runs.items():
            absent = [name for name in names if name not in figures]
            if error is None and absent:
                runs[corner] = (figures, f"not printed: {', '.join(absent)}")
        for corner, (figures, error) in runs.items():
            if error is not None:
                failed.append(f"{bench} at {corner}: {error}")
        for name in names:
            figure_rows = rows.get(f"{bench}.{name}", [])
            if not figure_rows and name not in KEY.get(bench, []):
                continue
            cells = [bench, name, "; ".join(limit_text(row) for row in figure_rows)]
            for corner in corners:
                figures, error = runs[corner["name"]]
                if name not in figures:
                    cells.append("run failed" if error is not None else "")
                    continue
                value = figures[name]
                text = f"{value:.4g}"
                if figure_rows:
                    text += ", met" if all(meets(row, value) for row in figure_rows) else ", missed"
                cells.append(text)
            body.append(cells)
        if not names:
            body.append([bench, "", ""] + ["run failed"] * len(corners))
    groups = {}
    for bench, cells in drawn.items():
        groups.setdefault(" and ".join(sorted(cells)) or "no cell", []).append(bench)
    netlist = "the schematic, with the drawn cells that a bench uses extracted (" + "; ".join(
        f"{', '.join(benches)}: {cells}" for cells, benches in groups.items()) + ")"
    logs = list(Path(folder).glob("*/spec/*/*/run.log"))
    when = datetime.datetime.fromtimestamp(max(log.stat().st_mtime for log in logs), datetime.timezone.utc)
    lines += [
        f"Generated by tools/crossings_table.py from the runs of make crossings (build/crossings/), ending",
        f"{when:%Y-%m-%d %H:%M} UTC on {stamped(folder)};",
        *textwrap.wrap(f"every figure is from {netlist}.", 110),
        "Each column is a corner of crossings/kaht_crossings.toml at its own temperature:",
        "",
    ]
    lines += [f"- {corner_text(c)}{';' if i < len(corners) - 1 else '.'}" for i, c in enumerate(corners)]
    lines += [
        "",
        "A figure with a row that holds at every corner (locked in signoff/kaht.limits.toml, or the project's own",
        "in signoff/kaht.toml) is marked met or missed. A row judged on mismatch statistics is held to the",
        "nominal run here. Other figures are the few that show the block at its operating point; the runs'",
        "logs hold every figure.",
        "",
        "",
    ]
    # An RST simple table: short enough to read in the source.
    header = ["Bench", "Figure", "Row"] + [corner["name"] for corner in corners]
    body = [[cell or "none" for cell in cells] for cells in body]
    widths = [max(len(cells[i]) for cells in [header] + body) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    lines += [rule, text(header), rule] + [text(cells) for cells in body] + [rule]
    if failed:
        lines += ["", "Failed runs:", ""] + [f"- {text}" for text in failed]
    return "\n".join(lines) + "\n", failed


def main(argv):
    if argv == ["--stamp"]:
        try:
            print(commit())
        except TableError as error:
            sys.exit(f"crossings_table: {error}")
        return
    if not argv or argv[0].startswith("-"):
        sys.exit(__doc__)
    try:
        text, failed = table(argv)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings_table: {error}")
    sys.stdout.write(text)
    if failed:
        sys.exit(f"crossings_table: {len(failed)} run(s) failed")


if __name__ == "__main__":
    main(sys.argv[1:])
