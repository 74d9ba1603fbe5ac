import math
import os
import time

import pytest

from conftest import run
from test_icmp3_hand import folder, read_figures, write

CORNERS = ("typ", "slow")
UNIT = 40e-6
LINE_R = 162.5
EDGE = 100e-12
SUPPLY_UNITS = 3  # the reference branch and both unit sources, whichever way they are steered

# kw_isteer has no layout on this branch, so every run is on the schematics ("extracted" runs on
# the netlists that signoff extracts).
VIEW = "schematic"
VIEW_ARGS = {"schematic": ["--schematic"], "extracted": []}[VIEW]

# The node term leaves out the switch's own time. On a rising change the unit reaches OUT in full
# only when its dump switch's gate (QB) rises, one inverter after the output switch's gate, so
# timed from the output switch's gate I to 2I runs 1.5 to 1.6 times the node term. 0 to 2I starts
# with the diode off, and the diode carries up to half the new current before the half-step,
# which the charge term leaves out (1.28 and 1.37 times from the current's half-step on the
# schematic, 1.8 from the gate). The extracted entries are from a run outside the repository on
# the merged layout; there the 0 to 2I edge from the current's half-step holds (1.13 and 1.14).
RELEASE = "the dump switch releases the unit one inverter after the output switch's gate"
DIODE_SHARE = "the charge term leaves out the diode's share of the current before the half-step"
KNOWN_MISSES = {
    ("schematic", "gate", "1_2", "typ"): RELEASE,
    ("schematic", "gate", "1_2", "slow"): RELEASE,
    ("schematic", "gate", "0_2", "typ"): DIODE_SHARE,
    ("schematic", "gate", "0_2", "slow"): DIODE_SHARE,
    ("schematic", "current", "0_2", "typ"): DIODE_SHARE,
    ("extracted", "gate", "1_2", "typ"): RELEASE,
    ("extracted", "gate", "1_2", "slow"): RELEASE,
    ("extracted", "gate", "0_2", "typ"): DIODE_SHARE,
    ("extracted", "gate", "0_2", "slow"): DIODE_SHARE,
}

# the level at which the input diode's conductance is taken for each edge where the diode
# conducts on both sides: the level the node settles to on 1_2 and 2_1, the level it leaves on
# 1_0 and 2_0 (the diode's conductance at 0 is nil)
CONDUCTANCE_LEVEL = {"1_2": 2, "2_1": 1, "1_0": 1, "2_0": 2}
CHARGED = ("0_1", "0_2")


def cases(starts):
    """(start, change, corner) for every edge and corner, each listed miss as a strict xfail."""
    found = []
    for change in tuple(CONDUCTANCE_LEVEL) + CHARGED:
        for corner in CORNERS:
            for start in starts:
                reason = KNOWN_MISSES.get((VIEW, start, change, corner))
                marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
                found.append(pytest.param(start, change, corner, marks=marks))
    return found


# HAND FORMULAS

def node_term(capacitance, conductance):
    """Time (s) for a node of this capacitance and conductance to pass half of a current step."""
    assert capacitance > 0 and conductance > 0, (capacitance, conductance)
    return capacitance / conductance * math.log(2)


def charge_term(c_low, c_high, v_start, v_half, current):
    """Time (s) to charge the node from v_start to v_half with the whole current, its capacitance
    taken as the mean of the values at either end."""
    assert v_half > v_start and current > 0, (v_start, v_half, current)
    return (c_low + c_high) / 2 * (v_half - v_start) / current


def hand(found, change):
    """The node's hand time (s) for one edge, from one corner's figures."""
    if change in CHARGED:
        return charge_term(found["cnode_0_ff"] * 1e-15, found["cnode_1_ff"] * 1e-15, found[f"vstart_{change}_v"],
                           found[f"vhalf_{change}_v"], found[f"level_{change[-1]}"] * UNIT)
    level = CONDUCTANCE_LEVEL[change]
    return node_term(found[f"cnode_{level}_ff"] * 1e-15, found[f"gnode_{level}_us"] * 1e-6)


# RUNS

@pytest.fixture(scope="module")
def figures():
    """Figures of the table, rate and kw_icmp3 benches at each corner, from one run of each
    through signoff."""
    changes = tuple(CONDUCTANCE_LEVEL) + CHARGED
    names = {
        "isteer_table": [f"{figure}_{change}_ns" for figure in ("delay", "node", "diode") for change in changes]
        + [f"vstart_{change}_v" for change in CHARGED] + ["vhalf_0_1_v", "vhalf_0_2_v"]
        + [f"{figure}_{state}_ff" for figure in ("cnode",) for state in "012"]
        + [f"gnode_{state}_us" for state in "12"] + [f"level_{state}" for state in "12"]
        + [f"idd_{state}_ua" for state in ("0", "1", "2", "unused")] + ["out_1_v", "settle_worst_ns"],
        "isteer_rate": ["level_hold_ns"],
        "icmp3": ["vin_1_v"],
    }
    since = time.time() - 1  # file times can be coarser than the clock
    found = {corner: {} for corner in CORNERS}
    for bench in names:
        r = run(["signoff", "sim", "signoff/kw.toml", bench, "--samples", "0", "-j", "3"] + VIEW_ARGS)
        for corner in CORNERS:
            path = os.path.join(folder(bench, corner), "run.log")
            assert os.path.exists(path), r.stdout + r.stderr
            found[corner].update(read_figures(path, since, names[bench]))
    return found


