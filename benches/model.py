#!/usr/bin/env python3
# ==============================================================================
# model.py
# Model fitted from block runs, against transistors
# ==============================================================================

import math
import os
import re
from pathlib import Path

from netlist_runs import BENCHES, ROOT, column, deck, execute, fail, scalar, section, sections, simulate
import tsd

TEMPERATURES = (-40, 27, 125)
NAMES = ("m40", "27", "125")
BOLTZMANN_Q = 8.617333262e-5  # k/q, V/K
KELVIN = 273.15
RIG_CURRENT = 10e-6  # the loop deck's emitter resistance is kT/(q 10 uA)
CODES = 64
SETTINGS = 4


def thermal_voltage(temperature):
    return BOLTZMANN_Q * (temperature + KELVIN)


# ---- fit ---------------------------------------------------------------------------------------------------

def fit_pair(log):
    parts = sections(log, "at temp")
    pair = {}
    for temperature in TEMPERATURES:
        text = section(parts, str(temperature), "model_pair")
        pair[temperature] = {name: scalar(text, name, f"model_pair at {temperature} C") for name in (
            "dvbe_mv", "ie1_ua", "ie8_ua", "iref_ua", "re1_ohm", "re8_ohm", "ron_sp_ohm", "ron_sn_ohm")}
    typical = pair[27]
    current_ratio = typical["ie1_ua"] / typical["ie8_ua"]
    fit = {"current_ratio": current_ratio}
    for temperature, name in zip(TEMPERATURES, NAMES):
        ideal = thermal_voltage(temperature) * math.log(8 * current_ratio) * 1000
        fit[f"excess_{name}"] = pair[temperature]["dvbe_mv"] / ideal - 1
        fit[f"iref_{name}_ua"] = pair[temperature]["iref_ua"]
    re_mean = (typical["re1_ohm"] + typical["re8_ohm"]) / 2
    fit["emitter_n"] = re_mean * typical["iref_ua"] * 1e-6 / thermal_voltage(27)
    fit["ron_ohm"] = (typical["ron_sp_ohm"] + typical["ron_sn_ohm"]) / 2
    return fit


def fit_rfb(log, fit):
    r1p, r1n, r2p, r2n = (scalar(log, name, "model_rfb") for name in ("r1p_kohm", "r1n_kohm", "r2p_kohm", "r2n_kohm"))
    if min(r1p, r1n, r2p, r2n) <= 0:
        fail(f"model_rfb: a resistance is not positive ({r1p}, {r1n}, {r2p}, {r2n} kOhm)")
    fit["r1_ohm"] = (r1p + r1n) / 2 * 1000
    fit["r_ratio"] = (r2p / r1p + r2n / r1n) / 2


def fit_loop(log, fit, vdd):
    """Loop gain at each temperature from the chord gain: G = (R2/R1) R1 / (R1 + re + Ron) LG / (1 + LG)."""
    parts = sections(log, "at temp")
    for temperature, name in zip(TEMPERATURES, NAMES):
        text = section(parts, str(temperature), "model_loop")
        gain = scalar(text, "chord_gain", f"model_loop at {temperature} C")
        emitter = thermal_voltage(temperature) / RIG_CURRENT
        closed = gain / (fit["r_ratio"] * fit["r1_ohm"] / (fit["r1_ohm"] + emitter + fit["ron_ohm"]))
        if not 0 < closed < 1:
            fail(f"model_loop at {temperature} C: chord gain {gain} leaves no finite loop gain")
        fit[f"loop_gain_{name}"] = closed / (1 - closed)
        if temperature == 27:
            fit["vocm_shift_mv"] = scalar(text, "vocm_mv", "model_loop at 27 C") - vdd * 500


def noise_gain(fit, name):
    loop_gain = fit[f"loop_gain_{name}"]
    return (1 + fit["r_ratio"] * fit["r1_ohm"] / (fit["r1_ohm"] + fit["ron_ohm"])) * loop_gain / (1 + loop_gain)


def fit_dac(log):
    """The DAC's own deviation from its end-point line, and the half step, in steps."""
    parts = sections(log, "dac")
    current = column(section(parts, "half 0", "model_dac"), "dac_na", CODES, "model_dac")
    half = column(section(parts, "code 32", "model_dac"), "dac_half_na", 2, "model_dac")
    step = (current[0] - current[CODES - 1]) / (CODES - 1)
    if step <= 0:
        fail(f"model_dac: the current does not fall with the code (step {step} nA)")
    deviation = [(current[0] - current[code]) / step - code for code in range(CODES)]
    return deviation, (half[1] - half[0]) / step


