# ==============================================================================
# test_function_mc.py
# Function error spread over the whole bench's samples
# ==============================================================================
import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import function_mc  # noqa: E402
from function_mc import SpreadError, corner_runs, kelvin, summary  # noqa: E402

RUNS = Path(__file__).parent / "cases" / "datasheet"


# ---- statistics ------------------------------------------------------------------------------------------

def test_summary_known_answer():
    spread = summary([1.0, 2.0, 3.0, 2.4], 2.32)
    assert spread["mean"] == pytest.approx(2.1)
    # sample sigma, n - 1: squares 1.21 + 0.01 + 0.81 + 0.09 = 2.12 over 3
    assert spread["sigma"] == pytest.approx(math.sqrt(2.12 / 3))
    assert (spread["least"], spread["greatest"]) == (1.0, 3.0)
    assert (spread["inside"], spread["count"]) == (2, 4)


def test_summary_takes_either_order():
    assert summary([3.0, -2.5, 0.5], 2.32) == summary([0.5, -2.5, 3.0], 2.32)
    assert summary([3.0, -2.5, 0.5], 2.32)["least"] == -2.5


def test_bound_is_two_sided():
    assert summary([-2.4, 2.4, -2.3, 2.3], 2.32)["inside"] == 2


def test_three_sigma_bounds():
    spread = summary([1.0, 3.0], 2.32)
    # mean 2, sample sigma sqrt(2)
    assert spread["low3"] == pytest.approx(2 - 3 * math.sqrt(2))
    assert spread["high3"] == pytest.approx(2 + 3 * math.sqrt(2))


def test_normal_fit_share_beyond():
    # mean 2, sigma 1: the share above 2.32 is 1 - Phi(0.32) = 0.37448, below -2.32 is Phi(-4.32) = 7.8e-6
    spread = summary([1.0, 2.0, 3.0], 2.32)
    assert spread["sigma"] == pytest.approx(1.0)
    assert spread["beyond"] == pytest.approx(0.374484 + 7.8e-6, abs=2e-6)


def test_normal_fit_of_a_centred_spread():
    # mean 0, sigma 1, bound 1.96: 5% beyond, half on each side
    spread = summary([-1.0, 0.0, 1.0], 1.959964)
    assert spread["beyond"] == pytest.approx(0.05, abs=1e-6)


def test_equal_samples_have_no_fit():
    with pytest.raises(SpreadError, match="do not spread"):
        summary([1.0, 1.0, 1.0], 2.32)


def test_one_sample_is_no_spread():
    with pytest.raises(SpreadError):
        summary([1.0], 2.32)


def test_nan_sample_fails():
    with pytest.raises(SpreadError):
        summary([1.0, float("nan")], 2.32)


def test_kelvin_at_125_c():
    assert kelvin(2.0, 125) == pytest.approx(7.963)
    assert kelvin(-1.0, -40) == pytest.approx(-2.3315)


# ---- runs ------------------------------------------------------------------------------------------------

def test_runs_in_sample_order():
    nominal, samples = corner_runs(RUNS, "tt")
    assert nominal == pytest.approx(1.0)
    assert samples == pytest.approx([0.5, 1.5])


def test_corner_without_samples_fails():
    with pytest.raises(SpreadError, match="no mismatch sample"):
        corner_runs(RUNS, "ss_cold")


def test_missing_nominal_fails(tmp_path):
    shutil.copytree(RUNS, tmp_path / "runs")
    (tmp_path / "runs" / "spec" / "whole" / "tt" / "run.log").unlink()
    with pytest.raises(SpreadError, match="no nominal run"):
        corner_runs(tmp_path / "runs", "tt")


def test_sample_without_figure_fails(tmp_path):
    shutil.copytree(RUNS, tmp_path / "runs")
    log = tmp_path / "runs" / "spec" / "whole" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("err_pct", "err"))
    with pytest.raises(SpreadError, match="no err_pct"):
        corner_runs(tmp_path / "runs", "tt")


def test_garbled_sample_fails(tmp_path):
    shutil.copytree(RUNS, tmp_path / "runs")
    log = tmp_path / "runs" / "spec" / "whole" / "tt_sample_1" / "run.log"
    log.write_text("err_pct = 0.5.1\n")
    with pytest.raises(function_mc.TableError, match="unparsed"):
        corner_runs(tmp_path / "runs", "tt")


def test_report_without_runs_fails(tmp_path):
    with pytest.raises(SpreadError, match="make function-mc"):
        function_mc.report(tmp_path)
