# ==============================================================================
# test_bench_scripts.py
# Measurements of the ratio and model benches
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import model  # noqa: E402
import netlist_runs  # noqa: E402
import probed  # noqa: E402
import ratio  # noqa: E402

CASES = Path(__file__).parent / "cases"
KT_Q_27 = 8.617333262e-5 * 300.15


def case(name):
    return (CASES / name).read_text()


# ---- decks and runs ----------------------------------------------------------------------------------------

def test_deck_puts_the_netlist_once_in_place_of_the_cells():
    lines = netlist_runs.deck("cmp.spice", ".temp 27\n", "/run/cells.spice").split("\n")
    assert lines[0] == (BENCHES / "cmp.spice").read_text().split("\n")[0]
    assert lines[1] == ".temp 27"
    assert lines.count('.include "/run/cells.spice"') == 1
    assert lines.count(f'.include "{netlist_runs.ROOT / "cells" / "kaht_analog.spice"}"') == 1
    assert not [line for line in lines if "../cells/" in line]
    assert f'.include "{BENCHES / "iref.spice"}"' in lines


def test_deck_reads_in_a_rig_that_names_the_root():
    text = netlist_runs.deck("whole.spice", "", "/run/cells.spice")
    assert "$ROOT" not in text
    assert f'simulation="{netlist_runs.ROOT}/build/rtl/kaht_ctrl_cosim.so"' in text
    assert not [line for line in text.split("\n") if line.startswith(".include") and "whole_rig" in line]
    assert f'.include "{BENCHES / "adc_load.spice"}"' in text.split("\n")
    assert text.count('.include "/run/cells.spice"') == 1


def test_deck_keeps_the_files_of_cells_that_the_netlist_lacks():
    lines = netlist_runs.deck("amp.spice", "", "/run/cells.spice", kept=["kaht_cmp.spice"]).split("\n")
    assert f'.include "{netlist_runs.ROOT / "cells" / "kaht_cmp.spice"}"' in lines
    assert lines.count('.include "/run/cells.spice"') == 1
    assert not [line for line in lines if "../cells/" in line]


def test_deck_sets_extra_parameters_just_before_control():
    lines = netlist_runs.deck("ratio_dc.spice", "", "/run/cells.spice", ".param code=17").split("\n")
    assert lines[lines.index(".control") - 1] == ".param code=17"


TINY = """tiny
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
let i_ma = -1000 * i(v1)
{line}
print i_ma
.endc
.end
"""


def test_simulate_returns_the_log(tmp_path):
    log = netlist_runs.simulate("tiny", TINY.format(line=""), tmp_path)
    assert netlist_runs.scalar(log, "i_ma", "tiny") == pytest.approx(1.0, rel=1e-6)
    assert (tmp_path / "tiny.log").read_text() == log


def test_simulate_fails_on_an_error_line(tmp_path):
    with pytest.raises(SystemExit, match="ngspice failed in tiny"):
        netlist_runs.simulate("tiny", TINY.format(line="let x = nosuch * 2"), tmp_path)


def test_simulate_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit, match="ngspice could not run"):
        netlist_runs.simulate("tiny", TINY.format(line=""), tmp_path)


@pytest.mark.parametrize("name", ["ratio_dc.log", "model_trim.log", "model_rfb.log"])
def test_a_clean_log_has_no_error_line(name):
    assert not [line for line in case(name).split("\n") if netlist_runs.ERROR.search(line)]


def test_gmin_fallback_is_not_an_error(tmp_path, monkeypatch):
    fallback = "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    monkeypatch.setattr(netlist_runs, "execute", lambda command, folder: subprocess.CompletedProcess(command, 0, fallback, ""))
    assert "completed" in netlist_runs.simulate("tiny", "", tmp_path)


def test_source_stepping_failure_is_an_error(tmp_path, monkeypatch):
    failure = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed\n"
    monkeypatch.setattr(netlist_runs, "execute", lambda command, folder: subprocess.CompletedProcess(command, 0, failure, ""))
    with pytest.raises(SystemExit, match="source stepping failed"):
        netlist_runs.simulate("tiny", "", tmp_path)


