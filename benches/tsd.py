#!/usr/bin/env python3
# ==============================================================================
# tsd.py
# Thermal-shutdown trip and release in kelvin of the sensor's own output
# ==============================================================================
"""The sensor's code, output and common mode at the corner (tsd_sensor.spice), then the comparator alone on
ramps of that output (tsd.spice). Two decks, so that the ramps' transient leaves the whole analog part out."""

import os
import re
from pathlib import Path

from netlist_runs import deck, fail, scalar, simulate

SENSOR  = ("code", "slope_mv_k", "vcm_mv")
RAMP_TO = {"ramp_lo_v": "dlo", "ramp_hi_v": "dhi", "ramp_step_v": "dstep", "ramp_cm_v": "vcm"}
RAMPS   = [f"{name}_{setting}" for setting in range(4)
           for name in ("trip_mv", "release_mv", "trip_c", "release_c")] + \
          ["trip_err_k", "hyst_min_k", "hyst_max_k", "idd_ua"]
# The comparator's deck draws its mismatch from a seed of its own, so that its devices do not repeat the draws of
# the sensor's first devices in the other deck.
SEED_OFFSET = 7919


def comparator_header(header):
    """The header with the seed moved by SEED_OFFSET."""
    seed = re.search(r"(?m)^\.option\s+seed=(\d+)", header)
    if seed is None:
        fail("the header sets no seed")
    return header[:seed.start(1)] + str(int(seed[1]) + SEED_OFFSET) + header[seed.end(1):]


def run(header, netlist, folder):
    """The sensor's log and the ramps' log."""
    sensor = simulate("tsd_sensor", deck("tsd_sensor.spice", header, netlist), folder)
    values = {name: scalar(sensor, name, "tsd_sensor") for name in (*SENSOR, *RAMP_TO)}
    params = " ".join(f"{RAMP_TO[name]}={values[name]:.9g}" for name in RAMP_TO)
    extra = f".param {params} slope={values['slope_mv_k']:.9g}"
    ramps = simulate("tsd", deck("tsd.spice", comparator_header(header), netlist, extra), folder)
    return sensor, ramps


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    sensor, ramps = run(header, netlist, folder)
    for name in SENSOR:
        print(f"{name} = {scalar(sensor, name, 'tsd_sensor'):.6g}")
    for name in RAMPS:
        print(f"{name} = {scalar(ramps, name, 'tsd'):.6g}")


if __name__ == "__main__":
    main()
