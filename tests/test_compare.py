import os
import sys

import pytest

from conftest import ROOT, run
from kw import report

CASES = os.path.join(ROOT, "tests", "cases", "compare")
TYP = os.path.join(CASES, "typ")  # the kit's units, the point on each table's index
UNITS = os.path.join(CASES, "units")  # ps, fF and nW, load first, the point between nodes

# A case that the report gets wrong stays, listed here by its id with the reason. It runs as
# xfail(strict=True), so a fix shows up as a failure to clear.
KNOWN_MISSES = {}


def known_miss(name):
    if name in KNOWN_MISSES:
        return pytest.mark.xfail(reason=KNOWN_MISSES[name], strict=True)
    return ()


# HAND VALUES
# Every stand-in table samples a + b t + c C + d t C (t in ns, C in pF, the value in ns or pJ),
# which bilinear interpolation gives back on any grid. At t = 0.174 and C = 0.0234:
#   cell_rise        0.02 + 0.4 t + 6 C + 2 t C    = 0.2381432
#   cell_fall        0.015 + 0.3 t + 5 C + 1 t C   = 0.1882716
#   rise_transition  0.01 + 0.2 t + 9 C            = 0.2554
#   fall_transition  0.008 + 0.15 t + 7 C          = 0.1979
#   rise_power       0.01 + 0.02 t - 0.05 C        = 0.01231
#   fall_power       0.012 + 0.01 t - 0.04 C       = 0.012804
# Input B adds 0.005 to each table, so twice that to the energy.
ARC_A = {"cell_rise": 0.2381432, "cell_fall": 0.1882716, "rise_transition": 0.2554,
         "fall_transition": 0.1979, "energy": 0.025114}
ARC_B = {"cell_rise": 0.2431432, "cell_fall": 0.1932716, "rise_transition": 0.2604,
         "fall_transition": 0.2029, "energy": 0.035114}

HAND = {
    "kw_inv_1": {"area": 9.072, "output": "Y", "arcs": {"A": ARC_A},
                 "inputs": {"A": {"capacitance": 0.0045, "rise_capacitance": 0.0046,
                                  "fall_capacitance": 0.0044}},
                 "leakage": 1.5, "states": {"!A": 2.0, "A": 1.0}},
    "kw_nand2_1": {"area": 12.7008, "output": "Y", "arcs": {"A": ARC_A, "B": ARC_B},
                   "inputs": {"A": {"capacitance": 0.0047, "rise_capacitance": 0.0048,
                                    "fall_capacitance": 0.0046},
                              "B": {"capacitance": 0.0049, "rise_capacitance": 0.005,
                                    "fall_capacitance": 0.0048}},
                   "leakage": 2.25, "states": {"!A&!B": 0.5, "!A&B": 1.5, "A&!B": 3.0, "A&B": 4.0}},
}

# The kit's typ tables at index_1[2], index_2[1], as they stand in its file (ns, pJ, pF, pW)
KIT = {
    "sg13g2_inv_1": {
        "area": 5.4432, "leakage": 63.0032, "states": {"A&!Y": 82.469, "!A&Y": 43.5374},
        "arcs": {"A": {"cell_rise": 0.16103, "cell_fall": 0.151895, "rise_transition": 0.128637,
                       "fall_transition": 0.108866, "energy": 0.00165515 + 0.00171572}},
        "inputs": {"A": {"capacitance": 0.00286745, "rise_capacitance": 0.0029192,
                         "fall_capacitance": 0.00281571}}},
    "sg13g2_nand2_1": {
        "area": 7.2576, "leakage": 81.2456,
        "states": {"!A&!B": 49.0589, "!A&B": 67.7793, "A*!B": 43.355, "A*B": 164.789},
        "arcs": {"A": {"cell_rise": 0.163308, "cell_fall": 0.201198, "rise_transition": 0.129935,
                       "fall_transition": 0.163075, "energy": 0.00176929 + 0.00242011},
                 "B": {"cell_rise": 0.1681, "cell_fall": 0.196359, "rise_transition": 0.133106,
                       "fall_transition": 0.154704, "energy": 0.00186873 + 0.00405342}},
        "inputs": {"A": {"capacitance": 0.00288593, "rise_capacitance": 0.00292764,
                         "fall_capacitance": 0.00284422},
                   "B": {"capacitance": 0.00297812, "rise_capacitance": 0.00309603,
                         "fall_capacitance": 0.0028602}}},
}