# ---- readers -----------------------------------------------------------------------------------------------

def test_sections_are_keyed_by_the_rest_of_the_marker_line():
    parts = netlist_runs.sections("head\nat temp -40\nx = 1\nat temp 27 codes 16 47\nx = 2\n", "at temp")
    assert sorted(parts) == ["-40", "27 codes 16 47"]
    assert netlist_runs.scalar(parts["27 codes 16 47"], "x", "test") == 2


def test_missing_section_fails():
    parts = netlist_runs.sections(case("model_loop.log"), "at temp")
    with pytest.raises(SystemExit, match="no section '85'"):
        netlist_runs.section(parts, "85", "model_loop")


def test_scalar_takes_the_last_value_with_or_without_a_plot_prefix():
    assert netlist_runs.scalar("x = 1\nx = 2\n", "x", "test") == 2
    assert netlist_runs.scalar("op3.x = -4.5e-01\n", "x", "test") == -0.45


@pytest.mark.parametrize("text", ["y = 1\n", "x = nan\n", "x = 4.2e+01x\n", "x_mv = 1\n"])
def test_missing_or_garbled_scalar_fails(text):
    with pytest.raises(SystemExit, match="test"):
        netlist_runs.scalar(text, "x", "test")


def dac_half_0():
    return netlist_runs.sections(case("model_dac.log"), "dac")["half 0"]


def test_column_reads_across_a_page_break():
    current = netlist_runs.column(dac_half_0(), "dac_na", 64, "model_dac")
    assert current[54] == 5040 - 160 * 54
    assert current[55] == 5040 - 160 * 55


def test_short_column_fails():
    text = dac_half_0().replace("40\t4.0000000000e+01\t-1.360000000e+03\t\n", "")
    with pytest.raises(SystemExit, match="dac_na has 63 of 64 values"):
        netlist_runs.column(text, "dac_na", 64, "model_dac")


def test_garbled_column_fails():
    text = dac_half_0().replace("-1.360000000e+03", "-1.36000000-e+03")
    with pytest.raises(SystemExit, match="model_dac"):
        netlist_runs.column(text, "dac_na", 64, "model_dac")


def test_column_of_another_vector_fails():
    with pytest.raises(SystemExit, match="printed no dac_half_na"):
        netlist_runs.column(dac_half_0(), "dac_half_na", 2, "model_dac")


# ---- model fit ---------------------------------------------------------------------------------------------

# The cases were made from known answers. model_pair.log holds an excess of 0.018, 0.020 and 0.024 over
# kT/q ln(8 x 10.1 / 10.0) at -40, 27 and 125 C, and model_loop.log loop gains of 400, 300 and 200 behind
# R2/R1 = 10, R1 = 1 MOhm and Ron = 170 Ohm. model_dac.log holds 5040 - 160 code nA, with code 32 moved down
# by 40 nA (a quarter step) and a half step of 88 nA. model_rfb.log holds R1 of 1000 and 1010 kOhm and R2 of
# 10000 and 10300 kOhm on the p and n sides. model_trim.log holds, behind the same loop and the pair's
# reference currents, an offset of 0.50, 0.80 and 1.30 mV at -40, 27 and 125 C, a step of 0.36 mV at 10 uA
# scaled by 0.97 and 1.11 at -40 and 125 C, and at codes 16 and 47 the deviations of TRIM_DEVIATION plus a bow
# of 3e-6 (x^3 - 31.5^2 x) steps, x = code - 31.5.

def test_pair_gives_the_excess_at_each_temperature():
    fit = model.fit_pair(case("model_pair.log"))
    assert fit["excess_m40"] == pytest.approx(0.018, abs=1e-9)
    assert fit["excess_27"] == pytest.approx(0.020, abs=1e-9)
    assert fit["excess_125"] == pytest.approx(0.024, abs=1e-9)


def test_pair_takes_the_current_ratio_e1_over_e8_at_27():
    fit = model.fit_pair(case("model_pair.log"))
    assert fit["current_ratio"] == pytest.approx(1.01, rel=1e-12)


