import math
import os
import re

import pytest

from conftest import ROOT, assert_clean, run_bench
from test_icmp3_bench import IDEAL as DECODER
from test_icmp3_rate_bench import sequence

LEVEL_BENCH = os.path.join(ROOT, "benches", "isteer.sp")
TABLE_BENCH = os.path.join(ROOT, "benches", "isteer_table.sp")
RATE_BENCH = os.path.join(ROOT, "benches", "isteer_rate.sp")
MODELS = [os.path.join(ROOT, "tests", "cases", "isteer_model.sp"),
          os.path.join(ROOT, "tests", "cases", "icmp3_model_rc.sp")]

UNIT = 40e-6
RIN = 10e3  # the decoder stand-in's input resistor
CIN = 20e-15
VOLTS_PER_I = UNIT * RIN  # the stand-in's input node at I

# the table bench's own hold and edge, which a .param in front does not override
HOLD = 20e-9
EDGE = 100e-12
TSTEP = 10e-12
LEVELS = (0, 1, 2, 1, 0, 2, 0)
CHANGES = ("0_1", "1_2", "2_1", "1_0", "0_2", "2_0")
# the bits that each change moves, as the encoder moves them
MOVES = {"0_1": (0,), "1_2": (1,), "2_1": (1,), "1_0": (0,), "0_2": (0, 1), "2_0": (0, 1)}
RISING = ("0_1", "1_2", "0_2")

NEVER = 1.0  # a window that opens after every run ends
ENCODER = dict(
    tau_gate_0=70e-12, tau_gate_1=90e-12,
    tau_on_0=50e-12, tau_off_0=40e-12, tau_on_1=60e-12, tau_off_1=30e-12,
    stretch=1, stretch_from=NEVER, stretch_to=NEVER, burst=0,
    share_0=1, share_1=1, leak=0,
    idd_00=0, idd_01=0, idd_11=0, idd_10=0,
)
IDEAL = {**DECODER, "cin_0": CIN, "cin_1": CIN, **ENCODER}


def simulate(folder, bench, model=True, **changes):
    """Runs a bench on both stand-ins with .param vdd=3.3 in front; returns (figures, log, exit code)."""
    return run_bench(folder, "isteer bench on the stand-ins", bench, MODELS if model else None,
                     {**IDEAL, **changes})


def test_bench_timing_as_assumed():
    with open(TABLE_BENCH, encoding="utf-8") as f:
        text = f.read()
    assert re.search(r"^\.param hold=20n\s*$", text, re.M)
    assert re.search(r"^\.param edge=100p\s*$", text, re.M)
    assert re.search(r"^let tstep = 10p\s*$", text, re.M)


# STAND-IN TIMING
# Each switch gate crosses vdd/2 ln 2 tau_gate after the middle of its Q edge, and each unit
# then moves with its own first-order lag. The current into IIN is the units' current, because
# the stand-in's OUT has no capacitance.

def start(change):
    return (CHANGES.index(change) + 1) * HOLD + EDGE / 2


def gates(params, change):
    """Time of each moving gate's crossing, by bit."""
    return {bit: start(change) + math.log(2) * params[f"tau_gate_{bit}"] for bit in MOVES[change]}


def unit_tau(params, change, bit, at):
    tau = params[f"tau_{'on' if change in RISING else 'off'}_{bit}"]
    if params["stretch_from"] <= at < params["stretch_to"]:
        tau *= params["stretch"]
    return tau


def share_moved(params, change, t):
    """Share of the moving units' step made by time t."""
    total = done = 0.0
    for bit, at in gates(params, change).items():
        share = params[f"share_{bit}"]
        total += share
        if t > at:
            done += share * (1 - math.exp(-(t - at) / unit_tau(params, change, bit, at)))
    return done / total


def solve(function, low, high):
    """The t in (low, high) at which an increasing function crosses 0."""
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) < 0 else (low, middle)
    return (low + high) / 2


def half_step(params, change):
    return solve(lambda t: share_moved(params, change, t) - 0.5, start(change), start(change) + 10e-9)


def expected(**changes):
    """Gate, delay and switch times in ns that the stand-in must give, by the bench's names."""
    params = {**IDEAL, **changes}
    figures = {}
    for change in CHANGES:
        crossing = half_step(params, change)
        gate = max(gates(params, change).values())
        figures[f"gate_{change}_ns"] = (gate - start(change)) * 1e9
        figures[f"delay_{change}_ns"] = (crossing - start(change)) * 1e9
        figures[f"switch_{change}_ns"] = (crossing - gate) * 1e9
    figures["delay_worst_ns"] = max(figures[f"delay_{c}_ns"] for c in CHANGES)
    return figures


