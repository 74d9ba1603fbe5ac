import math
import os
import re

import pytest

from conftest import ROOT, assert_clean, run_bench

BENCH = os.path.join(ROOT, "benches", "icmp3.sp")
MODEL = os.path.join(ROOT, "tests", "cases", "icmp3_model_rc.sp")

# the bench's own hold and edge, which a .param in front does not override
HOLD = 20e-9
EDGE = 100e-12
LEVELS = (0, 1, 2, 1, 0, 2, 0)
CHANGES = ("0_1", "1_2", "2_1", "1_0", "0_2", "2_0")
DELAYS = tuple(f"delay_{c}_ns" for c in CHANGES)

NEVER = 1.0  # a window that opens after the run ends
IDEAL = dict(
    threshold_a=0.5, threshold_b=1.5, low_a=0, high_a=1, low_b=0, high_b=1,
    rise_a=0.7e-9, fall_a=0.5e-9, rise_b=0.6e-9, fall_b=0.4e-9,
    stretch_a=1, stretch_a_from=NEVER, stretch_a_to=NEVER,
    stretch_b=1, stretch_b_from=NEVER, stretch_b_to=NEVER,
    shift_a=0, shift_a_from=NEVER, shift_a_to=NEVER,
    shift_b=0, shift_b_from=NEVER, shift_b_to=NEVER,
    idd_0=0, idd_1=0, idd_2=0,
)


def simulate(folder, model=True, **changes):
    """Runs the bench on the stand-in with .param vdd=3.3 in front; returns (figures, log, exit code)."""
    model = MODEL if model else None
    return run_bench(folder, "icmp3 bench on the stand-in", BENCH, model, {**IDEAL, **changes})


def window(level):
    """From 1 ns after level `level` of the sequence starts to its end, in seconds."""
    return level * HOLD + 1e-9, (level + 1) * HOLD


def stretched(output, change, factor):
    """Parameters that slow `output` by `factor` over change `change` (an index into CHANGES)."""
    start, end = (change + 1) * HOLD - 1e-9, (change + 1) * HOLD + 10e-9
    return {f"stretch_{output}": factor, f"stretch_{output}_from": start, f"stretch_{output}_to": end}


# STAND-IN DELAYS
# An output switches as the edge passes its threshold and then crosses vdd/2 after ln 2 tau. On
# the 0 to 2I edges and back the two thresholds are passed a quarter edge before and after the
# middle, which the expected figures include.

def crossing(params, output, change):
    """Time of the vdd/2 crossing of `output` after change `change`, None if it does not switch."""
    before, after = LEVELS[change], LEVELS[change + 1]
    threshold = params[f"threshold_{output}"]
    if not min(before, after) < threshold < max(before, after):
        return None
    switch = (change + 1) * HOLD + EDGE * (threshold - before) / (after - before)
    tau = params[("rise_" if after < before else "fall_") + output]
    if params[f"stretch_{output}_from"] <= switch < params[f"stretch_{output}_to"]:
        tau *= params[f"stretch_{output}"]
    return switch + math.log(2) * tau


def expected(**changes):
    """Delays and skews in ns that the stand-in must give, by the bench's names."""
    params = {**IDEAL, **changes}
    figures = {}
    for change, name in enumerate(DELAYS):
        middle = (change + 1) * HOLD + EDGE / 2
        times = [t for t in (crossing(params, "a", change), crossing(params, "b", change)) if t is not None]
        figures[name] = (max(times) - middle) * 1e9
        if len(times) == 2:
            figures[f"skew_{CHANGES[change]}_ns"] = abs(times[0] - times[1]) * 1e9
    figures["delay_worst_ns"] = max(figures[n] for n in DELAYS)
    return figures


def test_bench_timing_as_assumed():
    with open(BENCH, encoding="utf-8") as f:
        text = f.read()
    assert re.search(r"^\.param hold=20n\s*$", text, re.M)
    assert re.search(r"^\.param edge=100p\s*$", text, re.M)


# DELAYS

# The four time constants are unequal by 14 % or more, so a swapped edge or output, or a factor
# of 2, falls outside the 2 % allowed.
def test_delays_follow_the_time_constants(tmp_path):
    figures, log, code = simulate(tmp_path)
    assert_clean(log, code)
    want = expected()
    for name in DELAYS + ("delay_worst_ns", "skew_0_2_ns", "skew_2_0_ns"):
        assert figures[name] == pytest.approx(want[name], rel=0.02), name


# PICKS
# One change at a time is made the slowest by stretching the output that moves there. The 0 to 2I
# change and back is stretched once in A and once in B, so the later output is taken in both orders.
@pytest.mark.parametrize("change, output", [
    (0, "a"), (1, "b"), (2, "b"), (3, "a"), (4, "a"), (4, "b"), (5, "a"), (5, "b"),
])
def test_worst_is_the_slowest_change(tmp_path, change, output):
    changes = stretched(output, change, 2.5)
    figures, log, code = simulate(tmp_path, **changes)
    assert_clean(log, code)
    want = expected(**changes)
    name = DELAYS[change]
    assert max(DELAYS, key=lambda n: want[n]) == name
    assert figures[name] == pytest.approx(want[name], rel=0.02)
    assert figures["delay_worst_ns"] == pytest.approx(want[name], rel=0.02)
    for other in DELAYS:
        if other != name:
            assert figures[other] < 0.9 * figures["delay_worst_ns"], other