def test_pair_gives_emitter_ideality_switch_and_reference_at_27():
    fit = model.fit_pair(case("model_pair.log"))
    # by hand: re 2630 Ohm, the mean of 2650 and 2610, at 10.07 uA
    assert fit["emitter_n"] == pytest.approx(2630 * 10.07e-6 / KT_Q_27, rel=1e-12)
    assert fit["ron_ohm"] == pytest.approx(170.0, rel=1e-12)
    assert [fit[f"iref_{name}_ua"] for name in model.NAMES] == pytest.approx([10.35, 10.07, 9.50], rel=1e-12)


PAIR_FAULTS = [
    ("at temp 125", "at temp 85"),
    ("ron_sn_ohm = 1.6250000000e+02\n", ""),
    ("re8_ohm = 2.6100000000e+03", "re8_ohm = nan"),
    ("dvbe_mv = 5.5122805035e+01", "dvbe_mv = 5.5122805035e+01mV"),
]


@pytest.mark.parametrize("old,new", PAIR_FAULTS)
def test_pair_with_a_missing_or_garbled_figure_fails(old, new):
    text = case("model_pair.log")
    assert old in text
    with pytest.raises(SystemExit, match="model_pair"):
        model.fit_pair(text.replace(old, new))


def loop_fit():
    return {"r_ratio": 10.0, "r1_ohm": 1e6, "ron_ohm": 170.0}


def test_loop_gain_returns_from_the_chord_gain():
    fit = loop_fit()
    model.fit_loop(case("model_loop.log"), fit, 1.8)
    assert fit["loop_gain_m40"] == pytest.approx(400, rel=1e-6)
    assert fit["loop_gain_27"] == pytest.approx(300, rel=1e-6)
    assert fit["loop_gain_125"] == pytest.approx(200, rel=1e-6)


def test_loop_common_mode_shift_is_from_mid_supply_at_27():
    fit = loop_fit()
    model.fit_loop(case("model_loop.log"), fit, 1.8)
    assert fit["vocm_shift_mv"] == pytest.approx(899.47 - 900, abs=1e-9)


def test_chord_gain_beyond_the_open_chain_fails():
    fit = loop_fit()
    fit["r_ratio"] = 9.9
    with pytest.raises(SystemExit, match="no finite loop gain"):
        model.fit_loop(case("model_loop.log"), fit, 1.8)


def test_loop_with_a_missing_temperature_fails():
    with pytest.raises(SystemExit, match="no section '-40'"):
        model.fit_loop(case("model_loop.log").replace("at temp -40", "at temp -45"), loop_fit(), 1.8)


def test_dac_gives_the_moved_code_its_deviation_and_the_half_step():
    deviation, half = model.fit_dac(case("model_dac.log"))
    assert deviation[32] == pytest.approx(0.25, abs=1e-9)
    assert max(abs(value) for code, value in enumerate(deviation) if code != 32) < 1e-9
    assert half == pytest.approx(0.55, abs=1e-9)


def test_dac_without_its_half_step_fails():
    with pytest.raises(SystemExit, match="no section 'code 32'"):
        model.fit_dac(case("model_dac.log").replace("dac code 32", "dac code 31"))


def test_dac_current_that_does_not_fall_with_the_code_fails():
    text = case("model_dac.log").replace("\t5.0400000000e+03\t", "\t-5.040000000e+03\t")
    with pytest.raises(SystemExit, match="does not fall"):
        model.fit_dac(text)


def test_noise_gain_is_the_closed_loop_gain_with_ron_and_without_re():
    fit = loop_fit()
    fit.update(loop_gain_m40=400.0, loop_gain_27=300.0, loop_gain_125=200.0)
    # by hand: (1 + 10 x 1e6 / (1e6 + 170)) LG / (1 + LG)
    assert model.noise_gain(fit, "m40") == pytest.approx(10.970873106, rel=1e-9)
    assert model.noise_gain(fit, "27") == pytest.approx(10.961761085, rel=1e-9)
    assert model.noise_gain(fit, "125") == pytest.approx(10.943582377, rel=1e-9)
    fit["ron_ohm"] = 0.0
    assert model.noise_gain(fit, "27") == pytest.approx(11 * 300 / 301, rel=1e-12)


