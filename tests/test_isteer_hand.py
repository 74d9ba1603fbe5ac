import math
import os
import re
import time

import pytest

from conftest import ROOT
from test_icmp3_hand import (EPS0, MODELS, corner_factors, folder, model_values, read_figures, signoff_sim,
                             write)

CORNERS = ("typ", "slow")
UNIT = 40e-6
LINE_R = 162.5
EDGE = 100e-12
SUPPLY_UNITS = 3  # the reference branch and both unit sources, whichever way they are steered
SCHEMATIC = os.path.join(ROOT, "cells", "kw_isteer", "kw_isteer.spice")
TOLERANCE = 0.35

# Every run is on the netlists that signoff extracts from the layout ("schematic" runs on the
# schematics, whose misses are kept below).
VIEW = "extracted"
VIEW_ARGS = {"schematic": ["--schematic"], "extracted": []}[VIEW]

# The node term leaves out the switch's own time. On a rising change the unit reaches OUT in full
# only when its dump switch's gate (QB) rises, one inverter after the output switch's gate, so
# timed from the output switch's gate I to 2I runs 1.5 to 1.6 times the node term. 0 to 2I starts
# with the diode off, and the diode carries up to half the new current before the half-step,
# which the charge term leaves out (1.28 and 1.37 times from the current's half-step on the
# schematic, 1.35 and 1.8 on the extracted netlist at typ). The edge held on the extracted netlist
# only while the layout coupled Q0B into S0, whose overshoot sped it up.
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
    ("extracted", "current", "0_2", "typ"): DIODE_SHARE,
}

# the level at which the input diode's conductance is taken for each edge where the diode
# conducts on both sides: the level the node settles to on 1_2 and 2_1, the level it leaves on
# 1_0 and 2_0 (the diode's conductance at 0 is nil)
CONDUCTANCE_LEVEL = {"1_2": 2, "2_1": 1, "1_0": 1, "2_0": 2}
CHARGED = ("0_1", "0_2")

# the bits whose output switch each change moves, and the changes where Q rises (the NMOS of the
# first inverter pulls the switch's gate down)
BITS = {"0_1": "0", "1_0": "0", "1_2": "1", "2_1": "1", "0_2": "01", "2_0": "01"}
RISING = ("0_1", "1_2", "0_2")
# each bit's rising and falling change, for the ratio of the two senses
SENSES = {"bit_0": ("0_1", "1_0"), "bit_1": ("1_2", "2_1"), "both": ("0_2", "2_0")}
LEVELS = ("1", "2")


def listed(kind, items):
    """(item, corner) for every item and corner, each listed miss as a strict xfail."""
    found = []
    for item in items:
        for corner in CORNERS:
            reason = KNOWN_MISSES.get((VIEW, kind, item, corner))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            found.append(pytest.param(item, corner, marks=marks))
    return found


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


def agrees(measured, hand):
    """True if the measured figure lies within TOLERANCE of the hand figure."""
    assert hand > 0, hand
    return abs(measured - hand) <= TOLERANCE * hand


# Gate capacitance is the oxide over each gate's drawn area, from the typical model card at both
# corners.
def oxide(model):
    """Gate oxide capacitance (F/m2) of one of the kit's hv devices."""
    card = model_values(os.path.join(MODELS, "sg13g2_moshv_parm.lib"), model.replace("sg13_", "sg13g2_") + "_psp",
                        ("toxo", "epsroxo"), corner_factors(os.path.join(MODELS, "cornerMOShv.lib")))
    return card["epsroxo"] * EPS0 / card["toxo"]


COX = {model: oxide(model) for model in ("sg13_hv_nmos", "sg13_hv_pmos")}


def gate_oxide(schematic, net):
    """Oxide capacitance (F) of the gates on net, each over its drawn width and length."""
    total = 0.0
    with open(schematic, encoding="utf-8") as f:
        for line in f:
            parts = line.split()
            if len(parts) > 6 and parts[0].upper().startswith("M") and parts[2] == net:
                size = dict(p.split("=") for p in parts[6:])
                w, length = (float(size[k].rstrip("u")) * 1e-6 for k in ("w", "l"))
                total += int(size.get("m", "1")) * w * length * COX[parts[5]]
    assert total > 0, f"{schematic}: no gate on {net}"
    return total