# LEVEL BENCH

def test_levels(tmp_path):
    figures, log, code = simulate(tmp_path, LEVEL_BENCH)
    assert_clean(log, code)
    assert set(figures) == {"level_0", "level_1", "level_2"}
    assert figures["level_0"] == pytest.approx(0, abs=1e-9)
    assert figures["level_1"] == pytest.approx(1, rel=1e-5)
    assert figures["level_2"] == pytest.approx(2, rel=1e-5)


# Levels off by known amounts, the leak given both signs: level_0 is its magnitude.
@pytest.mark.parametrize("share_0, share_1, leak", [(1.07, 0.95, -0.03), (0.95, 1.07, 0.03)])
def test_levels_off_by_known_amounts(tmp_path, share_0, share_1, leak):
    figures, log, code = simulate(tmp_path, LEVEL_BENCH, share_0=share_0, share_1=share_1, leak=leak)
    assert_clean(log, code)
    assert figures["level_0"] == pytest.approx(0.03, rel=1e-4)
    assert figures["level_1"] == pytest.approx(leak + share_0, rel=1e-4)
    assert figures["level_2"] == pytest.approx(leak + share_0 + share_1, rel=1e-4)


# The stand-in's operating point fails where IIN is above fail_above: 0.8 V at 2I, 0.4 V at I.
@pytest.mark.parametrize("fail_above, failed", [(0.6, ("level_2",)), (0.3, ("level_1", "level_2"))])
def test_failed_level(tmp_path, fail_above, failed):
    figures, log, code = simulate(tmp_path, LEVEL_BENCH, fail_above=fail_above)
    assert {n: figures.get(n, "missing") for n in failed} == {n: None for n in failed}, log
    assert figures["level_0"] == pytest.approx(0, abs=1e-9)
    if "level_1" not in failed:
        assert figures["level_1"] == pytest.approx(1, rel=1e-5)


def test_level_bench_without_cells(tmp_path):
    figures, log, code = simulate(tmp_path, LEVEL_BENCH, model=False)
    assert code != 0
    assert "unknown subckt" in log.lower()
    assert figures == {}


# TABLE: STATES
# The stand-in draws the reference branch (I), its output and idd_QQ from VDD. The unused state
# (1, 0) sources unit 1 alone. The supply currents differ in both orders.
@pytest.mark.parametrize("idd", [(3e-6, 7e-6, 13e-6, 21e-6), (21e-6, 13e-6, 7e-6, 3e-6)])
def test_states(tmp_path, idd):
    changes = dict(idd_00=idd[0], idd_01=idd[1], idd_11=idd[2], idd_10=idd[3], share_0=1.07, share_1=0.95)
    figures, log, code = simulate(tmp_path, TABLE_BENCH, **changes)
    assert_clean(log, code)
    levels = {"0": 0, "1": 1.07, "2": 2.02, "unused": 0.95}
    for (state, level), drawn in zip(levels.items(), idd):
        assert figures[f"level_{state}"] == pytest.approx(level, abs=1e-6)
        assert figures[f"out_{state}_v"] == pytest.approx(level * UNIT * (RIN + 162.5), abs=1e-6)
        assert figures[f"idd_{state}_ua"] == pytest.approx(40 + level * 40 + drawn * 1e6, abs=1e-3)
    # IIN where the stand-in's input carries half of each step
    assert figures["vhalf_0_1_v"] == pytest.approx(1.07 / 2 * VOLTS_PER_I, rel=1e-4)
    assert figures["vhalf_1_2_v"] == pytest.approx((1.07 + 2.02) / 2 * VOLTS_PER_I, rel=1e-4)
    assert figures["vhalf_0_2_v"] == pytest.approx(2.02 / 2 * VOLTS_PER_I, rel=1e-4)


# The stand-in's pin is 10 kohm with cin_0 below I/2 and cin_1 above, given both ways round.
@pytest.mark.parametrize("cin_0, cin_1", [(12e-15, 25e-15), (25e-15, 12e-15)])
def test_node_capacitance(tmp_path, cin_0, cin_1):
    figures, log, code = simulate(tmp_path, TABLE_BENCH, cin_0=cin_0, cin_1=cin_1)
    assert_clean(log, code)
    for state, cin in (("0", cin_0), ("1", cin_1), ("2", cin_1)):
        assert figures[f"cnode_{state}_ff"] == pytest.approx(cin * 1e15, rel=1e-3)
        assert figures[f"gnode_{state}_us"] == pytest.approx(1e6 / RIN, rel=1e-3)


