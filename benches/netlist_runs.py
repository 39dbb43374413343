# ==============================================================================
# netlist_runs.py
# Bench decks on the sign-off netlist, runs and readers
# ==============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LEVELS = ("kaht_amp.spice", "kaht_analog.spice")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|failed!?$")
# A gmin stepping that fails hands over to the next method; only source stepping, the last, ends the analysis.
FALLBACK = re.compile(r"(?i)^\s*warning: (dynamic|true) gmin stepping failed\s*$")


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).stem}: {message}")


# ---- decks and runs ----------------------------------------------------------------------------------------

def deck(name, header, netlist, extra="", kept=()):
    """A bench deck with the netlist in place of the cells' own files, its other includes made absolute. A rig that
    names the project's root ($ROOT) is read into the deck, so that the root is filled in there too. The cells' files
    named in kept stay in the deck, for cells that the netlist lacks."""
    lines = (BENCHES / name).read_text().replace("$ROOT", str(ROOT)).split("\n")
    netlisted = []

    def body(lines):
        found = []
        for line in lines:
            match = re.match(r"\.include\s+(\S+)", line)
            if match and Path(match[1]).name in kept and match[1].startswith("../cells/"):
                found.append(f'.include "{(BENCHES / match[1]).resolve()}"')
            elif match and (match[1] == "cells.spice" or match[1].startswith("../cells/")):
                if not netlisted:
                    found.append(f'.include "{netlist}"')
                    for level in LEVELS:
                        found.append(f'.include "{ROOT / "cells" / level}"')
                    netlisted.append(True)
            elif match and "$ROOT" in (BENCHES / match[1]).read_text():
                found += body((BENCHES / match[1]).read_text().replace("$ROOT", str(ROOT)).split("\n"))
            elif match:
                found.append(f'.include "{(BENCHES / match[1]).resolve()}"')
            elif line.startswith(".control"):
                found += [extra, line]  # after the deck's own .param defaults: the last .param wins
            else:
                found.append(line)
        return found

    return "\n".join([lines[0], header.rstrip(), *body(lines[1:])]) + "\n"


def execute(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{command[0]} could not run ({error})")


def simulate(name, text, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = execute(["ngspice", "-b", path.name], folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if ERROR.search(line) and not FALLBACK.search(line)]
    if done.returncode != 0 or bad:
        fail(f"ngspice failed in {name} ({bad[:2] or done.returncode}); see {folder / (name + '.log')}")
    return log


# ---- readers -----------------------------------------------------------------------------------------------

def number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        fail(f"{where}: {name} is {text}")
    return value


def sections(log, marker):
    """The log's parts after each echoed marker line, keyed by the rest of that line."""
    parts = re.split(rf"(?m)^{marker}\s*(.*)$", log)
    return {parts[i].strip(): parts[i + 1] for i in range(1, len(parts), 2)}


def section(parts, key, name):
    if key not in parts:
        fail(f"{name}: no section '{key}' in its log")
    return parts[key]


def scalar(text, name, where):
    """The last "name = value" line, the name with or without its plot's prefix."""
    found = re.findall(rf"(?m)^(?:\w+\.)?{name}\s*=\s*(\S+)\s*$", text)
    if not found:
        fail(f"{where} printed no {name}")
    return number(found[-1], name, where)


def column(text, name, count, where):
    """A vector printed as a table: index, sweep value, the vector."""
    header = re.search(rf"(?m)^Index\s+\S+\s+{name}\s*$", text)
    if not header:
        fail(f"{where} printed no {name}")
    values = {}
    for match in re.finditer(r"(?m)^(\d+)\t\S+\t(\S+)\t?$", text[header.end():]):
        values.setdefault(int(match[1]), number(match[2], f"{name}[{match[1]}]", where))
    if sorted(values) != list(range(count)):
        fail(f"{where}: {name} has {len(values)} of {count} values")
    return [values[i] for i in range(count)]
