#!/usr/bin/env python3
# ==============================================================================
# probed.py
# A deck's device probes moved onto the sign-off netlist
# ==============================================================================

import os
import re
import sys
from pathlib import Path

from netlist_runs import LEVELS, ROOT, deck, fail, simulate

# Parameters that add over parallel fingers, and those that flip with a finger drawn drain for source (ngspice
# gives id as the channel's current, whichever way the finger lies)
SUMMED  = {"id", "gm", "gds"}
SIGNED  = {"vds"}
AVERAGE = {"vds", "vdsat", "vth"}
FIGURE  = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s*$")


def devices(text, cell):
    """{name: (d, g, s, b, model)} of the transistors in one subcircuit of a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text)
    if match is None:
        fail(f"no subcircuit {cell} in the netlist")
    found = {}
    for line in match[1].split("\n"):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and "fet" in words[5]:
            found[words[0].lower()] = (*(word.lower() for word in words[1:5]), words[5].lower())
    return found


def fingers(drawn, wanted):
    """Each schematic device's instances in the netlist as {name: [(instance, sign)]}; the sign is -1 where an
    instance has the schematic's drain as its source."""
    found = {}
    for name, (d, g, s, b, model) in wanted.items():
        if name in drawn and drawn[name] == (d, g, s, b, model):
            found[name] = [(name, 1)]
            continue
        found[name] = [(other, 1 if (od, os_) == (d, s) else -1) for other, (od, og, os_, ob, omodel) in sorted(drawn.items())
                       if (og, ob, omodel) == (g, b, model) and {od, os_} == {d, s}]
        if not found[name]:
            fail(f"no instance of {name} ({d} {g} {s} {b} {model}) in the netlist")
    return found


def moved(text, path, found):
    """The deck with each probe @m.PATH.NAME.MODEL[PARAMETER] written over NAME's instances."""
    probe = re.compile(rf"@m\.{re.escape(path)}\.(\w+)\.(\w+)\[(\w+)\]", re.IGNORECASE)

    def one(instance, model, parameter):
        return f"@m.{path}.{instance}.{model}[{parameter}]"

    def expression(match):
        name, model, parameter = match[1].lower(), match[2], match[3].lower()
        if name not in found:
            fail(f"a probe names {name}, which the schematic lacks")
        if parameter not in SUMMED | AVERAGE:
            fail(f"a probe reads {parameter}, which is neither summed nor averaged over fingers")
        terms = [f"{sign if parameter in SIGNED else 1} * {one(instance, model, parameter)}" for instance, sign in found[name]]
        total = " + ".join(terms)
        return f"({total})" if parameter in SUMMED else f"(({total}) / {len(terms)})"

    lines = []
    for line in text.split("\n"):
        if line.lstrip().lower().startswith("save"):
            line = probe.sub(lambda match: " ".join(one(instance, match[2], match[3]) for instance, _ in found[match[1].lower()]), line)
        else:
            line = probe.sub(expression, line)
        lines.append(line)
    return "\n".join(lines)


def main():
    if len(sys.argv) != 4:
        fail("usage: probed.py DECK CELL PATH (e.g. amp.spice kaht_amp_core xdut.xcore)")
    name, cell, path = sys.argv[1:]
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = Path(netlist).read_text()
    defined = {word.lower() for word in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    kept = [file.name for file in (ROOT / "cells").glob("kaht_*.spice") if file.stem not in defined and file.name not in LEVELS]
    found = fingers(devices(text, cell), devices((ROOT / "cells" / f"{cell}.spice").read_text(), cell))
    log = simulate(Path(name).stem, moved(deck(name, header, netlist, kept=kept), path, found), folder)
    figures = FIGURE.findall(log)
    if not figures:
        fail(f"{name} printed no figure")
    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
