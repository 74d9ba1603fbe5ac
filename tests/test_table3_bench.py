import os

import pytest

from conftest import ROOT, assert_clean, run_bench

BENCH = os.path.join(ROOT, "benches", "table3.sp")
MODEL = os.path.join(ROOT, "tests", "cases", "icmp3_model.sp")
REFS = ("ref_low", "ref_high")
IDEAL = dict(threshold_a=0.5, threshold_b=1.5, low_a=0, high_a=1, low_b=0, high_b=1)


def simulate(folder, model=True, **changes):
    """Runs the bench on the stand-in with .param vdd=3.3 in front; returns (figures, log, exit code)."""
    model = MODEL if model else None
    return run_bench(folder, "table3 bench on the stand-in", BENCH, model, {**IDEAL, **changes})


# MAPPING HOLDS

def test_ideal_thresholds(tmp_path):
    figures, log, code = simulate(tmp_path)
    assert_clean(log, code)
    assert figures["th_a"] == pytest.approx(0.5, abs=0.01)
    assert figures["th_b"] == pytest.approx(1.5, abs=0.01)
    assert figures["ref_low"] == pytest.approx(0.75, abs=0.01)
    assert figures["ref_high"] == pytest.approx(1.5, abs=0.01)
    assert [figures[n] for n in ("a_at_0", "b_at_0", "b_at_1")] == pytest.approx([1, 1, 1], abs=1e-3)
    assert [figures[n] for n in ("a_at_1", "a_at_2", "b_at_2")] == pytest.approx([0, 0, 0], abs=1e-3)


# unequal binding terms of ref_low = max(th_a, th_b / 2), in both orders
@pytest.mark.parametrize("threshold_a, threshold_b, ref_low, ref_high", [
    (0.8, 1.5, 0.8, 1.5),
    (0.5, 1.3, 0.65, 1.3),
])
def test_binding_term(tmp_path, threshold_a, threshold_b, ref_low, ref_high):
    figures, log, code = simulate(tmp_path, threshold_a=threshold_a, threshold_b=threshold_b)
    assert_clean(log, code)
    assert figures["th_a"] == pytest.approx(threshold_a, abs=0.01)
    assert figures["th_b"] == pytest.approx(threshold_b, abs=0.01)
    assert figures["ref_low"] == pytest.approx(ref_low, abs=0.01)
    assert figures["ref_high"] == pytest.approx(ref_high, abs=0.01)


# LOGIC LIMITS
# B reads 0.1 vdd at 2I only, A reads 0.9 vdd at 0 only: each case sits just inside or just past.
@pytest.mark.parametrize("level, value, holds", [
    ("low_b", 0.099, True),
    ("low_b", 0.101, False),
    ("high_a", 0.901, True),
    ("high_a", 0.899, False),
])
def test_logic_limit(tmp_path, level, value, holds):
    figures, log, code = simulate(tmp_path, **{level: value})
    assert_clean(log, code)
    shown = "b_at_2" if level == "low_b" else "a_at_0"
    assert figures[shown] == pytest.approx(value, abs=1e-4)
    if holds:
        assert figures["ref_low"] == pytest.approx(0.75, abs=0.01)
        assert figures["ref_high"] == pytest.approx(1.5, abs=0.01)
    else:
        assert not [n for n in REFS if n in figures], figures
        assert "the mapping fails at ratio 1" in log


# BROKEN CELLS

def test_swapped_thresholds(tmp_path):
    figures, log, code = simulate(tmp_path, threshold_a=1.5, threshold_b=0.5)
    assert_clean(log, code)
    assert figures["th_a"] == pytest.approx(1.5, abs=0.01)
    assert figures["th_b"] == pytest.approx(0.5, abs=0.01)
    assert not [n for n in REFS if n in figures], figures


def test_missing_cell(tmp_path):
    figures, log, code = simulate(tmp_path, model=False)
    assert code != 0
    assert "unknown subckt" in log.lower()
    assert figures == {}