def assert_figures(found, expected):
    assert found["area"] == pytest.approx(expected["area"], rel=1e-9)
    assert found["leakage"] == pytest.approx(expected["leakage"], rel=1e-9)
    assert found["states"] == pytest.approx(expected["states"], rel=1e-9)
    assert set(found["arcs"]) == set(expected["arcs"])
    for pin, arc in expected["arcs"].items():
        assert found["arcs"][pin] == pytest.approx(arc, rel=1e-9), pin
        assert found["inputs"][pin] == pytest.approx(expected["inputs"][pin], rel=1e-9), pin


def variant(tmp_path, source, *changes, folder="lib"):
    """A copy of a stand-in Liberty with each (old, new) replaced; every old must be there."""
    text = open(source, encoding="utf-8").read()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    out = tmp_path / folder
    out.mkdir(exist_ok=True)
    path = out / os.path.basename(source)
    path.write_text(text, encoding="utf-8")
    return str(path)


def lib_dir(tmp_path, inv=(), nand2=(), source=TYP):
    """Both stand-ins copied into one folder, each with its changes."""
    variant(tmp_path, os.path.join(source, "kw_inv_1.lib"), *inv)
    variant(tmp_path, os.path.join(source, "kw_nand2_1.lib"), *nand2)
    return str(tmp_path / "lib")


@pytest.fixture(scope="module")
def kit_lib():
    path = report.kit_typ_lib()
    return path, report.Liberty(path, {"sg13g2_inv_1", "sg13g2_nand2_1"})


# INTERPOLATION

GRID_1 = [0.1, 0.2, 0.5]
GRID_2 = [1.0, 3.0, 4.0]
ROWS = [[1.0, 2.0, 7.0], [3.0, 5.0, 11.0], [13.0, 17.0, 19.0]]


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(3))
def test_exact_at_each_node(i, j):
    assert report.interpolate(GRID_1, GRID_2, ROWS, GRID_1[i], GRID_2[j], "t") == ROWS[i][j]


def test_bilinear_between_nodes():
    square = [[1.0, 2.0], [3.0, 5.0]]
    assert report.interpolate([0.0, 1.0], [0.0, 1.0], square, 0.5, 0.5, "t") == pytest.approx(2.75)
    # 0.75 of row 0 and 0.25 of row 1 give 1.5 and 2.75, halfway between them 2.125
    assert report.interpolate([0.0, 1.0], [0.0, 1.0], square, 0.25, 0.5, "t") == pytest.approx(2.125)
    # the axes are not interchangeable: 0.25 along index_2 gives 1.75 and 4.5, halfway 3.125
    assert report.interpolate([0.0, 1.0], [0.0, 1.0], square, 0.5, 0.25, "t") == pytest.approx(2.375)


def test_bilinear_on_unequal_spacing():
    # between 0.2 and 0.5 a third of the way, between 3.0 and 4.0 halfway
    # row 0.2: 5 + 0.5 * 6 = 8, row 0.5: 17 + 0.5 * 2 = 18, a third of the way 8 + 10 / 3
    assert report.interpolate(GRID_1, GRID_2, ROWS, 0.3, 3.5, "t") == pytest.approx(8 + 10 / 3)


def test_one_variable_table():
    assert report.interpolate([0.0, 1.0, 3.0], None, [[0.0, 1.0, 5.0]], 2.0, None, "t") == pytest.approx(3.0)
    assert report.interpolate([0.0, 1.0, 3.0], None, [[0.0, 1.0, 5.0]], 3.0, None, "t") == 5.0


@pytest.mark.parametrize("x1, x2", [(0.1 * (1 - 1e-6), 2.0), (0.5 * (1 + 1e-6), 2.0),
                                    (0.3, 1.0 * (1 - 1e-6)), (0.3, 4.0 * (1 + 1e-6))],
                         ids=["below_index_1", "above_index_1", "below_index_2", "above_index_2"])
def test_just_outside_the_index_fails(x1, x2):
    with pytest.raises(report.ReportError, match="outside the index"):
        report.interpolate(GRID_1, GRID_2, ROWS, x1, x2, "t")