# An operating point that fails leaves its figures without a value. Above 0.5 V the level 2I
# (0.8 V), the half-step of I to 2I (0.6 V) and the AC run at 2I fail; 0 to 2I has no half-step
# voltage without level 2. The transient still runs and gives the current's delays.
def test_failed_operating_point(tmp_path):
    figures, log, code = simulate(tmp_path, TABLE_BENCH, fail_above=0.5)
    failed = ("level_2", "out_2_v", "idd_2_ua", "vhalf_1_2_v", "vhalf_0_2_v", "cnode_2_ff", "gnode_2_us",
              "diode_1_2_ns", "node_1_2_ns", "diode_0_2_ns", "diode_2_1_ns", "diode_2_0_ns")
    assert {n: figures.get(n, "missing") for n in failed} == {n: None for n in failed}, log
    assert figures["level_1"] == pytest.approx(1, rel=1e-5)
    assert figures["vhalf_0_1_v"] == pytest.approx(0.2, rel=1e-4)
    assert figures["diode_0_1_ns"] is not None
    assert figures["delay_1_2_ns"] == pytest.approx(expected()["delay_1_2_ns"], rel=0.03)


# TABLE: DELAYS
# The gate and switch lags are unequal by 20 % or more, so a swapped bit or direction, or a factor
# of 2, falls outside the 3 % allowed.
def test_delays_follow_the_lags(tmp_path):
    figures, log, code = simulate(tmp_path, TABLE_BENCH)
    assert_clean(log, code)
    want = expected()
    for name, value in want.items():
        assert figures[name] == pytest.approx(value, rel=0.03), name


# Where both bits move, the later gate is taken, in both orders.
@pytest.mark.parametrize("tau_gate_0, tau_gate_1", [(60e-12, 150e-12), (150e-12, 60e-12)])
def test_later_gate(tmp_path, tau_gate_0, tau_gate_1):
    changes = dict(tau_gate_0=tau_gate_0, tau_gate_1=tau_gate_1)
    figures, log, code = simulate(tmp_path, TABLE_BENCH, **changes)
    assert_clean(log, code)
    want = expected(**changes)
    for change in ("0_2", "2_0"):
        assert want[f"gate_{change}_ns"] == pytest.approx(math.log(2) * 0.150, rel=1e-6)
        for name in (f"gate_{change}_ns", f"delay_{change}_ns"):
            assert figures[name] == pytest.approx(want[name], rel=0.03), name
        # the current moves a few ps after the later gate here, so the switch time is held to 1 ps
        name = f"switch_{change}_ns"
        assert figures[name] == pytest.approx(want[name], abs=1e-3), name


# One change at a time is made the slowest by stretching every switch around it, so the worst
# delay and the worst settling are taken from each change in turn.
@pytest.mark.parametrize("change", CHANGES)
def test_worst_is_the_slowest_change(tmp_path, change):
    index = CHANGES.index(change)
    changes = dict(stretch=8, stretch_from=(index + 1) * HOLD - 1e-9, stretch_to=(index + 1) * HOLD + 10e-9)
    figures, log, code = simulate(tmp_path, TABLE_BENCH, **changes)
    assert_clean(log, code)
    want = expected(**changes)
    name = f"delay_{change}_ns"
    assert figures[name] == pytest.approx(want[name], rel=0.03)
    assert figures["delay_worst_ns"] == figures[name]
    assert figures["settle_worst_ns"] == figures[f"settle_{change}_ns"]
    for other in CHANGES:
        if other != change:
            assert figures[f"delay_{other}_ns"] < 0.9 * figures[name], other
            assert figures[f"settle_{other}_ns"] < 0.9 * figures[f"settle_{change}_ns"], other


# A single unit reaches 10 % of its step ln 10 tau after its gate; the bench reads the last 10 ps
# grid point outside the band.
def test_settling(tmp_path):
    figures, log, code = simulate(tmp_path, TABLE_BENCH)
    assert_clean(log, code)
    for change in ("0_1", "1_2", "2_1", "1_0"):
        (bit, at), = gates(IDEAL, change).items()
        settle = (at - start(change) + math.log(10) * unit_tau(IDEAL, change, bit, at)) * 1e9
        assert settle - 0.011 <= figures[f"settle_{change}_ns"] <= settle, change