def test_rfb_gives_r1_and_the_ratio_of_each_side():
    fit = {}
    model.fit_rfb(case("model_rfb.log"), fit)
    assert fit["r1_ohm"] == pytest.approx(1005e3, rel=1e-12)
    # R2p over R1p and R2n over R1n: across the sides the mean would be 10.100495
    assert fit["r_ratio"] == pytest.approx((10 + 10300 / 1010) / 2, rel=1e-9)


RFB_FAULTS = [
    ("r1p_kohm = 1.0000000000e+03", "r1p_kohm = -1.000000000e+03"),
    ("r1n_kohm = 1.0100000000e+03", "r1n_kohm = 0.0000000000e+00"),
    ("r2p_kohm = 1.0000000000e+04", "r2p_kohm = -1.000000000e+04"),
    ("r2n_kohm = 1.0300000000e+04", "r2n_kohm = -1.030000000e+04"),
]


@pytest.mark.parametrize("old,new", RFB_FAULTS)
def test_rfb_resistance_that_is_not_positive_fails(old, new):
    text = case("model_rfb.log")
    assert old in text
    with pytest.raises(SystemExit, match="a resistance is not positive"):
        model.fit_rfb(text.replace(old, new), {})


@pytest.mark.parametrize("old,new", [("r2n_kohm = 1.0300000000e+04\n", ""), ("1.0100000000e+03", "nan")])
def test_rfb_with_a_missing_or_garbled_figure_fails(old, new):
    text = case("model_rfb.log")
    assert old in text
    with pytest.raises(SystemExit, match="model_rfb"):
        model.fit_rfb(text.replace(old, new), {})


TRIM_DEVIATION = [0.0] * 64
TRIM_DEVIATION[5], TRIM_DEVIATION[16], TRIM_DEVIATION[32], TRIM_DEVIATION[47] = 0.02, 0.04, 0.25, -0.01


def trim_fit():
    fit = loop_fit()
    fit.update(loop_gain_m40=400.0, loop_gain_27=300.0, loop_gain_125=200.0)
    fit.update(iref_m40_ua=10.35, iref_27_ua=10.07, iref_125_ua=9.50)
    return fit


def fitted_trim(text=None):
    fit = trim_fit()
    model.fit_trim(text or case("model_trim.log"), fit, TRIM_DEVIATION)
    return fit


def test_trim_gives_the_offset_and_the_step_at_10_ua_at_27():
    fit = fitted_trim()
    assert fit["offset_mv"] == pytest.approx(0.80, abs=1e-7)
    assert fit["step_mv"] == pytest.approx(0.36, rel=1e-8)


def test_trim_gives_the_step_scale_and_offset_drift_at_m40_and_125():
    fit = fitted_trim()
    assert fit["step_scale_m40"] == pytest.approx(0.97, rel=1e-8)
    assert fit["step_scale_125"] == pytest.approx(1.11, rel=1e-8)
    assert fit["offset_drift_m40_mv"] == pytest.approx(-0.30, abs=1e-7)
    assert fit["offset_drift_125_mv"] == pytest.approx(0.50, abs=1e-7)


# by hand: x (x^2 - 31.5^2) is 7685 at code 5, 11656 at code 16 and 496 at code 31, and of the other sign at
# codes 58, 47 and 32
TRIM_INL = {
    0: 0.0, 5: 0.043055, 16: 0.074968, 31: 0.001488, 32: 0.248512, 47: -0.044968, 58: -0.023055, 63: 0.0,
}


def test_trim_gives_the_deviation_plus_the_bow_at_each_code():
    fit = fitted_trim()
    assert {code: fit[f"inl_{code:02d}_lsb"] for code in TRIM_INL} == pytest.approx(TRIM_INL, abs=1e-8)