def wiring(cells, since, net, extracted):
    """Wiring capacitance (F) on one of kw_isteer's nets in the netlist that a run used: the sum of
    the net's capacitors if it was extracted, nothing on the schematic. Refuses a stale netlist,
    one of the other view and an extracted net without a capacitor."""
    assert os.path.getmtime(cells) >= since, f"{cells} was not written by this run"
    with open(cells, encoding="utf-8") as f:
        text = f.read()
    m = re.search(r"((?:^\*.*\n)*)^\.subckt kw_isteer\b(.*?)^\.ends kw_isteer", text, re.M | re.S)
    assert m, f"{cells}: no kw_isteer"
    assert ("extracted" in m[1]) == extracted, f"{cells}: kw_isteer is not the {VIEW} view"
    found = [float(c[3]) for c in re.finditer(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", m[2], re.M)
             if net.lower() in (c[1].lower(), c[2].lower())]
    assert found or not extracted, f"{cells}: no capacitance on {net}"
    return sum(found)


def gate_drive(load, supply, current):
    """Time (s) for a driver of this mean current to move a gate of this load through half the
    supply."""
    assert load > 0 and supply > 0 and current > 0, (load, supply, current)
    return load * supply / 2 / current


def hand_gate(found, change, oxides):
    """The gate drive's hand time (s) for one change, from one corner's figures and the gates'
    oxide (F) by bit; where both bits move, the later gate."""
    current = found["drive_n_ua" if change in RISING else "drive_p_ua"] * 1e-6
    return max(gate_drive(oxides[bit] + found[f"wiring_{bit}_ff"] * 1e-15, found["supply_v"], current)
               for bit in BITS[change])


def headroom(vdss_source, vdss_switch):
    """Hand headroom (V) under VDD at which a unit leaves its level: the source and its output
    switch each keep their saturation voltage."""
    assert vdss_source > 0 and vdss_switch > 0, (vdss_source, vdss_switch)
    return vdss_source + vdss_switch


# RUNS

# the tests that read the runs share one xdist worker, so that the runs are made once
SAME_RUN = pytest.mark.xdist_group("isteer_hand")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """Figures of the table, rate, output and kw_icmp3 benches at each corner, from one run of
    each through signoff, and the wiring on Q0N and Q1N (fF) in the table bench's netlist."""
    changes = tuple(CONDUCTANCE_LEVEL) + CHARGED
    names = {
        "isteer_table": [f"{figure}_{change}_ns" for figure in ("delay", "node", "diode") for change in changes]
        + [f"vstart_{change}_v" for change in CHARGED] + ["vhalf_0_1_v", "vhalf_0_2_v"]
        + [f"{figure}_{state}_ff" for figure in ("cnode",) for state in "012"]
        + [f"gnode_{state}_us" for state in "12"] + [f"level_{state}" for state in "12"]
        + [f"idd_{state}_ua" for state in ("0", "1", "2", "unused")] + ["out_1_v", "settle_worst_ns"]
        + [f"gate_{change}_ns" for change in BITS],
        "isteer_rate": ["level_hold_ns"],
        "icmp3": ["vin_1_v"],
        "isteer_out": ["supply_v", "drive_n_ua", "drive_p_ua"]
        + [f"{figure}_{level}_v" for figure in ("vdss_source", "vdss_switch") for level in LEVELS]
        + [f"compliance_{level}" for level in LEVELS],
    }
    out = tmp_path_factory.mktemp("signoff")
    since = time.time() - 1  # file times can be coarser than the clock
    r = signoff_sim(out, names, *VIEW_ARGS)
    found = {corner: {} for corner in CORNERS}
    for bench in names:
        for corner in CORNERS:
            path = os.path.join(folder(out, bench, corner), "run.log")
            assert os.path.exists(path), r.stdout + r.stderr
            found[corner].update(read_figures(path, since, names[bench]))
    for corner in CORNERS:
        cells = os.path.join(folder(out, "isteer_table", corner), "cells.spice")
        for bit in "01":
            found[corner][f"wiring_{bit}_ff"] = wiring(cells, since, f"Q{bit}N", VIEW == "extracted") * 1e15
    return found


# NODE
# From the output switch's gate crossing, and apart from the current's half-step at the decoder
# input, to IIN passing the voltage at which the diode carries half the step: within 35 % of the
# node's hand time, which a factor of 2 misses. The gate drive is in neither figure.
@SAME_RUN
@pytest.mark.parametrize("start, change, corner", cases(("gate", "current")))
def test_node_against_hand(figures, start, change, corner):
    found = figures[corner]
    if start == "gate":
        measured = found[f"node_{change}_ns"]
    else:
        measured = found[f"diode_{change}_ns"] - found[f"delay_{change}_ns"]
    assert measured * 1e-9 == pytest.approx(hand(found, change), rel=0.35)


# GATE DRIVE
# From the Q edge to the output switch's gate at vdd/2: the gates on QN (the output switch and the
# second inverter) and the wiring, moved through half the supply by the mean current of the first
# inverter's NMOS (Q rising) or PMOS (Q falling) over that half swing, within 35 %. The term leaves
# out the driver's own drain junctions and its gate-drain overlap, about a tenth of the load.
@SAME_RUN
@pytest.mark.parametrize("change, corner", listed("drive", BITS))
def test_gate_drive_against_hand(figures, change, corner):
    found = figures[corner]
    oxides = {bit: gate_oxide(SCHEMATIC, f"Q{bit}N") for bit in "01"}
    hand = hand_gate(found, change, oxides)
    assert agrees(found[f"gate_{change}_ns"] * 1e-9, hand), (found[f"gate_{change}_ns"], hand * 1e9)


# The two senses differ by the ratio of the two drive currents, so a swapped edge or sense fails
# here even where the hand times are too rough to tell the senses apart.
@SAME_RUN
@pytest.mark.parametrize("pair, corner", listed("senses", SENSES))
def test_gate_senses_against_drive_ratio(figures, pair, corner):
    found = figures[corner]
    rising, falling = SENSES[pair]
    oxides = {bit: gate_oxide(SCHEMATIC, f"Q{bit}N") for bit in "01"}
    hand = hand_gate(found, falling, oxides) / hand_gate(found, rising, oxides)
    measured = found[f"gate_{falling}_ns"] / found[f"gate_{rising}_ns"]
    assert agrees(measured, hand), (measured, hand)


# COMPLIANCE
# VDD less the compliance at each level against the saturation voltages of the unit source and
# its output switch, each taken from a copy biased as the cell is with OUT at 0 V, within 35 %.
@SAME_RUN
@pytest.mark.parametrize("level, corner", listed("compliance", LEVELS))
def test_compliance_against_hand(figures, level, corner):
    found = figures[corner]
    hand = headroom(found[f"vdss_source_{level}_v"], found[f"vdss_switch_{level}_v"])
    measured = found["supply_v"] - found[f"compliance_{level}"]
    assert agrees(measured, hand), (measured, hand)


# SUPPLY AND SWING
# Both unit sources run in every state and only their path changes, so the encoder draws 3 I from
# VDD in all four states.
@SAME_RUN
@pytest.mark.parametrize("corner", CORNERS)
def test_supply_against_hand(figures, corner):
    for state in ("0", "1", "2", "unused"):
        assert figures[corner][f"idd_{state}_ua"] * 1e-6 == pytest.approx(SUPPLY_UNITS * UNIT, rel=0.05), state


# OUT at I is the decoder's input at I, from kw_icmp3's own bench with an ideal source, plus the
# line's drop.
@SAME_RUN
@pytest.mark.parametrize("corner", CORNERS)
def test_swing_against_decoder_bench(figures, corner):
    found = figures[corner]
    assert found["out_1_v"] == pytest.approx(found["vin_1_v"] + LINE_R * found["level_1"] * UNIT, rel=0.02)


# RATE
# A level must settle before the next change, so the shortest hold is near the slowest settling
# time from the Q edge, plus the half edge before it.
@SAME_RUN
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


def test_agrees_just_inside_and_past_the_tolerance():
    assert agrees(1.349, 1.0) and agrees(0.651, 1.0)
    assert not agrees(1.351, 1.0)
    assert not agrees(0.649, 1.0)
    # twice or half the hand figure
    assert not agrees(2.0, 1.0) and not agrees(0.5, 1.0)


@pytest.mark.parametrize("hand", [0, -1.0])
def test_agrees_refuses(hand):
    with pytest.raises(AssertionError):
        agrees(1.0, hand)


def test_gate_drive():
    # 10 fF through 1.65 V at 165 uA is 0.1 ns
    assert gate_drive(10e-15, 3.3, 165e-6) == pytest.approx(0.1e-9)
    assert gate_drive(20e-15, 3.3, 165e-6) == pytest.approx(0.2e-9)
    assert gate_drive(10e-15, 3.3, 330e-6) == pytest.approx(0.05e-9)


@pytest.mark.parametrize("load, supply, current", [(0, 3.3, 1e-4), (1e-14, 0, 1e-4), (1e-14, 3.3, 0), (1e-14, 3.3, -1e-4)])
def test_gate_drive_refuses(load, supply, current):
    with pytest.raises(AssertionError):
        gate_drive(load, supply, current)


@pytest.mark.parametrize("drives", [(300, 100), (100, 300)])
@pytest.mark.parametrize("wires", [(1, 3), (3, 1)])
def test_hand_gate_picks_the_sense_and_the_later_bit(drives, wires):
    found = {"supply_v": 3.0, "drive_n_ua": drives[0], "drive_p_ua": drives[1],
             "wiring_0_ff": wires[0], "wiring_1_ff": wires[1]}
    oxides = {"0": 9e-15, "1": 9e-15}
    loads = {"0": (9 + wires[0]) * 1e-15, "1": (9 + wires[1]) * 1e-15}
    for change in ("0_1", "1_2"):
        assert hand_gate(found, change, oxides) == pytest.approx(loads[BITS[change]] * 1.5 / (drives[0] * 1e-6))
    for change in ("1_0", "2_1"):
        assert hand_gate(found, change, oxides) == pytest.approx(loads[BITS[change]] * 1.5 / (drives[1] * 1e-6))
    assert hand_gate(found, "0_2", oxides) == pytest.approx(12e-15 * 1.5 / (drives[0] * 1e-6))
    assert hand_gate(found, "2_0", oxides) == pytest.approx(12e-15 * 1.5 / (drives[1] * 1e-6))


# A measured rising and falling gate drive swapped against the hand figures fails the ratio
# check, with made-up figures whose senses differ by 1.7 times.
def test_swapped_senses_fail_the_ratio():
    hand = gate_drive(10e-15, 3.3, 90e-6) / gate_drive(10e-15, 3.3, 160e-6)
    assert agrees(0.12 / 0.07, hand)
    assert not agrees(0.07 / 0.12, hand)


def test_headroom():
    assert headroom(0.37, 0.56) == pytest.approx(0.93)
    assert headroom(0.56, 0.37) == headroom(0.37, 0.56)


@pytest.mark.parametrize("vdss_source, vdss_switch", [(0, 0.5), (0.4, 0), (-0.4, 0.5)])
def test_headroom_refuses(vdss_source, vdss_switch):
    with pytest.raises(AssertionError):
        headroom(vdss_source, vdss_switch)


def test_gate_oxide_of_the_schematic(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt c Q0N X S0 OUT VDD VSS VPW\n"
                    "MO0 OUT Q0N S0 VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1\n"
                    "MNQ0B X Q0N VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=2\n"
                    "MNQ0N Q0N X VSS VPW sg13_hv_nmos w=5u l=1u ng=1 m=1\n"
                    ".ends c\n", encoding="utf-8")
    expected = 1e-12 * COX["sg13_hv_pmos"] + 2 * 0.408e-12 * COX["sg13_hv_nmos"]
    assert gate_oxide(path, "Q0N") == pytest.approx(expected)
    with pytest.raises(AssertionError):
        gate_oxide(path, "Q1N")


def test_oxide_of_the_card():
    # the kit's thick oxide lies near 7 nm, 4 to 6 fF/um2
    for model in COX:
        assert 4e-3 < COX[model] < 6e-3, model


# WIRING READER

EXTRACTED = ["* The cells of bench isteer_table", "* kw_isteer, extracted by Magic",
             ".subckt kw_isteer Q1 Q0 IREF OUT VDD VSS VPW", "X4 q0n Q0 VSS VPW sg13_hv_nmos w=0.68u l=0.6u",
             "Cw16 OUT q0n 2.9e-16", "Cw27 Q0 q0n 1.8e-15", "Cw40 q1n VDD 1.2e-15", ".ends kw_isteer",
             "* kw_icmp3, extracted by Magic", ".subckt kw_icmp3 IIN IREF A B VDD VSS VPW",
             "Cw1 q0n IIN 5e-15", ".ends kw_icmp3"]
SCHEMATIC_CELLS = ["* The cells of bench isteer_table", ".subckt kw_isteer Q1 Q0 IREF OUT VDD VSS VPW",
                   "XMNQ0N Q0N Q0 VSS VPW sg13_hv_nmos w=0.68u l=0.6u ng=1 m=1", ".ends kw_isteer"]


def test_wiring_reads_the_cell_net(tmp_path):
    path = write(tmp_path, "cells.spice", EXTRACTED)
    assert wiring(path, 0, "Q0N", True) == pytest.approx(2.09e-15)
    assert wiring(path, 0, "Q1N", True) == pytest.approx(1.2e-15)
    path = write(tmp_path, "cells.spice", SCHEMATIC_CELLS)
    assert wiring(path, 0, "Q0N", False) == 0


@pytest.mark.parametrize("lines, net, extracted", [
    (EXTRACTED, "Q0N", False),
    (SCHEMATIC_CELLS, "Q0N", True),
    (EXTRACTED, "Q0B", True),
    (EXTRACTED[-4:], "Q0N", True),
], ids=["extracted for the schematic", "schematic for the extracted", "no capacitance", "no kw_isteer"])
def test_wiring_refuses(tmp_path, lines, net, extracted):
    path = write(tmp_path, "cells.spice", lines)
    with pytest.raises(AssertionError):
        wiring(path, 0, net, extracted)


def test_wiring_refuses_stale(tmp_path):
    path = write(tmp_path, "cells.spice", EXTRACTED)
    with pytest.raises(AssertionError):
        wiring(path, time.time() + 60, "Q0N", True)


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


def test_reader_reads_drive_and_compliance_names(tmp_path):
    path = write(tmp_path, "run.log", ["supply_v = 3.3", "drive_n_ua = 282.044", "vdss_switch_2_v = 0.563894",
                                       "compliance_1        =  2.237974e+00", "gate_2_0_ns = 0.1241"])
    assert read_figures(path, 0, ["supply_v", "drive_n_ua", "vdss_switch_2_v", "compliance_1", "gate_2_0_ns"]) == {
        "supply_v": 3.3, "drive_n_ua": 282.044, "vdss_switch_2_v": 0.563894, "compliance_1": 2.237974,
        "gate_2_0_ns": 0.1241}


@pytest.mark.parametrize("lines", [
    ["drive_n_ua = 282.0", "compliance_1 = 2.238"],
    ["drive_n_ua = 282.0", "drive_p_ua = 155.5.1", "compliance_1 = 2.238"],
    ["drive_n_ua = 282.0", "drive_p_ua =", "compliance_1 = 2.238"],
    ["drive_n_ua = 282.0", "drive_p_ua = 155.5", "compliance_1 = inf"],
], ids=["missing", "garbled", "without a value", "infinite"])
def test_reader_refuses_drive_and_compliance(tmp_path, lines):
    path = write(tmp_path, "run.log", lines)
    with pytest.raises((AssertionError, ValueError)):
        read_figures(path, 0, ["drive_n_ua", "drive_p_ua", "compliance_1"])


def test_reader_refuses_stale(tmp_path):
    path = write(tmp_path, "run.log", ["node_1_2_ns = 0.2"])
    with pytest.raises(AssertionError):
        read_figures(path, time.time() + 60, ["node_1_2_ns"])