# Unit 0 turns on with a lag of 3 ns on 0 to I alone, so its current is still 13 % of I short at
# 5 ns, where the search ends, and has settled by the end of the level. That change and the worst
# must have no settling time; the delay is still read.
def test_settling_beyond_the_window(tmp_path):
    changes = dict(stretch=60, stretch_from=HOLD - 1e-9, stretch_to=HOLD + 10e-9)
    figures, log, code = simulate(tmp_path, TABLE_BENCH, **changes)
    assert code == 0, log
    assert figures["settle_0_1_ns"] is None
    assert figures["settle_worst_ns"] is None
    assert figures["settle_1_2_ns"] is not None
    assert figures["delay_0_1_ns"] == pytest.approx(expected(**changes)["delay_0_1_ns"], rel=0.03)


# OVERSHOOT
# The stand-in adds burst b times the difference of a lag of tau and one of 4 tau to each unit.
# A unit then peaks over its level by b x - (1 + b) x^4, with x = (b / (4 (1 + b)))^(1/3), on each
# rising change. Both units move alike on 0 to 2I, and unit 1 is 1.2 I.
def peak(burst):
    x = (burst / (4 * (1 + burst))) ** (1 / 3)
    return burst * x - (1 + burst) * x ** 4


@pytest.mark.parametrize("burst", [0.1, 0.3])
def test_overshoot(tmp_path, burst):
    changes = dict(burst=burst, tau_gate_1=70e-12, tau_on_1=50e-12, share_1=1.2)
    figures, log, code = simulate(tmp_path, TABLE_BENCH, **changes)
    assert_clean(log, code)
    assert figures["overshoot_0_1"] == pytest.approx(peak(burst), rel=0.02)
    assert figures["overshoot_1_2"] == pytest.approx(1.2 * peak(burst), rel=0.02)
    assert figures["overshoot_0_2"] == pytest.approx(2.2 * peak(burst), rel=0.02)
    assert not [n for n in figures if n in ("overshoot_2_1", "overshoot_1_0", "overshoot_2_0")]


def test_peak_formula():
    # b = 0.1: x = 0.2832, peak 0.02832 - 0.00707
    assert peak(0.1) == pytest.approx(0.02125, rel=1e-3)
    assert peak(0) == 0


# NODE
# With switches of 1 ps and both gates alike, the stand-in's input node follows each step of the
# current with its own R C, so IIN crosses the half-step voltage ln 2 R C after the gate.
def test_node_follows_its_time_constant(tmp_path):
    fast = {k: 1e-12 for k in ("tau_on_0", "tau_off_0", "tau_on_1", "tau_off_1")}
    figures, log, code = simulate(tmp_path, TABLE_BENCH, tau_gate_1=IDEAL["tau_gate_0"], **fast)
    assert_clean(log, code)
    for change in CHANGES:
        assert figures[f"node_{change}_ns"] == pytest.approx(math.log(2) * RIN * CIN * 1e9, rel=0.03), change
        assert figures[f"diode_{change}_ns"] == pytest.approx(
            figures[f"gate_{change}_ns"] + figures[f"node_{change}_ns"], abs=1e-4)


# BROKEN RUNS

# Q0's gate never moves in the transient, so the changes of Q0 alone have no gate and no step
# of the current, and those of both bits no later gate. Their figures and the worst delay must be
# printed without a value. The leak keeps the flat current off 0.
def test_gate_that_never_switches(tmp_path):
    figures, log, code = simulate(tmp_path, TABLE_BENCH, tau_gate_0=1e3, leak=0.01)
    names = [f"{figure}_{change}_ns" for figure in ("delay", "gate", "switch", "node") for change in ("0_1", "1_0")]
    names += [f"{figure}_{change}_ns" for figure in ("gate", "switch", "node") for change in ("0_2", "2_0")]
    names += ["delay_worst_ns", "settle_0_1_ns", "settle_1_0_ns", "settle_worst_ns"]
    assert {n: figures.get(n, "missing") for n in names} == {n: None for n in names}, log
    assert figures["delay_1_2_ns"] == pytest.approx(expected()["delay_1_2_ns"], rel=0.03)


# A transient cut short (here at 50 ns, in the third level) must end the run with an error
# before any delay is printed.
def test_transient_cut_short(tmp_path):
    figures, log, code = simulate(tmp_path, TABLE_BENCH, fail_after=50e-9)
    assert code != 0
    assert "stopped short" in log
    assert not [n for n in figures if n.startswith(("delay", "gate", "settle", "overshoot"))]