def fit_trim(log, fit, deviation):
    """Offset and step at each temperature from codes 0 and 63, and the input pair's bow at 27 C."""
    parts = sections(log, "at temp")
    offset, step = {}, {}
    for temperature, name in zip(TEMPERATURES, NAMES):
        out = column(section(parts, str(temperature), "model_trim"), "vout_mv", 2, f"model_trim at {temperature} C")
        high, low = (value / noise_gain(fit, name) for value in out)
        offset[name] = (high + low) / 2
        step[name] = (high - low) / (CODES - 1) * 10 / fit[f"iref_{name}_ua"]
    if min(step.values()) <= 0:
        fail(f"model_trim: the output does not fall from code 0 to 63 (steps {step} mV)")
    fit["offset_mv"] = offset["27"]
    fit["step_mv"] = step["27"]
    for name in ("m40", "125"):
        fit[f"offset_drift_{name}_mv"] = offset[name] - offset["27"]
        fit[f"step_scale_{name}"] = step[name] / step["27"]

    # The input pair turns the DAC's current into volts along its own curve: an odd cubic about the mid code.
    out = column(section(parts, "27 codes 16 47", "model_trim"), "vout_mv", 2, "model_trim at codes 16 and 47")
    step_27 = fit["step_mv"] * fit["iref_27_ua"] / 10
    bows = []
    for code, value in zip((16, 47), out):
        measured = -(value / noise_gain(fit, "27") - fit["offset_mv"]) / step_27 - (code - 31.5)
        x = code - 31.5
        bows.append((measured - deviation[code]) / (x * (x * x - 31.5 ** 2)))
    bow = sum(bows) / len(bows)
    for code in range(CODES):
        x = code - 31.5
        fit[f"inl_{code:02d}_lsb"] = deviation[code] + bow * x * (x * x - 31.5 ** 2)


def fit_cmp(log, fit):
    fit["cmp_offset_mv"] = scalar(log, "cmp_offset_mv", "cmp")


def fit_noise(log, fit):
    fit["noise_mv"] = scalar(log, "noise_in_uv_est", "noise") / 1000


def fit_tsd(log, fit):
    """The comparator's trip and release for each setting, in mV differential, from the tsd bench's slow ramps."""
    for setting in range(SETTINGS):
        for name in ("trip", "release"):
            fit[f"tsd_{name}_{setting}_mv"] = scalar(log, f"{name}_mv_{setting}", "tsd")
        if fit[f"tsd_release_{setting}_mv"] >= fit[f"tsd_trip_{setting}_mv"]:
            fail(f"tsd: setting {setting} releases at or above its trip")


# ---- the model ---------------------------------------------------------------------------------------------

MODEL_VARIABLES = (
    "excess_m40", "excess_27", "excess_125", "current_ratio", "emitter_n", "ron_ohm", "r1_ohm", "r_ratio",
    "loop_gain_m40", "loop_gain_27", "loop_gain_125", "vocm_shift_mv", "offset_mv", "offset_drift_m40_mv",
    "offset_drift_125_mv", "step_mv", "step_scale_m40", "step_scale_125", "half_lsb", "cmp_offset_mv", "noise_mv",
)


def run_model(fit, vdd, folder):
    lines = [f"vdd = {vdd!r};"]
    lines += [f"iref_at[{index}] = {fit[f'iref_{name}_ua'] * 1e-6!r};" for index, name in enumerate(NAMES)]
    lines += [f"model.{name} = {fit[name]!r};" for name in MODEL_VARIABLES]
    lines += [f"model.inl_lsb[{code}] = {fit[f'inl_{code:02d}_lsb']!r};" for code in range(CODES)]
    for setting in range(SETTINGS):
        lines.append(f"model.trip_mv[{setting}] = {fit[f'tsd_trip_{setting}_mv']!r};")
        lines.append(f"model.release_mv[{setting}] = {fit[f'tsd_release_{setting}_mv']!r};")
    (folder / "model_fit.svh").write_text("\n".join(lines) + "\n")
    sources = [ROOT / "rtl" / "kaht_ctrl.sv", ROOT / "rtl" / "kaht_model.sv", BENCHES / "model_tb.sv"]
    build = execute(["iverilog", "-g2012", "-I", str(folder), "-o", "model.vvp", *map(str, sources)], folder)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        fail(f"iverilog failed; see {folder / 'iverilog.log'}")
    run = execute(["vvp", "-n", "model.vvp"], folder)
    log = run.stdout + run.stderr
    (folder / "model.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?im)^error", log):
        fail(f"the model's run failed; see {folder / 'model.log'}")
    code = scalar(log, "code", "the model")
    if code != int(code) or not 0 <= code <= CODES - 1:
        fail(f"the model's calibration gave no code ({code})")
    trips = [scalar(log, f"model_trip_c_{setting}", "the model") for setting in range(SETTINGS)]
    return int(code), [scalar(log, f"model_v_{name}_mv", "the model") for name in NAMES], trips


