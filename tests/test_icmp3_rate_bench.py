import collections
import math
import os
import re

import pytest

from conftest import ROOT, assert_clean, run_bench
from test_icmp3_bench import IDEAL, LINES, MODEL, lag

BENCH = os.path.join(ROOT, "benches", "icmp3_rate.sp")

# the bench's own search, which a .param in front does not override
EDGE = 100e-12
LEVELS = 32
SEED = 1
HOLD_PASS = 10e-9
HOLD_FAIL = 0.5e-9
STEPS = 9
TSTEP = 10e-12
# the ratio of the last hold that read right to the last that did not
RESOLUTION = (HOLD_PASS / HOLD_FAIL) ** (1 / 2 ** STEPS)

FAST = 0.05e-9
SLOW = 1e-9
ALL_FAST = dict(rise_a=FAST, fall_a=FAST, rise_b=FAST, fall_b=FAST)


def simulate(folder, **changes):
    return run_bench(folder, "icmp3 rate bench on the stand-in", BENCH, MODEL, {**IDEAL, **ALL_FAST, **changes})


def sequence(levels=LEVELS, seed=SEED):
    """The bench's levels: I first, then each one of the two others, picked by the generator."""
    state, found = seed, [1]
    for _ in range(levels - 1):
        state = (75 * state + 74) % 65537
        found.append((found[-1] + 1 + (state >= 32769)) % 3)
    return found


def test_bench_search_as_assumed():
    with open(BENCH, encoding="utf-8") as f:
        text = f.read()
    for name, value in [("edge", "100p"), ("levels", "32"), ("seed", "1"), ("hold_pass", "10n"),
                        ("hold_fail", "0.5n"), ("steps", "9")]:
        assert re.search(rf"^\.param {name}={re.escape(value)}\s*$", text, re.M), name
    assert re.search(r"^let tstep = 10p\s*$", text, re.M)


# SEQUENCE

def test_sequence_holds_every_change(tmp_path):
    levels = sequence()
    assert levels[0] == 1
    assert all(a != b for a, b in zip(levels, levels[1:]))
    counts = collections.Counter(zip([0] + levels[:-1], levels))
    assert len(counts) == 6

    figures, log, code = simulate(tmp_path)
    assert_clean(log, code)
    for (before, after), count in counts.items():
        assert figures[f"changes_{before}_{after}"] == count


# KNOWN EDGE
# One output edge is slow (1 ns) and the others fast (0.05 ns). The hold that reads right must
# outlast the input's passage of the threshold (a share of the edge) and ln 2 tau. The sample is
# taken on the 10 ps grid at or before the change, and the search stops within RESOLUTION. The
# 2 % on top covers the stand-in's switching on the bench's 50 ps steps. A slow fall of A and of
# B gives the worst from either output.
@pytest.mark.parametrize("slow, share", [
    ("fall_a", 0.5),   # 0 to I
    ("fall_b", 0.75),  # 0 to 2I, the later pass of 1.5 I
    ("rise_a", 0.75),  # 2I to 0, the later pass of 0.5 I
    ("rise_b", 0.5),   # 2I to I
])
def test_known_edge(tmp_path, slow, share):
    figures, log, code = simulate(tmp_path, **{slow: SLOW})
    assert_clean(log, code)
    edge = share * EDGE + math.log(2) * SLOW
    hold = figures["level_hold_ns"] * 1e-9
    assert edge < hold <= (edge + TSTEP) * RESOLUTION * 1.02
    assert figures["level_fail_ns"] * 1e-9 * RESOLUTION == pytest.approx(hold, rel=1e-4)
    assert figures["level_rate_mhz"] == pytest.approx(1e-6 / hold, rel=1e-4)


# Behind the line the stand-in's input lags by a first moment (0.20 and 1.04 ns), so 3 % is
# allowed. The first change after the idle starts from a settled 0, so it is the slowest 0 to I.
@pytest.mark.parametrize("line", ["_all", "_each"])
def test_known_edge_behind_the_line(tmp_path, line):
    figures, log, code = simulate(tmp_path, fall_a=SLOW)
    assert_clean(log, code)
    edge = EDGE / 2 + math.log(2) * (lag(LINES[line]) + SLOW)
    assert figures[f"level_hold{line}_ns"] * 1e-9 == pytest.approx(edge, rel=0.03)
    assert figures[f"level_hold{line}_ns"] > figures["level_hold_ns"]


# NO EDGE BETWEEN THE BOUNDS
# A copy that misreads at hold_pass, or reads right even at hold_fail, must print no value.

def undefined(figures, line):
    return [figures.get(f"level_{name}{line}_{unit}") for name, unit in
            (("hold", "ns"), ("fail", "ns"), ("rate", "mhz"))] == [None, None, None]


@pytest.mark.parametrize("changes", [dict(threshold_a=5), dict(fall_a=20e-9)],
                         ids=["A stuck", "A slower than hold_pass"])
def test_wrong_at_hold_pass(tmp_path, changes):
    figures, log, code = simulate(tmp_path, **changes)
    assert_clean(log, code)
    for line in LINES:
        assert undefined(figures, line), line


# With every output fast, the copy without the line and the one behind the line in all read
# right at hold_fail (about 0.08 and 0.33 ns needed). The copy behind the line per section needs
# about 1.4 ns and still has its edge.
def test_right_at_hold_fail(tmp_path):
    figures, log, code = simulate(tmp_path, **{k: 1e-12 for k in ALL_FAST})
    assert_clean(log, code)
    assert undefined(figures, "")
    assert undefined(figures, "_all")
    assert figures["level_hold_each_ns"] > HOLD_FAIL * 1e9


# The first run, 341 ns long, is cut short at 100 ns. The search must end with an error and
# print no hold.
def test_transient_cut_short(tmp_path):
    figures, log, code = simulate(tmp_path, fall_a=SLOW, fail_after=100e-9)
    assert code != 0
    assert "stopped short" in log
    assert not [n for n in figures if n.startswith("level_")]


def test_missing_cell(tmp_path):
    figures, log, code = run_bench(tmp_path, "icmp3 rate bench without the cell", BENCH, None, {})
    assert code != 0
    assert "unknown subckt" in log.lower()
    assert figures == {}


def test_missing_level_sequence_fails(tmp_path):
    # both rate benches take their levels from one shared file; without it no hold is read
    bench = tmp_path / "rate.sp"
    with open(BENCH, encoding="utf-8") as f:
        text = f.read()
    assert "$ROOT/benches/level_sequence.inc" in text
    bench.write_text(text.replace("level_sequence.inc", "no_such_sequence.inc"), encoding="utf-8")
    figures, log, code = run_bench(tmp_path, "icmp3 rate bench without its levels", str(bench), MODEL,
                                   {**IDEAL, **ALL_FAST})
    assert code != 0 or re.search(r"^\s*error", log, re.I | re.M), log
    assert figures.get("level_hold_ns") is None