def test_garbled_numbers_fail():
    with pytest.raises(report.ReportError, match="not a list of numbers"):
        report.numbers("0.1, abc, 0.3", "t")
    with pytest.raises(report.ReportError, match="not a list of numbers"):
        report.numbers("0.1, nan", "t")
    with pytest.raises(report.ReportError, match="not a list of numbers"):
        report.numbers("", "t")


# UNITS

HEADER = """library (x) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  nom_temperature : 25;
}
"""


def header(tmp_path, old=None, new=None):
    text = HEADER
    if old is not None:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "x.lib"
    path.write_text(text, encoding="utf-8")
    return report.Liberty(str(path), set())


@pytest.mark.parametrize("old, new, key, value", [
    ('"1ns"', '"1ps"', "time", 1e-3),
    ('"1ns"', '"100ps"', "time", 0.1),
    ('"1pW"', '"1nW"', "leakage", 1e3),
    ('"1pW"', '"1uW"', "leakage", 1e6),
    ("(1, pf)", "(1, ff)", "capacitance", 1e-3),
    ("(1, pf)", "(10, fF)", "capacitance", 1e-2),
    ('"1V"', '"1mV"', "voltage", 1e-3),
])
def test_units_converted(tmp_path, old, new, key, value):
    lib = header(tmp_path, old, new)
    assert getattr(lib, key) == pytest.approx(value, rel=1e-12)


def test_energy_unit_is_capacitance_times_voltage_squared(tmp_path):
    assert header(tmp_path).energy == 1.0
    assert header(tmp_path, '"1V"', '"100mV"').energy == pytest.approx(1e-2, rel=1e-12)
    assert header(tmp_path, "(1, pf)", "(1, ff)").energy == pytest.approx(1e-3, rel=1e-12)


@pytest.mark.parametrize("old, new", [
    ('"1ns"', '"1us"'), ('"1ns"', '"2ns"'), ('"1pW"', '"1fW"'), ('"1V"', '"1kV"'),
    ("(1, pf)", "(1, nf)"), ("(1, pf)", "(0, pf)"), ("(1, pf)", "(x, pf)"), ("(1, pf)", "(1)"),
], ids=["time_us", "time_2ns", "leakage_fW", "voltage_kV", "cap_nf", "cap_zero", "cap_garbled",
        "cap_no_unit"])
def test_unknown_unit_refused(tmp_path, old, new):
    with pytest.raises(report.ReportError, match=r"x\.lib: .*not a unit we know"):
        header(tmp_path, old, new)


@pytest.mark.parametrize("line", ['  time_unit : "1ns";\n', '  capacitive_load_unit (1, pf);\n'])
def test_missing_unit_refused(tmp_path, line):
    with pytest.raises(report.ReportError, match=r"x\.lib: no (time_unit|capacitive_load_unit)"):
        header(tmp_path, line, "")


def test_missing_corner_refused(tmp_path):
    with pytest.raises(report.ReportError, match=r"x\.lib: no nom_voltage"):
        header(tmp_path, "  nom_voltage : 3.3;\n", "")


# FIGURES OF THE STAND-INS

@pytest.mark.parametrize("folder", [TYP, UNITS], ids=["kit_units", "other_units"])
@pytest.mark.parametrize("name", ["kw_inv_1", "kw_nand2_1"])
def test_stand_in_figures_against_hand_values(folder, name):
    lib = report.Liberty(os.path.join(folder, f"{name}.lib"), {name})
    assert_figures(lib.figures(name), HAND[name])


def test_exact_at_the_corner_node():
    """At (0.0966 ns, 0.001 pF) the figures are the first values in the file as they stand."""
    lib = report.Liberty(os.path.join(TYP, "kw_inv_1.lib"), {"kw_inv_1"})
    arc = lib.figures("kw_inv_1", 0.0966, 0.001)["arcs"]["A"]
    assert arc["cell_rise"] == 0.0648332
    assert arc["fall_transition"] == pytest.approx(0.008 + 0.15 * 0.0966 + 7 * 0.001, rel=1e-12)