def test_trim_bow_is_odd_about_the_mid_code():
    fit = fitted_trim()
    for code in range(32):
        bow = fit[f"inl_{code:02d}_lsb"] - TRIM_DEVIATION[code]
        mirror = fit[f"inl_{63 - code:02d}_lsb"] - TRIM_DEVIATION[63 - code]
        assert bow == pytest.approx(-mirror, abs=1e-12)
    assert fit["inl_16_lsb"] - TRIM_DEVIATION[16] == pytest.approx(3e-6 * 11656, rel=1e-6)


def test_trim_bow_is_the_mean_of_codes_16_and_47():
    # code 47 moved to a bow of 5e-6: the mean is 4e-6
    text = case("model_trim.log")
    assert "\t-5.264668795e+01\t" in text
    fit = fitted_trim(text.replace("\t-5.264668795e+01\t", "\t-5.255404938e+01\t"))
    assert fit["inl_16_lsb"] == pytest.approx(0.04 + 4e-6 * 11656, abs=1e-8)
    assert fit["inl_47_lsb"] == pytest.approx(-0.01 - 4e-6 * 11656, abs=1e-8)


TRIM_FAULTS = [
    ("at temp 125", "at temp 85", "no section '125'"),
    ("at temp 27 codes 16 47", "at temp 27 codes 15 48", "no section '27 codes 16 47'"),
    ("1\t6.3000000000e+01\t-1.164071064e+02\t\n", "", "at 27 C: vout_mv has 1 of 2 values"),
    ("1\t4.7000000000e+01\t-5.264668795e+01\t\n", "", "codes 16 and 47: vout_mv has 1 of 2 values"),
    ("\t-1.194156828e+02\t", "\t-nan\t", r"at -40 C: vout_mv\[1\] is -nan"),
]


@pytest.mark.parametrize("old,new,message", TRIM_FAULTS)
def test_trim_with_a_missing_section_or_a_short_column_fails(old, new, message):
    text = case("model_trim.log")
    assert old in text
    with pytest.raises(SystemExit, match=message):
        fitted_trim(text.replace(old, new))


def test_trim_whose_output_rises_with_the_code_fails():
    text = case("model_trim.log")
    swapped = text.replace("0\t0.0000000000e+00\t1.3038655590e+02", "0\t0.0000000000e+00\t-1.194156828e+02", 1)
    swapped = swapped.replace("1\t6.3000000000e+01\t-1.194156828e+02", "1\t6.3000000000e+01\t1.3038655590e+02", 1)
    assert swapped != text
    with pytest.raises(SystemExit, match="does not fall"):
        fitted_trim(swapped)


# ---- model against transistors -----------------------------------------------------------------------------

MODEL_MV = (422.4, 545.0, 725.1)
TRANSISTORS_MV = (422.2, 545.7, 725.0)  # differences +0.2, -0.7 and +0.1 mV


def test_worst_error_is_the_largest_magnitude_in_either_sign():
    assert model.worst_error(MODEL_MV, TRANSISTORS_MV) == pytest.approx(0.7, abs=1e-9)
    assert model.worst_error(TRANSISTORS_MV, MODEL_MV) == pytest.approx(0.7, abs=1e-9)


def test_worst_error_in_both_orders():
    assert model.worst_error(MODEL_MV[::-1], TRANSISTORS_MV[::-1]) == pytest.approx(0.7, abs=1e-9)
    assert model.worst_error((1.0, 2.0), (1.3, 2.1)) == pytest.approx(0.3, abs=1e-9)
    assert model.worst_error((2.0, 1.0), (2.1, 1.3)) == pytest.approx(0.3, abs=1e-9)


# ---- ratio -------------------------------------------------------------------------------------------------

def test_ratio_reads_the_held_outputs():
    log = case("ratio_dc.log")
    assert netlist_runs.scalar(log, "v_m40_mv", "ratio_dc") == 422.41306493
    assert netlist_runs.scalar(log, "v_125_mv", "ratio_dc") == 725.22066588
    assert netlist_runs.scalar(log, "ratio", "ratio_dc") == 1.7168518829


