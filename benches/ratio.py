#!/usr/bin/env python3
# ==============================================================================
# ratio.py
# Code found at 27 C, held at three temperatures
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LEVELS = ("kaht_amp.spice", "kaht_analog.spice")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|failed!?$")


def deck(name, header, netlist, extra=""):
    """A bench deck with the netlist in place of the cells' own files, its other includes made absolute."""
    lines = (BENCHES / name).read_text().replace("$ROOT", str(ROOT)).split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match and match[1] == "cells.spice":
            body.append(f'.include "{netlist}"')
            for level in LEVELS:
                body.append(f'.include "{ROOT / "cells" / level}"')
        elif match:
            body.append(f'.include "{(BENCHES / match[1]).resolve()}"')
        elif line.startswith(".control"):
            body += [extra, line]  # after the deck's own .param defaults: the last .param wins
        else:
            body.append(line)
    return "\n".join([lines[0], header.rstrip(), *body]) + "\n"


def simulate(name, text, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or bad:
        sys.exit(f"ratio: ngspice failed in {name} ({bad[:2] or done.returncode}); see {folder / (name + '.log')}")
    return log


def figure(log, name):
    found = re.findall(rf"(?m)^(?:\w+\.)?{name}\s*=\s*(\S+)\s*$", log)
    if not found:
        sys.exit(f"ratio: the run printed no {name}")
    return float(found[-1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    whole = simulate("whole", deck("whole.spice", header, netlist), folder)
    code = figure(whole, "code")
    if figure(whole, "done") != 1 or code != int(code) or not 0 <= code <= 63:
        sys.exit(f"ratio: the calibration at 27 C did not finish with a code (code = {code})")
    print(f"code = {int(code)}")
    print(f"offset_mv = {figure(whole, 'offset_mv')}")
    held = simulate("ratio_dc", deck("ratio_dc.spice", header, netlist, f".param code={int(code)}"), folder)
    for name in ("v_m40_mv", "v_27_mv", "v_125_mv", "ratio"):
        print(f"{name} = {figure(held, name)}")


if __name__ == "__main__":
    main()