def test_voltage_unit_scales_energy(tmp_path):
    path = variant(tmp_path, os.path.join(UNITS, "kw_inv_1.lib"), ('"1V"', '"100mV"'))
    arc = report.Liberty(path, {"kw_inv_1"}).figures("kw_inv_1")["arcs"]["A"]
    assert arc["energy"] == pytest.approx(ARC_A["energy"] * 1e-2, rel=1e-9)
    assert arc["cell_rise"] == pytest.approx(ARC_A["cell_rise"], rel=1e-9)


INV_TYP = os.path.join(TYP, "kw_inv_1.lib")


def test_table_index_from_the_template(tmp_path):
    """The typ stand-in's tables carry their own index; without it the template's serves."""
    index = '          index_1 ("0.0966, 0.174, 0.3294");\n          index_2 ("0.001, 0.0234, 0.039");\n'
    path = variant(tmp_path, os.path.join(TYP, "kw_inv_1.lib"), (index, ""))
    assert_figures(report.Liberty(path, {"kw_inv_1"}).figures("kw_inv_1"), HAND["kw_inv_1"])


def test_table_index_before_the_template(tmp_path):
    """A template whose index does not reach the point is not used where the table has its own."""
    path = variant(tmp_path, os.path.join(TYP, "kw_inv_1.lib"),
                   ('    index_1 ("0.0966, 0.174, 0.3294");\n    index_2',
                    '    index_1 ("1, 2, 3");\n    index_2'))
    assert_figures(report.Liberty(path, {"kw_inv_1"}).figures("kw_inv_1"), HAND["kw_inv_1"])


def table_block(path, kind):
    """The text of the first table of that kind in a stand-in, its closing brace included."""
    text = open(path, encoding="utf-8").read()
    start = text.index(f"        {kind} (")
    return text[start:text.index("        }\n", start) + len("        }\n")]


def test_scalar_table(tmp_path):
    path = os.path.join(TYP, "kw_inv_1.lib")
    scalar = '        cell_rise (scalar) {\n          values ("0.5");\n        }\n'
    path = variant(tmp_path, path, (table_block(path, "cell_rise"), scalar))
    assert report.Liberty(path, {"kw_inv_1"}).figures("kw_inv_1")["arcs"]["A"]["cell_rise"] == 0.5


@pytest.mark.parametrize("variable, index, values, expected", [
    ("input_net_transition", "0.1, 0.2", "1.0, 2.0", 1.74),
    ("total_output_net_capacitance", "0.0134, 0.0334", "1.0, 3.0", 2.0),
], ids=["transition", "load"])
def test_one_variable_table_in_a_file(tmp_path, variable, index, values, expected):
    path = os.path.join(TYP, "kw_inv_1.lib")
    template = (f"  lu_table_template (ONE) {{\n    variable_1 : {variable};\n"
                f'    index_1 ("{index}");\n  }}\n  cell (kw_inv_1) {{')
    table = f'        cell_fall (ONE) {{\n          values ("{values}");\n        }}\n'
    path = variant(tmp_path, path, (table_block(path, "cell_fall"), table),
                   ("  cell (kw_inv_1) {", template))
    fall = report.Liberty(path, {"kw_inv_1"}).figures("kw_inv_1")["arcs"]["A"]["cell_fall"]
    assert fall == pytest.approx(expected, rel=1e-12)


def test_corner_from_operating_conditions(tmp_path):
    path = variant(tmp_path, INV_TYP, ("  nom_temperature : 25;\n  nom_voltage : 3.3;\n",
                                       "  operating_conditions (slow) {\n    process : 1;\n"
                                       "    temperature : 125;\n    voltage : 3.0;\n  }\n"))
    lib = report.Liberty(path, {"kw_inv_1"})
    assert (lib.supply, lib.temperature) == (3.0, 125.0)


# REFUSALS

INV = os.path.join(TYP, "kw_inv_1.lib")
NAND2 = os.path.join(TYP, "kw_nand2_1.lib")


def refused(path, name, match):
    with pytest.raises(report.ReportError, match=match) as e:
        report.Liberty(path, {name}).figures(name)
    assert os.path.basename(path) in str(e.value)


def test_missing_liberty_refused(tmp_path):
    refused(str(tmp_path / "kw_inv_1.lib"), "kw_inv_1", "cannot read the Liberty")