def test_ratio_missing_figure_fails():
    text = case("ratio_dc.log").replace("ratio = 1.7168518829e+00\n", "")
    with pytest.raises(SystemExit, match="ratio_dc printed no ratio"):
        netlist_runs.scalar(text, "ratio", "ratio_dc")


def test_found_code_is_read_after_the_search():
    # the operating-point listing above the measures also holds a done of 0, which must not be read
    assert ratio.found_code(case("whole_end.log")) == 32


CODE_FAULTS = [
    ("done = 1.0000000000e+00", "done = 0.0000000000e+00"),
    ("code = 3.2000000000e+01", "code = 3.1500000000e+01"),
    ("code = 3.2000000000e+01", "code = 6.4000000000e+01"),
    ("code = 3.2000000000e+01", "code = -1.000000000e+00"),
    ("code = 3.2000000000e+01\n", ""),
]


@pytest.mark.parametrize("old,new", CODE_FAULTS)
def test_unfinished_or_missing_code_fails(old, new):
    text = case("whole_end.log")
    assert old in text
    with pytest.raises(SystemExit, match="did not finish with a code|printed no code"):
        ratio.found_code(text.replace(old, new))


def test_trip_temperature_follows_the_local_slope():
    outputs = [670.0, 688.0, 706.0, 724.0]
    trips = model.trip_temperatures(outputs, [670.0 - 0.9, 688.0, 706.0 + 1.8, 724.0])
    assert trips == pytest.approx([94.5, 105.0, 116.0, 125.0])


def test_trip_temperature_of_a_falling_output_fails():
    with pytest.raises(SystemExit, match="does not rise"):
        model.trip_temperatures([670.0, 660.0, 706.0, 724.0], [670.0, 688.0, 706.0, 724.0])


# ---- device probes on the sign-off netlist -----------------------------------------------------------------

SCHEMATIC = """.subckt core a b vdd vss
xm1 a g s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2
xm2 b g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
.ends core
"""
DRAWN = """.subckt core a b vdd vss
X0 a g s vss sky130_fd_pr__nfet_01v8 w=2 l=1
X1 s g a vss sky130_fd_pr__nfet_01v8 w=2 l=1
X2 b g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Cw0 a vss 1f
.ends core
"""


def drawn_fingers():
    return probed.fingers(probed.devices(DRAWN, "core"), probed.devices(SCHEMATIC, "core"))


def test_fingers_are_found_with_their_orientation():
    assert drawn_fingers() == {"xm1": [("x0", 1), ("x1", -1)], "xm2": [("x2", 1)]}


def test_a_device_that_keeps_its_name_is_its_own_finger():
    assert probed.fingers(probed.devices(SCHEMATIC, "core"), probed.devices(SCHEMATIC, "core"))["xm1"] == [("xm1", 1)]


def test_a_device_missing_from_the_netlist_fails():
    with pytest.raises(SystemExit, match="no instance of xm1"):
        probed.fingers(probed.devices(DRAWN.replace("X1 s g a", "X1 s g b").replace("X0 a g s", "X0 b g s"), "core"),
                       probed.devices(SCHEMATIC, "core"))


def test_probes_are_summed_or_averaged_over_the_fingers():
    text = probed.moved("let g = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]\n"
                        "let v = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds]\n"
                        "save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]", "xdut", drawn_fingers())
    gm, vds, save = text.split("\n")
    assert gm == ("let g = (1 * @m.xdut.x0.msky130_fd_pr__nfet_01v8[gm] + 1 * @m.xdut.x1.msky130_fd_pr__nfet_01v8[gm])")
    assert vds == ("let v = ((1 * @m.xdut.x0.msky130_fd_pr__nfet_01v8[vds] + -1 * @m.xdut.x1.msky130_fd_pr__nfet_01v8[vds]) / 2)")
    assert save == "save @m.xdut.x0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.x1.msky130_fd_pr__nfet_01v8[vdsat]"


def test_a_probe_of_an_unknown_parameter_fails():
    with pytest.raises(SystemExit, match="neither summed nor averaged"):
        probed.moved("let c = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgg]", "xdut", drawn_fingers())
