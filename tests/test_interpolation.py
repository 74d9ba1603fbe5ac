import math
import os

import pytest

from conftest import ROOT, THREADS
from kw import char, report

CASES = os.path.join(ROOT, "tests", "cases", "compare")
# every characterised cell with an arc
CELLS = [c for c in char.CHARACTERISED if char.cell_logic(c)]

# POINTS BETWEEN THE NODES
# A fanout of one and two row cells (about 4 fF each) at a fast and a slow input, besides the
# midpoint of every interval of the Liberty's own index.
FIXED_SLEWS = (0.0966, 0.6408)
FIXED_LOADS = (0.004, 0.008)
TABLES = {("delay", True): "cell_rise", ("delay", False): "cell_fall",
          ("slew", True): "rise_transition", ("slew", False): "fall_transition"}


def points(lib, cell, arcs):
    """The (slew, load) points at which the cell's tables are judged: for each index among its
    tables, every midpoint and fixed value inside it, crossed."""
    found = set()
    for pin, y, rising in arcs:
        for field in ("delay", "slew"):
            slews, loads = lib.arc_index(cell, y, pin, TABLES[(field, rising)])
            across = [s for s in char.midpoints(slews) + list(FIXED_SLEWS) if slews[0] < s < slews[-1]]
            along = [c for c in char.midpoints(loads) + list(FIXED_LOADS) if loads[0] < c < loads[-1]]
            found.update((round(s, 6), round(c, 6)) for s in across for c in along)
    return sorted(found)


def test_every_row_cell_with_arcs_is_judged():
    assert CELLS == ["kw_inv_1", "kw_nand2_1", "kw_srlatch"]


def arcs_of(cell):
    return char.arc_keys(char.cell_logic(cell))


# THE COMMITTED TABLES AGAINST NGSPICE

@pytest.mark.long
@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", CELLS)
def test_committed_tables_hold_between_their_nodes(cell, corner, tmp_path):
    lib = report.Liberty(os.path.join(ROOT, "lib", corner, f"{cell}.lib"), [cell])
    arcs = arcs_of(cell)
    where = points(lib, cell, arcs)
    figures = char.arc_figures([char.corners()[corner]], cell, where, THREADS, str(tmp_path))
    problems, count = [], 0
    for (_, pin, y, rising, slew, load), simulated in sorted(figures.items()):
        for k, field in enumerate(("delay", "slew")):
            table = lib.arc_value(cell, y, pin, TABLES[(field, rising)], slew, load)
            what = (f"{cell} {pin} to {y} {'rise' if rising else 'fall'} {field} at {corner}, "
                    f"{slew:g} ns, {load * 1e3:g} fF")
            count += 1
            problem = char.table_problem(simulated[k], table, what)
            if problem:
                problems.append((abs(table / simulated[k] - 1) if simulated[k] else math.inf, problem))
    assert count == len(where) * len(arcs) * 2
    assert not problems, f"{len(problems)} of {count} figures miss:\n" + \
        "\n".join(p for _, p in sorted(problems, reverse=True))


# THE JUDGE

@pytest.mark.parametrize("simulated, table, ok", [
    (0.100, 0.1050, True), (0.100, 0.1051, False),    # 5 % of 100 ps either side
    (0.100, 0.0950, True), (0.100, 0.0949, False),
    (0.030, 0.0320, True), (0.030, 0.03201, False),   # 2 ps over 5 % of 30 ps
    (0.030, 0.0280, True), (0.030, 0.02799, False),
    (-0.010, -0.0119, True), (-0.010, -0.0121, False),  # a negative delay (a slow input)
    (0.0, 0.0019, True), (0.0, 0.0021, False)])
def test_table_within_5_percent_or_2_ps(simulated, table, ok):
    assert (char.table_problem(simulated, table, "case") is None) == ok


@pytest.mark.parametrize("simulated, table", [(None, 0.1), (0.1, None), (float("nan"), 0.1),
                                              (0.1, float("inf")), ("0.1", 0.1), (True, 0.1)])