def test_unreadable_liberty_refused(tmp_path):
    path = tmp_path / "kw_inv_1.lib"
    path.write_bytes(b"library (x) { comment : \"\xff\xfe\"; }\n")
    refused(str(path), "kw_inv_1", "cannot read the Liberty")


@pytest.mark.parametrize("text", ["library (x) { cell (kw_inv_1) { area : ; ", "",
                                  "library (x) { } library (y) { }"],
                         ids=["cut_short", "empty", "two_libraries"])
def test_unparsable_liberty_refused(tmp_path, text):
    path = tmp_path / "kw_inv_1.lib"
    path.write_text(text, encoding="utf-8")
    refused(str(path), "kw_inv_1", "liberty-parser cannot parse")


def test_top_group_not_library_refused(tmp_path):
    path = variant(tmp_path, INV, ("library (kw_inv_1_typ)", "cell (kw_inv_1_typ)"))
    refused(path, "kw_inv_1", "top group is cell")


def test_missing_cell_refused():
    refused(INV, "kw_nand2_1", "0 cells named kw_nand2_1")


def test_missing_arc_refused(tmp_path):
    path = variant(tmp_path, NAND2, ('related_pin : "B";\n        timing_sense',
                                     'related_pin : "C";\n        timing_sense'))
    refused(path, "kw_nand2_1", "arc B to Y: 0 timing groups with related_pin B")


def test_two_arcs_for_one_pin_refused(tmp_path):
    path = variant(tmp_path, NAND2, ('related_pin : "B";\n        timing_sense',
                                     'related_pin : "A";\n        timing_sense'))
    refused(path, "kw_nand2_1", "arc A to Y: 2 timing groups with related_pin A")


def test_missing_internal_power_refused(tmp_path):
    path = variant(tmp_path, NAND2, ('internal_power () {\n        related_pin : "B"',
                                     'internal_power () {\n        related_pin : "C"'))
    refused(path, "kw_nand2_1", "arc B to Y: 0 internal_power groups with related_pin B")


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                   "rise_power", "fall_power"])
def test_missing_table_refused(tmp_path, table):
    path = variant(tmp_path, INV, (f"        {table} (", f"        other_{table} ("))
    refused(path, "kw_inv_1", f"0 groups {table}, not one")


def test_point_outside_the_table_refused(tmp_path):
    path = variant(tmp_path, INV, ('          index_1 ("0.0966, 0.174, 0.3294");',
                                   '          index_1 ("0.0966, 0.12, 0.1739");'))
    refused(path, "kw_inv_1", r"cell_rise, index_1: the point 0.174 is outside the index 0.0966 to 0.1739")


def test_point_outside_a_ps_table_refused(tmp_path):
    path = variant(tmp_path, os.path.join(UNITS, "kw_inv_1.lib"),
                   ('index_1 ("5.0, 30.0")', 'index_1 ("5.0, 23.39")'))
    refused(path, "kw_inv_1", r"index_1: the point 0.0234 is outside the index 0.005 to 0.02339")


