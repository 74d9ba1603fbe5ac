import os

import pytest

from conftest import ROOT, assert_clean, run_bench

BENCH = os.path.join(ROOT, "benches", "isteer_out.sp")
MODEL = os.path.join(ROOT, "tests", "cases", "isteer_out_model.sp")
VDD = 3.3
STEP = 0.005  # the bench's sweep step


def simulate(folder, model=True, **params):
    params = {"knee_1": 0.8, "knee_2": 1.2, "least": 0, **params}
    return run_bench(folder, "isteer output bench on the stand-in", BENCH,
                     MODEL if model else None, params)


def expected(knee):
    """OUT at which the stand-in's current has fallen to 98 %."""
    return VDD - 0.98 * knee


def test_levels_at_zero(tmp_path):
    figures, log, code = simulate(tmp_path)
    assert_clean(log, code)
    assert figures["level_at_0_1"] == pytest.approx(1, abs=1e-3)
    assert figures["level_at_0_2"] == pytest.approx(2, abs=1e-3)


@pytest.mark.parametrize("knees", [(0.8, 1.2), (1.2, 0.8)])
def test_each_level_has_its_own_compliance(tmp_path, knees):
    figures, log, code = simulate(tmp_path, knee_1=knees[0], knee_2=knees[1])
    assert_clean(log, code)
    assert figures["compliance_1"] == pytest.approx(expected(knees[0]), abs=STEP)
    assert figures["compliance_2"] == pytest.approx(expected(knees[1]), abs=STEP)


def test_a_level_that_never_falls_has_no_compliance(tmp_path):
    figures, log, code = simulate(tmp_path, least=0.99)
    assert figures.get("compliance_1") is None
    assert figures.get("compliance_2") is None
    assert "failed" in log


def test_a_fall_just_past_two_percent_is_found(tmp_path):
    # the current stops at 97.9 % of its value at 0 V, just under the bench's 98 %
    figures, log, code = simulate(tmp_path, least=0.979)
    assert_clean(log, code)
    assert figures["compliance_1"] == pytest.approx(expected(0.8), abs=STEP)


def test_missing_cell_fails(tmp_path):
    figures, log, code = simulate(tmp_path, model=False)
    assert code != 0 or "error" in log.lower()
    assert figures.get("compliance_1") is None
