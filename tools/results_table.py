#!/usr/bin/env python3
# ==============================================================================
# results_table.py
# README results table from a signoff run
# ==============================================================================
"""Writes the results table of README.md from a whole `signoff run` (its spec/values.csv).

Usage: python3 tools/results_table.py build/signoff/NAME "RUN NAME"   (NAME: kaht or kaht_core)
The rows are those of signoff/NAME.toml and the file it includes. The table goes between the README's markers
<!-- results: start --> and <!-- results: end --> (kaht) or <!-- results NAME: start --> and its end. For each row:
its limit, the typical run (tt, nominal), the corners (every corner and temperature, nominal), and mismatch
(the sampled runs; for a 3-sigma row, the mean -/+ 3 sigma that signoff gives), each as the least and
greatest value in signoff's spec/values.csv, the row's state as signoff judged it (report.json: the spec
item's status and pending reason, or the note of a stretch row), and the netlist it came from (signoff's, with
the cells that the bench's run netlists name as extracted). The table judges nothing itself."""

import csv
import json
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def markers(name):
    tag = "results" if name == "kaht" else f"results {name}"
    return f"<!-- {tag}: start -->", f"<!-- {tag}: end -->"


def rows(name):
    """The [[spec]] rows of signoff/NAME.toml and its included limits, in order."""
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    found = []
    if "include" in config:
        found += tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])
    return found + config.get("spec", [])


def span(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return f"{low:.4g}" if math.isclose(low, high, rel_tol=1e-9) else f"{low:.4g} .. {high:.4g}"


def limit(row):
    parts = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    text = " and ".join(part for part in parts if part)
    return text + (f" (mean +/- 3 sigma)" if row.get("statistic") == "3sigma" else f" ({row['statistic']})" if "statistic" in row else "")


def state(name, items, notes):
    """The row's state as signoff's report gives it."""
    item = items.get(name)
    if item is not None:
        if item["status"] == "pass":
            return "met"
        built = not item["text"].startswith("there is no [[bench]]")
        return ("missed" if built else "not built") + (" (signoff/pending)" if item.get("pending") else "")
    for note in notes:
        match = re.match(rf"stretch row {re.escape(name)}, (met|missed)\b", note)
        if match:
            return f"stretch {match[1]}"
    sys.exit(f"results_table: signoff's report has no state for the row {name}")


def extracted(bench_folder):
    """The cells that signoff took from an extracted layout in a bench's runs (BUILD/spec/BENCH)."""
    cells = set()
    for netlist in Path(bench_folder).glob("*/cells.spice"):
        text = netlist.read_text()
        text += "".join(deck.read_text() for deck in netlist.parent.glob("*.sp"))
        # a command bench's decks include the joining levels (cells/kaht_analog.spice) by path
        for include in re.findall(r'^\.include\s+"?([^"\s]+/cells/[^"\s]+)"?', text, flags=re.M | re.I):
            text += Path(include).read_text() if Path(include).is_file() else ""
        # only a drawn cell that some instance uses
        instances = {token.lower() for line in text.splitlines() if line[:1] in "xX" for token in line.split()[1:]}
        cells.update(cell for cell in re.findall(r"^\* (\w+), extracted by", text, flags=re.M) if cell.lower() in instances)
    return sorted(cells)


def source(names, cells, bench=""):
    """signoff's netlist, with the drawn cells named where the rest is the schematic; the project's commands
    that simulate no netlist, or a model beside it, say what they run."""
    drawn = f"{', '.join(cells[:-1])} and {cells[-1]} extracted" if len(cells) > 1 else f"{''.join(cells)} extracted"
    if bench == "model":
        return "model against the schematic" + (f", {drawn}" if cells else "")
    if bench == "logic":
        return "RTL with the model (Icarus, Verilator)"
    if bench == "flow":
        return "routed controller (flow)"
    if names == {"schematic"} and cells:
        return f"schematic, {drawn}"
    # signoff's word for a bench whose every cell takes the view that the configuration gives it
    if names == {"configured"} and cells:
        return drawn
    return ", ".join(sorted(names)) or "-"


def main(folder, run):
    table = defaultdict(lambda: defaultdict(list))
    netlist = defaultdict(set)
    with open(Path(folder) / "spec" / "values.csv") as handle:
        for line in csv.DictReader(handle):
            where = line["where"]
            kind = "mismatch" if "sample" in where or "sigma" in where else ("typical" if where.split()[0] == "tt" and "=" not in where else "corners")
            if kind == "typical":
                table[line["row"]]["corners"].append(float(line["value"]))
            table[line["row"]][kind].append(float(line["value"]))
            netlist[line["row"]].add(line["netlist"])
    lines = [f"Generated by tools/results_table.py from {run}; every figure is from the netlist named in the last",
             "column. Typical: tt, 1.8 V, 27 C. Corners: tt, ss_cold, ss_hot and ff_hot at their temperatures and",
             "the rows' own temperatures. Mismatch: the fixed-seed samples that signoff draws for the row.", "",
             "| row | limit | unit | typical | corners | mismatch | state | from |", "|---|---|---|---|---|---|---|---|"]
    report = json.loads((Path(folder) / "report.json").read_text())["checks"]["spec"]
    items = {item["name"]: item for item in report["items"]}
    config = Path(folder).name
    for row in rows(config):
        name = row["name"]
        bench = row["figure"].split(".")[0]
        found = table.get(name, {})
        lines.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | {span(found.get('typical', []))} | "
                     f"{span(found.get('corners', []))} | {span(found.get('mismatch', []))} | "
                     f"{state(name, items, report['notes'])} | {source(netlist.get(name, set()), extracted(Path(folder) / 'spec' / bench), bench)} |")
    start, end = markers(config)
    readme = (ROOT / "README.md").read_text()
    block = "\n".join([start, *lines, end])
    if start not in readme or end not in readme:
        sys.exit(f"README.md has no markers {start} and {end}")
    (ROOT / "README.md").write_text(re.sub(re.escape(start) + ".*?" + re.escape(end), lambda _: block, readme, flags=re.S))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