@pytest.mark.parametrize("old, new, match", [
    ('"0.095948, 0.2381432, 0.337172"', '"0.095948, abc, 0.337172"', "not a list of numbers"),
    ('"0.095948, 0.2381432, 0.337172"', '"0.095948, 0.2381432"', r"values are 3 rows of \[2, 3\]"),
    ('          index_1 ("0.0966, 0.174, 0.3294");', '          index_1 ("0.0966, 0.3294, 0.174");',
     "index_1 does not rise"),
    ("        cell_rise (DELAY_3x3)", "        cell_rise (DELAY_9x9)", "0 templates named DELAY_9x9"),
    ("variable_1 : input_net_transition", "variable_1 : related_pin_transition",
     "neither an input transition nor an output load"),
    ("variable_2 : total_output_net_capacitance;\n    index_1 (\"0.0966, 0.174, 0.3294\");\n    "
     "index_2 (\"0.001, 0.0234, 0.039\");\n  }\n  power",
     "variable_2 : input_net_transition;\n    index_1 (\"0.0966, 0.174, 0.3294\");\n    "
     "index_2 (\"0.001, 0.0234, 0.039\");\n  }\n  power", "the same variable twice"),
    ("area : 9.072", "area : abc", "area in cell kw_inv_1 is 'abc', not a number"),
    ("  cell_leakage_power : 1.5;\n", "", "no cell_leakage_power"),
    ('      when : "A";\n', '      when : "!A";\n', "two leakage_power groups for when !A"),
    ('      when : "A";\n', "", "a leakage_power group has no when"),
    ("      direction : output;", "      direction : input;", "0 output pins"),
    ("  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_rise : ten;",
     "slew_lower_threshold_pct_rise in library .* not a number"),
    ("        cell_rise (DELAY_3x3)", "        cell_rise (scalar)", "a scalar table holds more than one"),
    ("variable_2 : total_output_net_capacitance;\n    index_1 (\"0.0966, 0.174, 0.3294\");\n    "
     "index_2 (\"0.001, 0.0234, 0.039\");\n  }\n  power",
     "variable_2 : total_output_net_capacitance;\n    variable_3 : input_net_transition;\n    "
     "index_1 (\"0.0966, 0.174, 0.3294\");\n  }\n  power", "has three variables"),
    ("  nom_process : 1;\n", '  time_unit : "1ns";\n', "2 time_unit attributes in library"),
], ids=["values_garbled", "values_short_row", "index_falls", "template_missing", "variable_unknown",
        "variable_twice", "area_garbled", "cell_leakage_missing", "when_twice", "when_missing",
        "no_output", "threshold_garbled", "scalar_of_nine", "three_variables", "unit_twice"])
def test_garbled_stand_in_refused(tmp_path, old, new, match):
    path = variant(tmp_path, INV, (old, new))
    refused(path, "kw_inv_1", match)


def test_table_without_index_refused(tmp_path):
    index = '          index_1 ("0.0966, 0.174, 0.3294");\n          index_2 ("0.001, 0.0234, 0.039");\n'
    template = '    index_1 ("0.0966, 0.174, 0.3294");\n    index_2 ("0.001, 0.0234, 0.039");\n  }\n  power'
    path = variant(tmp_path, INV, (index, ""), (template, "  }\n  power"))
    refused(path, "kw_inv_1", "cell_rise: no index_1 in the table or its template")


def test_no_leakage_states_refused(tmp_path):
    text = open(INV, encoding="utf-8").read()
    start = text.index("    leakage_power () {")
    end = text.index("    pg_pin (VDD)")
    path = variant(tmp_path, INV, (text[start:end], ""))
    refused(path, "kw_inv_1", "no leakage_power groups with when")


# THE REPORT AGAINST THE KIT'S OWN TYP LIBRARY

@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_nand2_1"])
def test_kit_figures_at_the_point(kit_lib, name):
    path, lib = kit_lib
    assert (lib.time, lib.capacitance, lib.leakage, lib.energy) == (1.0, 1.0, 1.0, 1.0)
    assert (lib.supply, lib.temperature) == (1.2, 25.0)
    assert lib.thresholds["slew_lower_threshold_pct_rise"] == 20.0
    assert_figures(lib.figures(name), KIT[name])


def test_report_from_the_kit(kit_lib):
    path, _ = kit_lib
    text = report.compare(TYP, path)
    assert text.splitlines()[0].startswith("Generated by `python -m kw.report compare`")
    head = ("| figure | unit | ours, kw_inv_1.lib (typ, 3.3 V, 25 C) | "
            "kit, sg13g2_stdcell_typ_1p20V_25C.lib (1.2 V, 25 C) | ratio |")
    assert head in text
    for row in ["| area | um2 | 9.07 | 5.44 | 1.67 |",
                "| A to Y rise delay | ps | 238.1 | 161.0 | 1.48 |",
                "| A to Y fall transition | ps | 197.9 | 108.9 | 1.82 |",
                "| A to Y switching energy | fJ | 25.114 | 3.371 | 7.45 |",
                "| A capacitance | fF | 4.500 | 2.867 | 1.57 |",
                "| leakage (cell_leakage_power) | pW | 1.5 | 63 | 0.0238 |",
                "| leakage, least state | pW | 1 (A) | 43.54 (!A&Y) | 0.023 |",
                "| leakage, greatest state | pW | 2 (!A) | 82.47 (A&!Y) | 0.0243 |",
                "| B to Y fall delay | ps | 193.3 | 196.4 | 0.98 |",
                "| leakage, greatest state | pW | 4 (A&B) | 164.8 (A*B) | 0.0243 |"]:
        assert row in text, row
    assert "The supplies differ (ours at 3.3 V against the kit's 1.2 V)" in text
    assert "nothing gates on them" in text
    assert "C V^2 is not in it (0.0234 pF gives 254.8 fJ at 3.3 V and 33.7 fJ at 1.2 V)" in text