# A slower than B on the falls and faster on the rises, then the reverse
@pytest.mark.parametrize("changes, later_0_2, later_2_0", [
    (dict(fall_a=1.2e-9, fall_b=0.5e-9, rise_a=0.5e-9, rise_b=1.2e-9), "a", "b"),
    (dict(fall_a=0.5e-9, fall_b=1.2e-9, rise_a=1.2e-9, rise_b=0.5e-9), "b", "a"),
])
def test_both_outputs_take_the_later(tmp_path, changes, later_0_2, later_2_0):
    figures, log, code = simulate(tmp_path, **changes)
    assert_clean(log, code)
    params = {**IDEAL, **changes}
    for change, later in ((4, later_0_2), (5, later_2_0)):
        name = DELAYS[change]
        middle = (change + 1) * HOLD + EDGE / 2
        times = {o: crossing(params, o, change) for o in "ab"}
        assert max(times, key=times.get) == later
        assert figures[name] == pytest.approx((times[later] - middle) * 1e9, rel=0.02), name
        # ln 2 x 0.7 ns, less or plus the half edge between the two thresholds
        skew = abs(times["a"] - times["b"]) * 1e9
        assert figures[f"skew_{CHANGES[change]}_ns"] == pytest.approx(skew, rel=0.02)


# RATE

@pytest.mark.parametrize("changes", [{}, stretched("b", 1, 3.0)])
def test_rate_from_the_worst_delay(tmp_path, changes):
    figures, log, code = simulate(tmp_path, **changes)
    assert_clean(log, code)
    assert figures["token_rate_max_mhz"] == pytest.approx(1e3 / (2 * figures["delay_worst_ns"]), rel=1e-4)
    assert figures["token_rate_max_mhz"] == pytest.approx(1e3 / (2 * expected(**changes)["delay_worst_ns"]), rel=0.02)


# SUPPLY CURRENT
# The stand-in draws 40 uA in its reference branch and idd_n more at level n. The line current
# (up to 80 uA) would show at I and 2I if it were counted.
@pytest.mark.parametrize("idd", [(0, 0, 0), (5e-6, 17e-6, 31e-6), (31e-6, 17e-6, 5e-6)])
def test_supply_current_per_level(tmp_path, idd):
    figures, log, code = simulate(tmp_path, idd_0=idd[0], idd_1=idd[1], idd_2=idd[2])
    assert_clean(log, code)
    for level, drawn in enumerate(idd):
        assert figures[f"idd_{level}_ua"] == pytest.approx(40 + drawn * 1e6, abs=0.01)


# SWING
# The levels in the sequence are 0, I, 2I, I, 0, 2I, 0. A is high at 0 only, B low at 2I only, so
# a single high of A is the second 0 (level 4) and a single low of B the second 2I (level 5).
@pytest.mark.parametrize("shift_a, level_a, shift_b, level_b, high_min, low_max", [
    (-0.2, 4, -0.15, 1, 0.8, 0),
    (-0.15, 4, -0.2, 1, 0.8, 0),
    (0.2, 3, 0.15, 5, 1, 0.2),
    (0.15, 3, 0.2, 5, 1, 0.2),
    (-0.2, 4, 0, 1, 0.8, 0),
    (0, 4, -0.2, 1, 0.8, 0),
    (0.2, 3, 0, 5, 1, 0.2),
    (0, 3, 0.2, 5, 1, 0.2),
])
def test_swing_takes_the_worst_level(tmp_path, shift_a, level_a, shift_b, level_b, high_min, low_max):
    start_a, end_a = window(level_a)
    start_b, end_b = window(level_b)
    figures, log, code = simulate(
        tmp_path, shift_a=shift_a, shift_a_from=start_a, shift_a_to=end_a,
        shift_b=shift_b, shift_b_from=start_b, shift_b_to=end_b)
    assert_clean(log, code)
    assert figures["high_min_over_vdd"] == pytest.approx(high_min, abs=1e-4)
    assert figures["low_max_over_vdd"] == pytest.approx(low_max, abs=1e-4)


# BROKEN CELLS

def test_missing_cell(tmp_path):
    figures, log, code = simulate(tmp_path, model=False)
    assert code != 0
    assert "unknown subckt" in log.lower()
    assert figures == {}


# An output held at one level fails its measures. The delays of that output, the worst delay and
# the rate must then be printed without a value, never as a number.
@pytest.mark.parametrize("changes, stuck", [
    (dict(threshold_a=5), ("0_1", "1_0", "0_2", "2_0")),
    (dict(threshold_b=-1), ("1_2", "2_1", "0_2", "2_0")),
])
def test_output_that_never_switches(tmp_path, changes, stuck):
    figures, log, code = simulate(tmp_path, **changes)
    assert "failed" in log
    names = [f"delay_{c}_ns" for c in stuck] + ["delay_worst_ns", "token_rate_max_mhz"]
    assert {n: figures.get(n) for n in names} == {n: None for n in names}, log
