import os
import re

import pytest

from conftest import ROOT, assert_clean, run_bench

BENCH = os.path.join(ROOT, "benches", "pair.sp")
MODEL = os.path.join(ROOT, "tests", "cases", "pair_model.sp")
DECODER_ONLY = os.path.join(ROOT, "tests", "cases", "icmp3_model.sp")

UNIT_UA = 40
RATIOS = {"085": 0.85, "100": 1.0, "130": 1.3}
SENT = {0: (1, 1), 1: (0, 1), 2: (0, 0)}  # (A, B) for each level
NAMES = [f"r{tag}_level_{level}" for tag in RATIOS for level in SENT]
IDEAL = dict(
    level_0=0, level_1=1, level_2=2,
    threshold_a=0.5, threshold_b=1.5, low_a=0, high_a=1, low_b=0, high_b=1,
    fail_above=1e3,
)
NOTE = re.compile(r"^note: r(\d{3}) level (\d) IIN (\S+) uA \((\S+) I\), A (\S+) V, B (\S+) V\s*$", re.M)


def simulate(folder, model=MODEL, **changes):
    """Runs the bench on the stand-ins with .param vdd=3.3 in front; returns (figures, log, exit code)."""
    return run_bench(folder, "pair bench on the stand-ins", BENCH, model, {**IDEAL, **changes})


def expected(**changes):
    """The figures by hand: the line carries r times the encoder's level, each output sits at its
    low or its high by the decoder's thresholds, and a case reads 1 when both match Table 3."""
    params = {**IDEAL, **changes}
    figures = {}
    for tag, ratio in RATIOS.items():
        for level, (want_a, want_b) in SENT.items():
            line = ratio * params[f"level_{level}"]
            a = params["low_a"] if line > params["threshold_a"] else params["high_a"]
            b = params["low_b"] if line > params["threshold_b"] else params["high_b"]
            ok_a = a >= 0.9 if want_a else a <= 0.1
            ok_b = b >= 0.9 if want_b else b <= 0.1
            figures[f"r{tag}_level_{level}"] = float(ok_a and ok_b)
    return figures


def test_bench_as_assumed():
    with open(BENCH, encoding="utf-8") as f:
        text = f.read()
    assert re.search(r"^\.param iu=40u\s*$", text, re.M)
    assert re.search(r"^\.param rline=162\.5\s*$", text, re.M)
    assert re.search(r"^rline out line \{rline\}\s*$", text, re.M)
    assert re.search(r"^vsense line iin 0\s*$", text, re.M)


# A RIGHT PAIR
# The notes give the line current, r times the level in units of the decoder's 40 uA, so a
# reference given to the wrong cell, or Q1 and Q0 swapped, shows in them.
def test_right_pair_decodes_every_case(tmp_path):
    figures, log, code = simulate(tmp_path)
    assert_clean(log, code)
    assert figures == {name: 1.0 for name in NAMES}
    notes = NOTE.findall(log)
    assert len(notes) == 9, log
    for tag, level, microamps, share, volts_a, volts_b in notes:
        line = RATIOS[tag] * int(level)
        assert float(microamps) == pytest.approx(line * UNIT_UA, abs=1e-3)
        assert float(share) == pytest.approx(line, abs=1e-5)
        want_a, want_b = SENT[int(level)]
        assert float(volts_a) == pytest.approx(3.3 * want_a, abs=1e-3)
        assert float(volts_b) == pytest.approx(3.3 * want_b, abs=1e-3)


# RATIOS
# 1.45 I under the decoder's 1.5 I fails at 0.85 and 1, and at 1.3 it is 1.885 I, which decodes.
# 1.2 I at 1.3 is 1.56 I over 1.5 I, and at 0.85 and 1 decodes as I.
@pytest.mark.parametrize("changes, failed", [
    (dict(level_2=1.45), ("r085_level_2", "r100_level_2")),
    (dict(level_1=1.2), ("r130_level_1",)),
])
def test_level_past_threshold_b(tmp_path, changes, failed):
    figures, log, code = simulate(tmp_path, **changes)
    assert_clean(log, code)
    assert figures == {name: float(name not in failed) for name in NAMES}
    assert figures == expected(**changes)


# Just inside and just past the binding limit at each end of the ratio range: 2I at 0.85 and 0 at
# 1.3 against th_b and th_a from above, I at 1.3 and at 0.85 against th_b and th_a from below.
# A ratio applied to the decoder's reference instead would turn each pair around.
@pytest.mark.parametrize("name, changes, holds", [
    ("r085_level_2", dict(level_2=1.77), True),   # 1.5045 I
    ("r085_level_2", dict(level_2=1.76), False),  # 1.496 I
    ("r130_level_1", dict(level_1=1.15), True),   # 1.495 I
    ("r130_level_1", dict(level_1=1.16), False),  # 1.508 I
    ("r085_level_1", dict(level_1=0.595), True),  # 0.50575 I
    ("r085_level_1", dict(level_1=0.585), False),  # 0.49725 I
    ("r130_level_0", dict(level_0=0.38), True),   # 0.494 I
    ("r130_level_0", dict(level_0=0.39), False),  # 0.507 I
])
def test_ratio_limit(tmp_path, name, changes, holds):
    figures, log, code = simulate(tmp_path, **changes)
    assert_clean(log, code)
    assert figures[name] == float(holds)
    assert figures == expected(**changes)


# LOGIC LEVELS
# A is high at level 0 only and B low at level 2 only, so each output level moves its own cases.
@pytest.mark.parametrize("level, value", [
    ("high_a", 0.901), ("high_a", 0.899),
    ("low_a", 0.099), ("low_a", 0.101),
    ("high_b", 0.901), ("high_b", 0.899),
    ("low_b", 0.099), ("low_b", 0.101),
])
def test_logic_limit(tmp_path, level, value):
    figures, log, code = simulate(tmp_path, **{level: value})
    assert_clean(log, code)
    want = expected(**{level: value})
    assert figures == want
    if 0.1 < value < 0.9:
        assert 0.0 in want.values()


# An output that sits at half of vdd is undecided, which is not decoded.
@pytest.mark.parametrize("level, failed", [
    ("high_b", ("level_0", "level_1")),
    ("low_a", ("level_1", "level_2")),
])
def test_undecided_output(tmp_path, level, failed):
    figures, log, code = simulate(tmp_path, **{level: 0.5})
    assert_clean(log, code)
    assert figures == {name: float(not name.endswith(failed)) for name in NAMES}


# BROKEN CASES
# The stand-in fails where IIN is above fail_above. IIN sits at 10 kohm times the line current:
# 0.68 V, 0.8 V, 0.52 V and 1.04 V at 2I for 0.85 and 1 and at I and 2I for 1.3. A failed case has
# no value, and the next case must not show the last value as its own.
@pytest.mark.parametrize("fail_above, failed", [
    (0.9, ("r130_level_2",)),
    (0.5, ("r085_level_2", "r100_level_2", "r130_level_1", "r130_level_2")),
])
def test_failed_operating_point(tmp_path, fail_above, failed):
    figures, log, code = simulate(tmp_path, fail_above=fail_above)
    assert "could not be simulated" in log
    assert figures == {name: None if name in failed else 1.0 for name in NAMES}, log


def test_missing_cell(tmp_path):
    figures, log, code = simulate(tmp_path, model=DECODER_ONLY)
    assert code != 0
    assert "unknown subckt" in log.lower()
    assert "kw_isteer" in log.lower()
    assert figures == {}