def test_report_the_same_from_other_units(kit_lib):
    path, _ = kit_lib
    typ = report.compare(TYP, path).splitlines()
    units = report.compare(UNITS, path).splitlines()
    changed = [(a, b) for a, b in zip(typ, units) if a != b]
    assert len(typ) == len(units)
    assert all("typ" in a and "units" in b for a, b in changed), changed


def test_leakage_states_in_either_order(tmp_path, kit_lib):
    path, _ = kit_lib
    swapped = ('      when : "!A";\n      value : 2.0;', '      when : "A";\n      value : 1.0;')
    folder = lib_dir(tmp_path, inv=[(swapped[0], "FIRST"), (swapped[1], swapped[0]), ("FIRST", swapped[1])])
    text = report.compare(folder, path)
    assert "| leakage, least state | pW | 1 (A) | 43.54 (!A&Y) | 0.023 |" in text
    assert "| leakage, greatest state | pW | 2 (!A) | 82.47 (A&!Y) | 0.0243 |" in text
    first = open(os.path.join(folder, "kw_inv_1.lib"), encoding="utf-8").read()
    assert first.index('when : "A"') < first.index('when : "!A"')


def test_thresholds_that_differ_refused(tmp_path, kit_lib):
    path, _ = kit_lib
    folder = lib_dir(tmp_path, nand2=[("slew_upper_threshold_pct_fall : 80",
                                       "slew_upper_threshold_pct_fall : 90")])
    with pytest.raises(report.ReportError, match="kw_nand2_1.lib and .* different thresholds "
                                                 r"\(slew_upper_threshold_pct_fall\)"):
        report.compare(folder, path)


def test_pins_that_differ_from_the_kit_refused(tmp_path, kit_lib):
    path, _ = kit_lib
    folder = lib_dir(tmp_path, nand2=[("pin (B)", "pin (C)"), ('related_pin : "B"', 'related_pin : "C"')])
    with pytest.raises(report.ReportError, match="kw_nand2_1 in .*kw_nand2_1.lib has inputs A, C, "
                                                 "sg13g2_nand2_1 in .* has A, B"):
        report.compare(folder, path)


# THE COMMAND

def test_command_writes_the_report(tmp_path):
    out = tmp_path / "compare.md"
    r = run([sys.executable, "-m", "kw.report", "compare", "--lib", TYP, "--out", str(out)])
    assert r.returncode == 0, r.stderr
    assert out.read_text(encoding="utf-8").startswith("Generated by `python -m kw.report compare`")


def test_command_without_our_liberty_fails(tmp_path):
    out = tmp_path / "compare.md"
    r = run([sys.executable, "-m", "kw.report", "compare", "--lib", str(tmp_path), "--out", str(out)])
    assert r.returncode == 1
    assert "cannot read the Liberty" in r.stderr and "kw_inv_1.lib" in r.stderr
    assert not out.exists()


def test_command_with_a_garbled_kit_liberty_fails(tmp_path):
    kit_file = tmp_path / "kit.lib"
    kit_file.write_text("library (kit) { cell (sg13g2_inv_1) {\n", encoding="utf-8")
    out = tmp_path / "compare.md"
    r = run([sys.executable, "-m", "kw.report", "compare", "--lib", TYP, "--kit-lib", str(kit_file),
             "--out", str(out)])
    assert r.returncode == 1
    assert "liberty-parser cannot parse" in r.stderr and "kit.lib" in r.stderr
    assert not out.exists()


def test_ratio_keeps_small_values_visible():
    from kw.report import ratio
    assert ratio(9.072, 5.4432) == "1.67"
    assert ratio(0.1, 1.0) == "0.10"
    assert ratio(0.0999, 1.0) == "0.0999"
    assert ratio(0.2035, 63.0) == "0.00323"
    assert ratio(1.0, 0.0) == "-"