def test_table_bench_without_cells(tmp_path):
    figures, log, code = simulate(tmp_path, TABLE_BENCH, model=False)
    assert code != 0
    assert "unknown subckt" in log.lower()
    assert figures == {}


# RATE
# the bench's own search, which a .param in front does not override
RATE_EDGE = 100e-12
RATE_TSTEP = 1e-12
HOLD_PASS = 10e-9
HOLD_FAIL = 0.1e-9
STEPS = 9
RESOLUTION = (HOLD_PASS / HOLD_FAIL) ** (1 / 2 ** STEPS)
SLOW = 1e-9


def test_rate_search_as_assumed():
    with open(RATE_BENCH, encoding="utf-8") as f:
        text = f.read()
    for name, value in [("edge", "100p"), ("levels", "32"), ("seed", "1"), ("hold_pass", "10n"),
                        ("hold_fail", "0.1n"), ("steps", "9")]:
        assert re.search(rf"^\.param {name}={re.escape(value)}\s*$", text, re.M), name
    assert re.search(r"^let tstep = 1p\s*$", text, re.M)


def test_rate_sequence(tmp_path):
    figures, log, code = simulate(tmp_path, RATE_BENCH)
    assert_clean(log, code)
    levels = sequence()
    for before, after in [(0, 1), (1, 2), (2, 1), (1, 0), (0, 2), (2, 0)]:
        count = sum(1 for a, b in zip([0] + levels[:-1], levels) if (a, b) == (before, after))
        assert count > 0
        assert figures[f"changes_{before}_{after}"] == count


# KNOWN EDGE
# One unit turns on (or off) in 1 ns and everything else within 0.1 ns. The slowest change is
# the one where that unit makes the whole step (0 to I for unit 0 on, 2I to I for unit 1 off),
# which settles within 10 % ln 10 tau after its gate. The sample is taken on the 1 ps grid at or
# before the change, and the search stops within RESOLUTION; 2 % on top covers the stand-in.
@pytest.mark.parametrize("slow, bit", [("tau_on_0", 0), ("tau_off_1", 1)])
def test_rate_known_edge(tmp_path, slow, bit):
    figures, log, code = simulate(tmp_path, RATE_BENCH, **{slow: SLOW})
    assert_clean(log, code)
    edge = RATE_EDGE / 2 + math.log(2) * IDEAL[f"tau_gate_{bit}"] + math.log(10) * SLOW
    hold = figures["level_hold_ns"] * 1e-9
    assert edge < hold <= (edge + RATE_TSTEP) * RESOLUTION * 1.02
    assert figures["level_fail_ns"] * 1e-9 * RESOLUTION == pytest.approx(hold, rel=1e-4)
    assert figures["level_rate_mhz"] == pytest.approx(1e-6 / hold, rel=1e-4)


def rate_undefined(figures):
    return [figures.get(f"level_{name}") for name in ("hold_ns", "fail_ns", "rate_mhz")] == [None] * 3


# A unit slower than hold_pass never settles; with every lag at 1 ps every hold settles.
@pytest.mark.parametrize("changes", [dict(tau_on_0=20e-9), {k: 1e-12 for k in ENCODER if k.startswith("tau")}],
                         ids=["slower than hold_pass", "settles at hold_fail"])
def test_rate_without_edge(tmp_path, changes):
    figures, log, code = simulate(tmp_path, RATE_BENCH, **changes)
    assert_clean(log, code)
    assert rate_undefined(figures)


# The first run, 340 ns long, is cut short at 100 ns; a level's operating point that fails
# (2I, at 0.8 V) leaves the search without its level. Both must end with an error.
@pytest.mark.parametrize("changes, says", [(dict(tau_on_0=SLOW, fail_after=100e-9), "stopped short"),
                                           (dict(fail_above=0.6), "operating point failed")])
def test_rate_broken_run(tmp_path, changes, says):
    figures, log, code = simulate(tmp_path, RATE_BENCH, **changes)
    assert code != 0
    assert says in log
    assert not [n for n in figures if n.startswith("level_")]


def test_rate_bench_without_cells(tmp_path):
    figures, log, code = simulate(tmp_path, RATE_BENCH, model=False)
    assert code != 0
    assert "unknown subckt" in log.lower()
    assert figures == {}