def trip_temperatures(outputs, levels):
    """Where the output, given at the settings' temperatures 10 K apart, reaches each setting's level: from the
    setting's own temperature along the local slope."""
    trips = []
    for setting, level in enumerate(levels):
        low = max(setting - 1, 0)
        slope = (outputs[low + 1] - outputs[low]) / 10
        if slope <= 0:
            fail(f"model_hot: the output does not rise from {95 + 10 * low} to {105 + 10 * low} C")
        trips.append(95 + 10 * setting + (level - outputs[setting]) / slope)
    return trips


def worst_error(model, transistors):
    return max(abs(m - t) for m, t in zip(model, transistors))


# ---- main --------------------------------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    # The calibration runs at 27 C: the comparator's and the noise's decks too, whatever the corner's temperature
    # (a reset in the control block goes back to the header's .temp, so the header itself is changed).
    if not re.search(r"(?m)^\.temp\s+\S+", header):
        fail("the header sets no temperature")
    header_27 = re.sub(r"(?m)^\.temp\s+\S+", ".temp 27", header)

    fit = fit_pair(simulate("model_pair", deck("model_pair.spice", header, netlist), folder))
    fit_rfb(simulate("model_rfb", deck("model_rfb.spice", header, netlist), folder), fit)
    fit_loop(simulate("model_loop", deck("model_loop.spice", header, netlist), folder), fit, vdd)
    deviation, fit["half_lsb"] = fit_dac(simulate("model_dac", deck("model_dac.spice", header, netlist), folder))
    fit_trim(simulate("model_trim", deck("model_trim.spice", header, netlist), folder), fit, deviation)
    fit_cmp(simulate("cmp", deck("cmp.spice", header_27, netlist), folder), fit)
    fit_noise(simulate("noise", deck("noise.spice", header_27, netlist), folder), fit)
    _, ramps = tsd.run(header, netlist, folder)
    fit_tsd(ramps, fit)
    for name in sorted(fit):
        print(f"fit_{name} = {fit[name]:.9g}")

    code, model, model_trips = run_model(fit, vdd, folder)
    held = simulate("ratio_dc", deck("ratio_dc.spice", header, netlist, f".param code={code}"), folder)
    transistors = [scalar(held, name, "ratio_dc") for name in ("v_m40_mv", "v_27_mv", "v_125_mv")]
    print(f"code = {code}")
    for name, value in zip(NAMES, model):
        print(f"model_v_{name}_mv = {value:.6f}")
    for name, value in zip(NAMES, transistors):
        print(f"tr_v_{name}_mv = {value:.6f}")
    print(f"err_mv = {worst_error(model, transistors):.6f}")

    # The transistors' trip temperature, where the sensor's output with the code held reaches the comparator's
    # trip level from the ramps, against the model's, where its own output reaches the fitted level as the die
    # warms. The tsd bench's own conversion, the ramp's level over the sensor's slope at the corner's
    # temperature, is printed beside it.
    hot = sections(simulate("model_hot", deck("model_hot.spice", header, netlist, f".param code={code}"), folder),
                   "at temp")
    outputs = [scalar(section(hot, str(95 + 10 * setting), "model_hot"), "v_mv", "model_hot")
               for setting in range(SETTINGS)]
    transistor_trips = trip_temperatures(outputs, [fit[f"tsd_trip_{setting}_mv"] for setting in range(SETTINGS)])
    for setting in range(SETTINGS):
        print(f"model_trip_c_{setting} = {model_trips[setting]:.4f}")
        print(f"tr_trip_c_{setting} = {transistor_trips[setting]:.4f}")
        print(f"ramp_trip_c_{setting} = {scalar(ramps, f'trip_c_{setting}', 'tsd'):.4f}")
    print(f"tsd_err_k = {worst_error(model_trips, transistor_trips):.4f}")


if __name__ == "__main__":
    main()