# NODE
# From the output switch's gate crossing, and apart from the current's half-step at the decoder
# input, to IIN passing the voltage at which the diode carries half the step: within 35 % of the
# node's hand time, which a factor of 2 misses. The gate drive is in neither figure.
@pytest.mark.parametrize("start, change, corner", cases(("gate", "current")))
def test_node_against_hand(figures, start, change, corner):
    found = figures[corner]
    if start == "gate":
        measured = found[f"node_{change}_ns"]
    else:
        measured = found[f"diode_{change}_ns"] - found[f"delay_{change}_ns"]
    assert measured * 1e-9 == pytest.approx(hand(found, change), rel=0.35)


# SUPPLY AND SWING
# Both unit sources run in every state and only their path changes, so the encoder draws 3 I from
# VDD in all four states.
@pytest.mark.parametrize("corner", CORNERS)
def test_supply_against_hand(figures, corner):
    for state in ("0", "1", "2", "unused"):
        assert figures[corner][f"idd_{state}_ua"] * 1e-6 == pytest.approx(SUPPLY_UNITS * UNIT, rel=0.05), state


# OUT at I is the decoder's input at I, from kw_icmp3's own bench with an ideal source, plus the
# line's drop.
@pytest.mark.parametrize("corner", CORNERS)
def test_swing_against_decoder_bench(figures, corner):
    found = figures[corner]
    assert found["out_1_v"] == pytest.approx(found["vin_1_v"] + LINE_R * found["level_1"] * UNIT, rel=0.02)


# RATE
# A level must settle before the next change, so the shortest hold is near the slowest settling
# time from the Q edge, plus the half edge before it.
@pytest.mark.parametrize("corner", CORNERS)
def test_rate_against_settling(figures, corner):
    found = figures[corner]
    assert found["level_hold_ns"] == pytest.approx(found["settle_worst_ns"] + EDGE / 2 * 1e9, rel=0.35)


# HAND FORMULAS WITH MADE-UP NUMBERS

def test_node_term():
    # 30 fF over 150 uS is 0.2 ns
    assert node_term(30e-15, 150e-6) == pytest.approx(0.2e-9 * math.log(2))
    assert node_term(60e-15, 150e-6) == pytest.approx(2 * node_term(30e-15, 150e-6))


@pytest.mark.parametrize("capacitance, conductance", [(0, 1e-4), (1e-14, 0), (-1e-14, 1e-4)])
def test_node_term_refuses(capacitance, conductance):
    with pytest.raises(AssertionError):
        node_term(capacitance, conductance)


def test_charge_term():
    # 20 fF (mean of 10 and 30) over 0.8 V at 40 uA is 0.4 ns
    assert charge_term(10e-15, 30e-15, 0.2, 1.0, 40e-6) == pytest.approx(0.4e-9)
    assert charge_term(10e-15, 30e-15, 0.2, 1.0, 80e-6) == pytest.approx(0.2e-9)


@pytest.mark.parametrize("v_start, v_half, current", [(1.0, 0.2, 40e-6), (0.2, 0.2, 40e-6), (0.2, 1.0, 0)])
def test_charge_term_refuses(v_start, v_half, current):
    with pytest.raises(AssertionError):
        charge_term(10e-15, 30e-15, v_start, v_half, current)


def test_hand_picks_the_level():
    found = {"cnode_0_ff": 10, "cnode_1_ff": 30, "cnode_2_ff": 40, "gnode_1_us": 100, "gnode_2_us": 200,
             "vstart_0_1_v": 0.2, "vhalf_0_1_v": 1.0, "vstart_0_2_v": 0.6, "vhalf_0_2_v": 1.0,
             "level_1": 1.0, "level_2": 2.0}
    assert hand(found, "1_2") == pytest.approx(40e-15 / 200e-6 * math.log(2))
    assert hand(found, "2_1") == pytest.approx(30e-15 / 100e-6 * math.log(2))
    assert hand(found, "1_0") == hand(found, "2_1")
    assert hand(found, "2_0") == hand(found, "1_2")
    assert hand(found, "0_1") == pytest.approx(20e-15 * 0.8 / 40e-6)
    assert hand(found, "0_2") == pytest.approx(20e-15 * 0.4 / 80e-6)


# READER
# The reader is test_icmp3_hand's; these cases hold it to this file's names.

def test_reader_reads_table_names(tmp_path):
    path = write(tmp_path, "run.log", ["pin_cross           =  2.0197e-08", "node_1_2_ns = 0.19821",
                                       "gnode_2_us = 187.621", "level_1 = 1.00649"])
    assert read_figures(path, 0, ["node_1_2_ns", "gnode_2_us", "level_1"]) == {
        "node_1_2_ns": 0.19821, "gnode_2_us": 187.621, "level_1": 1.00649}


@pytest.mark.parametrize("lines", [
    ["node_1_2_ns = 0.2"],
    ["node_1_2_ns = 0.2", "gnode_2_us ="],
    ["node_1_2_ns = 0.2", "gnode_2_us = 1x"],
    ["node_1_2_ns = 0.2", "gnode_2_us = 187", "gnode_2_us = 188"],
], ids=["missing", "without a value", "garbled", "twice"])
def test_reader_refuses(tmp_path, lines):
    path = write(tmp_path, "run.log", lines)
    with pytest.raises((AssertionError, ValueError)):
        read_figures(path, 0, ["node_1_2_ns", "gnode_2_us"])


def test_reader_refuses_stale(tmp_path):
    path = write(tmp_path, "run.log", ["node_1_2_ns = 0.2"])
    with pytest.raises(AssertionError):
        read_figures(path, time.time() + 60, ["node_1_2_ns"])
