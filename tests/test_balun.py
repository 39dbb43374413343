# ==============================================================================
# test_balun.py
# Bench balun against its relations in ngspice
# ==============================================================================
"""The bench balun against its relations, in real ngspice runs (inputs in tests/cases/balun_cases.csv)."""

import csv
from pathlib import Path

import pytest

from balun_bench import BALUN, BenchError, misses, run

CASES = Path(__file__).parent / "cases" / "balun_cases.csv"


def cases():
    rows = list(csv.DictReader(line for line in CASES.open() if not line.startswith("#")))
    assert rows, "no balun cases were read"
    for row in rows:
        vd, vc, rp, rn = (float(row[key]) for key in ("vd", "vc", "rp", "rn"))
        yield pytest.param(vd, vc, rp, rn, id=f"vd{vd:+g}_vc{vc:g}")
        yield pytest.param(-vd, vc, rp, rn, id=f"vd{-vd:+g}_vc{vc:g}")


@pytest.mark.parametrize("vd,vc,rp,rn", list(cases()))
def test_balun_meets_its_relations(vd, vc, rp, rn):
    assert misses(BALUN.read_text(), vd, vc, rp, rn) == []


def test_unequal_sides_in_both_orders_differ():
    """vp > vn and vp < vn give vd of opposite signs at the same vc: the balun is not blind to the order."""
    up = run(BALUN.read_text(), 0.3, 0.8, 1000, 3000)
    down = run(BALUN.read_text(), -0.3, 0.8, 1000, 3000)
    assert up["vp"] > up["vn"] and down["vp"] < down["vn"]
    assert up["vp"] == pytest.approx(down["vn"]) and up["vn"] == pytest.approx(down["vp"])


def test_factor_of_two_in_the_currents_is_caught():
    """A balun that gives id = ip - in (the factor 1/2 dropped) must fail the relations."""
    text = BALUN.read_text()
    wrong = text.replace("fbp 0 d vbp 0.5", "fbp 0 d vbp 1").replace("fbn 0 d vbn -0.5", "fbn 0 d vbn -1")
    assert wrong != text, "the balun's current sources were not found to plant the fault"
    assert misses(wrong, 0.2, 0.9, 1000, 3000)


def test_factor_of_two_in_the_common_mode_current_is_caught():
    """A balun with ic = (ip + in)/2 (the misprint of the paper's equation (6)) must fail the relations."""
    text = BALUN.read_text()
    # Half of each side's current returns to ground in place of through c.
    wrong = text.replace(".ends kaht_balun", "fhp 0 c vbp 0.5\nfhn 0 c vbn 0.5\n.ends kaht_balun")
    assert misses(wrong, 0.2, 0.9, 1000, 3000)


def test_missing_node_fails():
    """A balun without its n port gives ngspice no node to connect: an error, never a pass or a zero."""
    text = BALUN.read_text().replace(".subckt kaht_balun d c p n", ".subckt kaht_balun d c p")
    assert text != BALUN.read_text(), "the balun's port list was not found"
    with pytest.raises(BenchError):
        misses(text, 0.2, 0.9, 1000, 3000)


def test_unwired_side_is_caught():
    """A balun whose n side is left unwired inside must fail the relations."""
    text = BALUN.read_text().replace("vbn n n1 0", "vbn nx n1 0")
    assert misses(text, 0.2, 0.9, 1000, 3000)
