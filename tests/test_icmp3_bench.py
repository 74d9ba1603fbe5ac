import math
import os
import re

import pytest

from conftest import ROOT, assert_clean, run_bench

BENCH = os.path.join(ROOT, "benches", "icmp3.sp")
MODEL = os.path.join(ROOT, "tests", "cases", "icmp3_model_rc.sp")

# the bench's own hold, edge and line, which a .param in front does not override
HOLD = 20e-9
EDGE = 100e-12
LINE_R = 162.5
LINE_C = 20e-15
LEVELS = (0, 1, 2, 1, 0, 2, 0)
CHANGES = ("0_1", "1_2", "2_1", "1_0", "0_2", "2_0")
RIN = 10e3  # the stand-in's input resistor

# the suffix of each copy's names and its line section (ohms, farads), in all and per section
LINES = {"": None, "_all": (LINE_R / 5, LINE_C / 5), "_each": (LINE_R, LINE_C)}


def delays(line=""):
    return tuple(f"delay_{c}{line}_ns" for c in CHANGES)


DELAYS = delays()

NEVER = 1.0  # a window that opens after the run ends
IDEAL = dict(
    threshold_a=0.5, threshold_b=1.5, low_a=0, high_a=1, low_b=0, high_b=1,
    rise_a=0.7e-9, fall_a=0.5e-9, rise_b=0.6e-9, fall_b=0.4e-9,
    stretch_a=1, stretch_a_from=NEVER, stretch_a_to=NEVER,
    stretch_b=1, stretch_b_from=NEVER, stretch_b_to=NEVER,
    shift_a=0, shift_a_from=NEVER, shift_a_to=NEVER,
    shift_b=0, shift_b_from=NEVER, shift_b_to=NEVER,
    idd_0=0, idd_1=0, idd_2=0,
    cin_0=0, cin_1=0,
    fail_above=1e3, fail_after=NEVER,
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
# An output switches as its input passes its threshold and then crosses vdd/2 after ln 2 tau.
# Without the line the input follows the edge, so on the 0 to 2I edges and back the two
# thresholds are passed a quarter edge before and after the middle. Behind the line the input
# rises with the line's first moment, taken as one time constant from the middle of the edge.

def lag(section):
    """First moment (s) of the far end's answer to a current step into five pi sections that end
    in the stand-in's input resistor: each capacitor times the resistance from it to ground."""
    if section is None:
        return 0.0
    r, c = section
    caps = [c / 2] + [c] * 4 + [c / 2]
    return sum(ck * (RIN + (5 - k) * r) for k, ck in enumerate(caps))


def crossing(params, output, change, line=""):
    """Time of the vdd/2 crossing of `output` after change `change`, None if it does not switch."""
    before, after = LEVELS[change], LEVELS[change + 1]
    threshold = params[f"threshold_{output}"]
    if not min(before, after) < threshold < max(before, after):
        return None
    fraction = (threshold - before) / (after - before)
    delay = lag(LINES[line])
    if delay:
        switch = (change + 1) * HOLD + EDGE / 2 - delay * math.log(1 - fraction)
    else:
        switch = (change + 1) * HOLD + EDGE * fraction
    tau = params[("rise_" if after < before else "fall_") + output]
    if params[f"stretch_{output}_from"] <= switch < params[f"stretch_{output}_to"]:
        tau *= params[f"stretch_{output}"]
    return switch + math.log(2) * tau


def expected(line="", **changes):
    """Delays and skews in ns that the stand-in must give for one copy, by the bench's names."""
    params = {**IDEAL, **changes}
    figures = {}
    for change, name in enumerate(delays(line)):
        middle = (change + 1) * HOLD + EDGE / 2
        times = [t for t in (crossing(params, "a", change, line), crossing(params, "b", change, line))
                 if t is not None]
        figures[name] = (max(times) - middle) * 1e9
        if len(times) == 2:
            figures[f"skew_{CHANGES[change]}{line}_ns"] = abs(times[0] - times[1]) * 1e9
    figures[f"delay_worst{line}_ns"] = max(figures[n] for n in delays(line))
    return figures


def test_bench_timing_as_assumed():
    with open(BENCH, encoding="utf-8") as f:
        text = f.read()
    assert re.search(r"^\.param hold=20n\s*$", text, re.M)
    assert re.search(r"^\.param edge=100p\s*$", text, re.M)
    assert re.search(r"^\.param rline=162\.5\s*$", text, re.M)
    assert re.search(r"^\.param cline=20f\s*$", text, re.M)


# DELAYS

# The four time constants are unequal by 14 % or more, so a swapped edge or output, or a factor
# of 2, falls outside the 2 % allowed.
def test_delays_follow_the_time_constants(tmp_path):
    figures, log, code = simulate(tmp_path)
    assert_clean(log, code)
    want = expected()
    for name in DELAYS + ("delay_worst_ns", "skew_0_2_ns", "skew_2_0_ns"):
        assert figures[name] == pytest.approx(want[name], rel=0.02), name


# LINE
# Behind the line the stand-in's input moves with 0.20 ns (in all) and 1.04 ns (per section) of
# lag, which adds 0.14 and 0.72 ns to the 0 to I delay of 0.35 ns. The lag is a first moment, so
# 3 % is allowed. A line read the other way, or left out, is off by a factor of 2 or more.
@pytest.mark.parametrize("line", ["_all", "_each"])
def test_line_delays_follow_the_lag(tmp_path, line):
    figures, log, code = simulate(tmp_path)
    assert_clean(log, code)
    want = expected(line)
    for name in delays(line) + (f"delay_worst{line}_ns", f"skew_0_2{line}_ns", f"skew_2_0{line}_ns"):
        assert figures[name] == pytest.approx(want[name], rel=0.03), name
    added = figures[f"delay_0_1{line}_ns"] - figures["delay_0_1_ns"]
    assert added == pytest.approx(math.log(2) * lag(LINES[line]) * 1e9, rel=0.05)


# PICKS
# One change at a time is made the slowest by stretching the output that moves there. The 0 to 2I
# change and back is stretched once in A and once in B, so the later output is taken in both orders.
# Each copy picks its own worst.
@pytest.mark.parametrize("change, output", [
    (0, "a"), (1, "b"), (2, "b"), (3, "a"), (4, "a"), (4, "b"), (5, "a"), (5, "b"),
])
def test_worst_is_the_slowest_change(tmp_path, change, output):
    changes = stretched(output, change, 8)
    figures, log, code = simulate(tmp_path, **changes)
    assert_clean(log, code)
    for line in LINES:
        want = expected(line, **changes)
        names = delays(line)
        name = names[change]
        worst = f"delay_worst{line}_ns"
        assert max(names, key=lambda n: want[n]) == name
        assert figures[name] == pytest.approx(want[name], rel=0.03)
        assert figures[worst] == pytest.approx(want[name], rel=0.03)
        for other in names:
            if other != name:
                assert figures[other] < 0.9 * figures[worst], other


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


# INPUT PIN
# The stand-in's pin is 10 kohm, so it sits at 0.2 V at I/2 and 0.4 V at I. Its capacitance is
# cin_0 below threshold_a and cin_1 above, given both ways round.
@pytest.mark.parametrize("cin_0, cin_1", [(12e-15, 25e-15), (25e-15, 12e-15)])
def test_input_pin(tmp_path, cin_0, cin_1):
    figures, log, code = simulate(tmp_path, cin_0=cin_0, cin_1=cin_1)
    assert_clean(log, code)
    assert figures["vin_half_v"] == pytest.approx(0.2, rel=1e-3)
    assert figures["vin_1_v"] == pytest.approx(0.4, rel=1e-3)
    assert figures["cin_0_ff"] == pytest.approx(cin_0 * 1e15, rel=1e-3)
    assert figures["cin_1_ff"] == pytest.approx(cin_1 * 1e15, rel=1e-3)


# An operating point that fails leaves its figures without a value, never an earlier analysis's.
# Above 0.1 V the pin at I/2 and at I fails, above 0.3 V only the pin at I.
@pytest.mark.parametrize("fail_above, failed", [
    (0.1, ("vin_half_v", "vin_1_v", "cin_1_ff")),
    (0.3, ("vin_1_v", "cin_1_ff")),
])
def test_failed_operating_point(tmp_path, fail_above, failed):
    figures, log, code = simulate(tmp_path, cin_0=12e-15, cin_1=25e-15, fail_above=fail_above)
    assert {n: figures.get(n) for n in failed} == {n: None for n in failed}, log
    assert figures["cin_0_ff"] == pytest.approx(12, rel=1e-3)
    if "vin_half_v" not in failed:
        assert figures["vin_half_v"] == pytest.approx(0.2, rel=1e-3)
    assert figures["delay_worst_each_ns"] is not None


# BROKEN CELLS

def test_missing_cell(tmp_path):
    figures, log, code = simulate(tmp_path, model=False)
    assert code != 0
    assert "unknown subckt" in log.lower()
    assert figures == {}


# A transient cut short (here at 50 ns, in the fourth level) must end the run with an error and
# print no figure.
def test_transient_cut_short(tmp_path):
    figures, log, code = simulate(tmp_path, fail_after=50e-9)
    assert code != 0
    assert "stopped short" in log
    assert figures == {}


# An output held at one level fails its measures in every copy. The delays of that output and
# the worst delay must then be printed without a value, never as a number.
@pytest.mark.parametrize("changes, stuck", [
    (dict(threshold_a=5), ("0_1", "1_0", "0_2", "2_0")),
    (dict(threshold_b=-1), ("1_2", "2_1", "0_2", "2_0")),
])
def test_output_that_never_switches(tmp_path, changes, stuck):
    figures, log, code = simulate(tmp_path, **changes)
    assert "failed" in log
    names = [f"delay_{c}{line}_ns" for c in stuck for line in LINES]
    names += [f"delay_worst{line}_ns" for line in LINES]
    assert {n: figures.get(n) for n in names} == {n: None for n in names}, log


# A is frozen from 0.45 ns after the first edge to the end of the run. The copy without the line
# has crossed by then (0.40 ns) and the copies behind the line have not, so only its 0 to I
# delay has a value, and a copy measured after it must not show that value as its own.
def test_failure_behind_the_line_leaves_no_value_behind(tmp_path):
    changes = dict(stretch_a=1e6, stretch_a_from=HOLD + 0.45e-9, stretch_a_to=1.0)
    figures, log, code = simulate(tmp_path, **changes)
    assert "failed" in log
    assert figures["delay_0_1_ns"] == pytest.approx(expected(**changes)["delay_0_1_ns"], rel=0.02)
    names = [f"delay_0_1{line}_ns" for line in ("_all", "_each")]
    names += [f"delay_worst{line}_ns" for line in LINES]
    assert {n: figures.get(n) for n in names} == {n: None for n in names}, log
    for line in LINES:
        assert figures[f"delay_1_2{line}_ns"] == pytest.approx(expected(line)[f"delay_1_2{line}_ns"], rel=0.03)