def test_missing_or_garbled_figure_is_a_miss(simulated, table):
    assert "not a time" in char.table_problem(simulated, table, "case")


def test_midpoints_of_an_unequal_index():
    assert char.midpoints([0.001, 0.003, 0.0234]) == pytest.approx([0.002, 0.0132])
    assert char.midpoints([0.5]) == []


# ps, fF and the load first; cell_rise samples 0.02 + 0.4 t + 6 C + 2 t C (ns, pF)
UNITS = os.path.join(CASES, "units", "kw_inv_1.lib")


def test_arc_index_and_value_in_ns_and_pf_whatever_the_axis_order():
    lib = report.Liberty(UNITS, ["kw_inv_1"])
    slews, loads = lib.arc_index("kw_inv_1", "Y", "A", "cell_rise")
    assert slews == pytest.approx([0.1, 0.2, 0.4]) and loads == pytest.approx([0.005, 0.03])
    t, c = 0.174, 0.0234
    assert lib.arc_value("kw_inv_1", "Y", "A", "cell_rise", t, c) == pytest.approx(
        0.02 + 0.4 * t + 6 * c + 2 * t * c, rel=1e-9)


def test_points_cross_every_midpoint_and_the_fixed_values_inside_the_index():
    lib = report.Liberty(UNITS, ["kw_inv_1"])
    got = points(lib, "kw_inv_1", [("A", "Y", True)])
    assert got == [(s, c) for s in (0.15, 0.3) for c in (0.008, 0.0175)]


def test_missing_arc_or_table_is_refused():
    lib = report.Liberty(UNITS, ["kw_inv_1"])
    with pytest.raises(report.ReportError, match="0 timing groups with related_pin B"):
        lib.arc_index("kw_inv_1", "Y", "B", "cell_rise")
    with pytest.raises(report.ReportError, match="0 pins named Z"):
        lib.arc_value("kw_inv_1", "Z", "A", "cell_rise", 0.1, 0.01)
    with pytest.raises(report.ReportError, match="0 groups cell_rse"):
        lib.arc_value("kw_inv_1", "Y", "A", "cell_rse", 0.1, 0.01)
    with pytest.raises(report.ReportError, match="outside the index"):
        lib.arc_value("kw_inv_1", "Y", "A", "cell_rise", 0.5, 0.01)


def test_table_of_one_variable_is_refused_as_an_arc(tmp_path):
    path = tmp_path / "kw_inv_1.lib"
    text = open(UNITS, encoding="utf-8").read()
    text = text.replace("    variable_2 : input_net_transition;\n", "", 1)
    text = text.replace('    index_2 ("100.0, 200.0, 400.0");\n', "", 1)
    path.write_text(text, encoding="utf-8")
    with pytest.raises(report.ReportError, match="not over input transition and output load"):
        report.Liberty(str(path), ["kw_inv_1"]).arc_index("kw_inv_1", "Y", "A", "cell_rise")


def test_garbled_index_is_refused(tmp_path):
    path = tmp_path / "kw_inv_1.lib"
    path.write_text(open(UNITS, encoding="utf-8").read().replace(
        'index_1 ("5.0, 30.0");', 'index_1 ("5.0, x");', 1), encoding="utf-8")
    lib = report.Liberty(str(path), ["kw_inv_1"])
    with pytest.raises(report.ReportError, match="is not a list of numbers"):
        lib.arc_index("kw_inv_1", "Y", "A", "cell_rise")


def test_latch_figure_missing_is_refused():
    info = char.cell_logic("kw_srlatch")
    point = (0.1, 0.004)
    found = {(pin, y, 0, False, *point): {"delay": 0.1, "slew": 0.1} for pin, y, *_ in info.arcs}
    assert len(char.arc_values(info, found, "delay", point)) == 4
    found[("R_N", "Q", 0, False, *point)] = {"delay": float("nan"), "slew": 0.1}
    with pytest.raises(char.CharError, match="delay of R_N to Q at 0.1 ns, 0.004 pF: no value"):
        char.arc_values(info, found, "delay", point)
