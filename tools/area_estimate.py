#!/usr/bin/env python3
# ==============================================================================
# area_estimate.py
# Footprint estimate of the blocks not yet drawn
# ==============================================================================
"""Estimates the area of a subcircuit that has no layout from its hand-written netlist.

Usage: python3 tools/area_estimate.py CELL [CELL ...]   (cells/CELL.spice, and cells/kaht_analog.spice)

Each device gets a footprint: a MOS its fingers with their diffusion and contact ends, a res_high_po its body
at the drawn kaht_rfb's pitch, a MIM capacitor its plate with the rule's margin, a kit cell its LEF size. The
blocks' subcircuits are expanded instance by instance. Resistors and PNPs are taken at the drawn core's
density, which holds their wiring; MOS devices, capacitors and kit cells are multiplied by ROUTING for the wires
and guard rings of a hand-drawn analog block. The result is an estimate and is printed as one."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROUTING = 2.0

# ---- footprints (um) --------------------------------------------------------------------------------------
MOS_END = 0.8            # source or drain strip with its contacts, beside each finger
MOS_SIDE = 1.0           # well and diffusion margin across the fingers
RES_PITCH = 0.95         # kaht_rfb as drawn: 21284 um^2 over its 92 units' 22418 um of body and heads
RES_HEADS = 4.0          # the two contact heads of a res_high_po unit
MIM_MARGIN = 2.0         # capm enclosure and spacing to the next plate
PNP_PITCH = 6.44         # the kit's fixed pnp_05v5_W3p40L3p40 cell
KIT_CELLS = {"sky130_fd_sc_hd__buf_1": 1.38 * 2.72, "sky130_fd_sc_hd__buf_2": 1.84 * 2.72,
             "sky130_fd_sc_hd__inv_1": 1.38 * 2.72, "sky130_fd_sc_hd__and2_1": 2.30 * 2.72}


class AreaError(Exception):
    pass


def parse(text):
    """Subcircuits of a netlist: name -> list of (model or subcircuit, parameters)."""
    cells, open_cells = {}, []
    lines = re.sub(r"\n\+", " ", text).split("\n")
    for line in lines:
        words = line.split("*", 1)[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            open_cells.append(words[1])
            cells[words[1]] = []
        elif head == ".ends":
            if not open_cells:
                raise AreaError(f"an .ends without a .subckt: {line.strip()}")
            open_cells.pop()
        elif head.startswith("x") and open_cells:
            current = open_cells[-1]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise AreaError(f"an instance without a model or subcircuit: {line.strip()}")
            cells[current].append((names[-1], {key.lower(): value for key, value in params.items()}))
    return cells


def number(params, key, model):
    if key not in params:
        raise AreaError(f"{model} has no {key}")
    try:
        return float(params[key])
    except ValueError:
        raise AreaError(f"{model}: {key}={params[key]} is not a number") from None


def footprint(model, params):
    """One device's estimated area in um^2 with its wiring, or None where model is not a kit device."""
    if re.match(r"sky130_fd_pr__[np]fet_", model):
        width, length = number(params, "w", model), number(params, "l", model)
        fingers = number(params, "nf", model) if "nf" in params else 1.0
        return ROUTING * (width / fingers + 2 * MOS_SIDE) * (fingers * (length + MOS_END) + MOS_END)
    if model.startswith("sky130_fd_pr__res_high_po"):
        return RES_PITCH * (number(params, "l", model) + RES_HEADS)
    if model.startswith("sky130_fd_pr__cap_mim"):
        return ROUTING * (number(params, "w", model) + MIM_MARGIN) * (number(params, "l", model) + MIM_MARGIN)
    if model.startswith("sky130_fd_pr__pnp_05v5"):
        return PNP_PITCH * PNP_PITCH
    if model in KIT_CELLS:
        return ROUTING * KIT_CELLS[model]
    return None


def area(cells, name, seen=()):
    """The estimated area of subcircuit name, with every instance expanded."""
    if name in seen:
        raise AreaError(f"{name} instantiates itself")
    if name not in cells:
        raise AreaError(f"no subcircuit {name}")
    total = 0.0
    for model, params in cells[name]:
        device = footprint(model, params)
        if device is None:
            if "m" in params:
                raise AreaError(f"{model} in {name} has m=, which this estimate does not expand")
            device = area(cells, model, seen + (name,))
        total += device
    return total


def main(names):
    if not names:
        sys.exit("usage: area_estimate.py CELL [CELL ...]")
    text = "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)
    cells = parse(text + (ROOT / "cells" / "kaht_analog.spice").read_text())
    try:
        for name in names + ["kaht_io"]:
            print(f"{name}_estimate_um2 = {area(cells, name):.0f}")
    except AreaError as error:
        sys.exit(f"area_estimate: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
