# ==============================================================================
# test_datasheet_tables.py
# Datasheet's temperature error against hand-computed runs
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from datasheet_tables import DatasheetError, kelvin, run_figures  # noqa: E402

RUNS = Path(__file__).parent / "cases" / "datasheet"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


@pytest.fixture
def spread(tmp_path):
    """make function-mc's folder: each corner's nominal from the case runs, and tt's two samples at every corner."""
    folder = tmp_path / "function_mc"
    for corner in CORNERS:
        whole = folder / corner / "spec" / "whole"
        shutil.copytree(RUNS / "spec" / "whole" / corner, whole / corner)
        for sample in (1, 2):
            shutil.copytree(RUNS / "spec" / "whole" / f"tt_sample_{sample}", whole / f"{corner}_sample_{sample}")
    (folder / "stamp").write_text("commit=commit 0000000\nsamples=2\n")
    return folder


def cells(lines, first):
    row = next(line for line in lines if line.startswith(f"| {first} |"))
    return [cell.strip() for cell in row.strip("|").split("|")]


def test_error_in_kelvin_at_each_corner(spread):
    lines = kelvin(RUNS, "the test's runs", spread)
    # nominal 1.0% of 300.15 K; samples 0.5 and 1.5%: mean 1.0, sigma 0.7071
    assert cells(lines, "tt, 1.8 V")[2:7] == ["1.000", "1.000", "0.707", "1.500", "2 of 2"]
    # mean + 3 sigma 3.121%; a normal fit's share above 2.32%: 1 - Phi(1.32 / 0.7071) = 3.10%
    assert cells(lines, "tt, 1.8 V")[7:9] == ["3.121", "3.10"]
    assert cells(lines, "tt, 1.8 V")[9:] == ["3.00", "3.00", "2.12", "1.50 .. 4.50"]
    # nominal -0.5% of 233.15 K
    assert cells(lines, "ss, 1.62 V")[2] == "-0.500"
    assert cells(lines, "ss, 1.62 V")[9] == "-1.17"


def test_sample_outside_the_bound_is_counted(spread):
    log = spread / "ff_hot" / "spec" / "whole" / "ff_hot_sample_2" / "run.log"
    log.write_text(log.read_text().replace("1.5000000000e+00", "2.4000000000e+00"))
    assert cells(kelvin(RUNS, "the test's runs", spread), "ff, 1.98 V")[6] == "1 of 2"


def test_spread_without_stamp_fails(spread):
    (spread / "stamp").unlink()
    with pytest.raises(DatasheetError, match="make function-mc"):
        kelvin(RUNS, "the test's runs", spread)


def test_spread_corner_without_samples_fails(spread):
    shutil.rmtree(spread / "ss_hot" / "spec" / "whole" / "ss_hot_sample_1")
    shutil.rmtree(spread / "ss_hot" / "spec" / "whole" / "ss_hot_sample_2")
    with pytest.raises(DatasheetError, match="no mismatch sample"):
        kelvin(RUNS, "the test's runs", spread)


def test_held_code_error_and_slope_trim(spread):
    lines = kelvin(RUNS, "the test's runs", spread)
    # the runs read 1 K high at -40 C, 1% high at 27 C and 2 K high at 125 C; the trim divides by 1.01
    assert cells(lines, "-40")[3:] == ["1.00", "-1.32"]
    assert cells(lines, "27")[3:] == ["3.00", "0.00"]
    assert cells(lines, "125")[3:] == ["2.00", "-1.96"]


def test_missing_run_fails(spread):
    (spread / "ss_hot" / "spec" / "whole" / "ss_hot" / "run.log").unlink()
    with pytest.raises(DatasheetError):
        kelvin(RUNS, "a run with a corner missing", spread)


def test_missing_figure_fails(tmp_path, spread):
    shutil.copytree(RUNS, tmp_path / "runs")
    log = tmp_path / "runs" / "spec" / "ratio" / "tt" / "command.log"
    log.write_text(log.read_text().replace("v_125_mv", "v_125"))
    with pytest.raises(DatasheetError):
        kelvin(tmp_path / "runs", "a run with a figure missing", spread)


def test_garbled_value_is_not_a_figure(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text("err_pct = 1.2e+00x\ncode = 32\n")
    assert run_figures(run) == {"code": 32.0}
