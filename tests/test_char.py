import itertools
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, run
from kw import char
from kw.char import sessions

CASES = os.path.join(ROOT, "tests", "cases", "char")
COLUMNS = ("v(in)", "v(out)", "i(vin)", "i(vvdd)")


def case(name):
    return os.path.join(CASES, name)


# CORNERS AND CELLS

def test_corners_come_from_the_specification():
    table = char.corners()
    assert set(table) == {"typ", "slow"}
    assert (table["typ"]["process"], table["typ"]["vdd"], table["typ"]["temp"]) == ("tt", 3.3, 25)
    assert (table["slow"]["process"], table["slow"]["vdd"], table["slow"]["res"]) == ("ss", 3.0, "wcs")


def test_unknown_corner_is_refused_by_name():
    with pytest.raises(char.CharError, match="unknown corner 'fast'"):
        char.pick_corners("typ,fast", char.corners())


def test_other_kit_is_refused_by_name():
    with pytest.raises(char.CharError, match="kit 'nokit' is not served"):
        char.corners(case("nokit.limits.toml"))


def test_missing_specification_is_refused(tmp_path):
    with pytest.raises(char.CharError, match="cannot read the specification"):
        char.corners(str(tmp_path / "none.toml"))


def test_block_and_unknown_cell_are_refused():
    with pytest.raises(char.CharError, match="kw_icmp3 is a block"):
        char.pick_cells(["kw_icmp3"])
    with pytest.raises(char.CharError, match="unknown cell 'kw_nor2_1'"):
        char.pick_cells(["kw_inv_1", "kw_nor2_1"])


def test_bad_corner_on_the_command_line_keeps_what_was_built(tmp_path):
    lib = tmp_path / "lib" / "typ" / "kw_inv_1.lib"
    lib.parent.mkdir(parents=True)
    lib.write_text("built before\n")
    r = run([sys.executable, "-m", "kw.char", "--corners", "fast", "--out", str(tmp_path)])
    assert r.returncode == 1
    assert "unknown corner 'fast'" in r.stderr
    assert lib.read_text() == "built before\n"


# FOLDERS AND NAMED CELLS

def contents(folder):
    return {str(p.relative_to(folder)): p.read_bytes() if p.is_file() else None
            for p in folder.rglob("*")}


@pytest.mark.parametrize("option, what, made", [
    ("--out", "output folder", True), ("--out", "output folder", False),
    ("--work", "work folder", True), ("--work", "work folder", False)])
def test_read_only_folder_refused_before_anything_is_written(tmp_path, capsys, option,
                                                            what, made):
    parent = tmp_path / "ro"
    parent.mkdir()
    folder = parent / "views"
    if made:
        folder.mkdir()
        (folder / "kept.txt").write_text("built before\n")
    target = folder if made else parent
    other = tmp_path / ("work" if option == "--out" else "out")
    before = contents(tmp_path)
    target.chmod(0o555)
    try:
        rc = char.main([option, str(folder), "--out" if option == "--work" else "--work", str(other),
                        "--jobs", "1", "kw_inv_1"])
    finally:
        target.chmod(0o755)
    err = capsys.readouterr().err
    assert rc == 1
    want = (f"{what} {folder} is read-only" if made
            else f"{what} {folder} cannot be made, because {parent} is read-only")
    assert err.splitlines() == [f"error: {want}"]
    assert contents(tmp_path) == before


@pytest.mark.parametrize("option, what", [("--out", "output folder"), ("--work", "work folder")])
def test_folder_that_is_a_file_refused(tmp_path, option, what):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    other = tmp_path / "other"
    r = run([sys.executable, "-m", "kw.char", option, str(blocker),
             "--work" if option == "--out" else "--out", str(other), "--jobs", "1", "kw_inv_1"])
    assert r.returncode == 1
    assert r.stderr.splitlines() == [f"error: {what} {blocker} is a file, not a folder"]
    assert blocker.read_text() == "not a folder\n"
    assert not other.exists()


def test_named_cell_needs_only_its_layout_and_writes_only_its_views(tmp_path):
    gds = os.path.join(ROOT, "build", "gds", "kw_inv_1.gds")
    venv = os.path.join(ROOT, "build", "venv-kpex")
    assert os.path.isfile(gds), f"{gds} is missing (make cells)"
    assert os.path.isdir(venv), f"{venv} is missing (make kpex)"
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", ".pytest_cache", "__pycache__"))
    (copy / "build" / "gds").mkdir(parents=True)
    shutil.copy(gds, copy / "build" / "gds")
    os.symlink(venv, copy / "build" / "venv-kpex")
    out = tmp_path / "out"
    r = subprocess.run([sys.executable, "-m", "kw.char", "--corners", "typ", "--jobs", "2", "--out", str(out),
                        "--work", str(tmp_path / "work"), "kw_inv_1"],
                       cwd=copy, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    written = sorted(str(p.relative_to(out)) for p in out.rglob("*") if p.is_file())
    assert written == ["lef/kw_inv_1.lef", "lib/typ/kw_inv_1.lib", "verilog/kw_inv_1.v"]
    for path in written:
        assert (out / path).read_bytes() == open(os.path.join(ROOT, path), "rb").read(), path


# WORKERS

def test_default_jobs_follow_the_affinity_not_the_machine(monkeypatch):
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {2, 5})
    assert char.parser().parse_args([]).jobs == 2
    assert char.parser().parse_args(["--jobs", "3"]).jobs == 3


def test_default_jobs_under_a_one_core_affinity():
    first = min(os.sched_getaffinity(0))
    r = subprocess.run([sys.executable, "-c", "from kw import char; print(char.parser().parse_args([]).jobs)"],
                       cwd=ROOT, capture_output=True, text=True,
                       preexec_fn=lambda: os.sched_setaffinity(0, {first}))
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "1"


# LOGIC

def test_function_and_senses_of_the_row_cells():
    inputs, outputs, trees = char.logic("kw_nand2_1")
    assert (inputs, outputs) == (["A", "B"], ["Y"])
    assert char.liberty_function(trees["Y"]) == "!(A&B)"
    assert [(p, s, sides) for p, _, s, sides in char.arcs(inputs, trees)] == [
        ("A", "negative_unate", [{"B": 1}]), ("B", "negative_unate", [{"A": 1}])]


def test_xor_is_non_unate_and_an_or_term_gives_three_side_states():
    tree = char.parse_expr("A ^ B")
    assert char.arcs(["A", "B"], {"Y": tree})[0][2] == "non_unate"
    inputs, _, trees = char.logic("nand3ish", case("nand3ish.v"))
    arc_a = char.arcs(inputs, trees)[0]
    assert arc_a[0] == "A" and arc_a[2] == "negative_unate"
    assert arc_a[3] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]


def test_garbled_model_is_refused():
    with pytest.raises(char.CharError, match="garbled_assign.v"):
        char.logic("garbled", case("garbled_assign.v"))
    with pytest.raises(char.CharError, match="not closed"):
        char.parse_expr("~(A & B")


# NGSPICE OUTPUT

def test_table_is_read():
    cols = char.read_table(case("run_good.txt"), COLUMNS)
    assert cols["time"][-1] == pytest.approx(3e-10)
    assert cols["v(out)"] == [3.3, 3.3, 1.65, 0.0]


@pytest.mark.parametrize("name, message", [
    ("run_garbled.txt", "line 3: not a number"),
    ("run_short_line.txt", "line 3: 4 fields"),
    ("run_columns.txt", "columns"),
    ("no_such_run.txt", "ngspice wrote no data"),
])
def test_bad_table_is_refused(name, message):
    with pytest.raises(char.CharError, match=message):
        char.read_table(case(name), COLUMNS)


def test_figures_are_read():
    text = open(case("leakage_good.out")).read()
    assert char.read_figures(text, ["leak0", "leak1"], "leakage") == {"leak0": 5.47125e-14, "leak1": 3.52352e-13}


def test_failed_or_garbled_measure_is_refused():
    with pytest.raises(char.CharError, match="printed no leak1"):
        char.read_figures(open(case("leakage_failed.out")).read(), ["leak0", "leak1"], "leakage")
    with pytest.raises(char.CharError, match="not a number"):
        char.read_figures(open(case("leakage_garbled.out")).read(), ["leak0", "leak1"], "leakage")


def test_measure_against_hand_values():
    # input crosses 1.65 V at 100 ps, output at 200 ps; 80 % at 140 ps and 20 % at 260 ps
    cols = char.read_table(case("run_good.txt"), COLUMNS)
    m = char.measure(cols, 3.3, 1e-15, True, False, "hand")
    assert m["delay"] == pytest.approx(100e-12)
    assert m["slew"] == pytest.approx(120e-12)
    assert m["cap"] == pytest.approx(0.5 * 1e-6 * 200e-12 / 3.3)


def test_a_wave_that_never_crosses_is_a_failed_measure():
    with pytest.raises(char.CharError, match="never rises"):
        char.crossing([0, 1, 2], [0.0, 1.0, 1.5], 1.65, True, "out")


def test_settled_just_inside_and_just_past_the_limit():
    vdd = 3.3
    assert char.settled({"v(out)": [0, vdd * (1 - 0.019)]}, vdd, True)
    assert not char.settled({"v(out)": [0, vdd * (1 - 0.021)]}, vdd, True)
    assert char.settled({"v(out)": [vdd, vdd * 0.019]}, vdd, False)
    assert not char.settled({"v(out)": [vdd, vdd * 0.021]}, vdd, False)


# WORST SIDE STATE

def test_worst_in_both_orders_and_a_missing_value():
    assert char.worst([1.0, 2.0]) == 2.0
    assert char.worst([2.0, 1.0]) == 2.0
    for bad in ([1.0, None], [float("nan"), 1.0], []):
        with pytest.raises(char.CharError):
            char.worst(bad)


@pytest.mark.parametrize("order", list(itertools.permutations([1.0, 2.0, 5.0])))
def test_table_takes_the_slowest_side_state_in_any_order(order):
    inputs, outputs, trees = char.logic("nand3ish", case("nand3ish.v"))
    cell_arcs = [a for a in char.arcs(inputs, trees) if a[0] == "A"]
    info = (inputs, outputs, trees, cell_arcs)
    found = {}
    for si, scale in enumerate(order):
        for in_rising in (True, False):
            for s in char.SLEWS_NS:
                for c in char.LOADS_PF:
                    found[("A", "Y", si, in_rising, s, c)] = {
                        "delay": scale * 1e-10, "slew": scale * 2e-10, "energy": scale * 1e-15, "cap": scale * 1e-15}
    t = char.tables(info, found)[("A", "Y")]
    assert t["cell_rise"][0][0] == pytest.approx(0.5)
    assert t["fall_transition"][6][6] == pytest.approx(1.0)
    assert t["rise_power"][3][3] == pytest.approx(5e-3)
    assert char.capacitances((["A"], outputs, trees, cell_arcs), found)["A"] == pytest.approx((5e-3, 5e-3))
    del found[("A", "Y", 1, False, char.SLEWS_NS[0], char.LOADS_PF[0])]
    with pytest.raises(char.CharError, match="a side state gave no value"):
        char.tables(info, found)


# THE WRITTEN VIEWS

def _numbers(attr):
    return [float(x) for x in str(attr).strip('"').replace("\\", "").split(",")]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", ["kw_inv_1", "kw_nand2_1"])
def test_committed_liberty_reads_back_on_the_stated_grid(corner, cell):
    from liberty.parser import parse_liberty
    lib = parse_liberty(open(os.path.join(ROOT, "lib", corner, f"{cell}.lib")).read())
    body = lib.get_group("cell", cell)
    tables = [t for pin in body.get_groups("pin") for g in pin.get_groups("timing") + pin.get_groups("internal_power")
              for t in g.groups]
    assert len(tables) == 6 * (2 if cell == "kw_nand2_1" else 1)
    for t in tables:
        assert _numbers(t["index_1"][0]) == list(char.SLEWS_NS)
        assert _numbers(t["index_2"][0]) == list(char.LOADS_PF)
        rows = [_numbers(r) for r in t["values"]]
        assert len(rows) == len(char.SLEWS_NS) and all(len(r) == len(char.LOADS_PF) for r in rows)
    assert {str(p.args[0]) for p in body.get_groups("pg_pin")} == {"VDD", "VSS", "VPW"}


def test_library_round_trip_and_specify_come_from_the_typ_point():
    from liberty.parser import parse_liberty
    corner = char.corners()["typ"]
    inputs, outputs, trees = char.logic("kw_inv_1")
    info = (inputs, outputs, trees, char.arcs(inputs, trees))
    rows = [[round(slew + 6 * load, 6) for load in char.LOADS_PF] for slew in char.SLEWS_NS]
    tabs = {("A", "Y"): {k: rows for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                           "rise_power", "fall_power")}}
    lib = char.library(corner, "kw_inv_1", 9.072, info, tabs, {"A": (0.004, 0.0042)},
                       [({"A": 0}, 5e-14), ({"A": 1}, 3.5e-13)])
    back = parse_liberty(str(lib))
    assert char.table_value(back, "kw_inv_1", "Y", "A", "cell_rise") == pytest.approx(0.174 + 6 * 0.0234)
    text = char.verilog_text("kw_inv_1", info, back)
    assert "(A => Y) = (314, 314);" in text
    assert "`timescale 1ps/1ps" in text.splitlines()
    assert text.splitlines()[0].startswith("// kw_inv_1, generated by")


def yosys_read(path):
    """(exit code, warning lines) of Yosys reading path with its specify blocks."""
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    r = subprocess.run([yosys, "-p", f"read_verilog -specify {path}"], cwd=ROOT, capture_output=True, text=True)
    return r.returncode, [ln for ln in (r.stdout + r.stderr).splitlines() if "Warning" in ln]


def test_committed_verilog_reads_in_yosys_without_a_warning():
    paths = sorted(f"verilog/{n}" for n in os.listdir(os.path.join(ROOT, "verilog")) if n.endswith(".v"))
    assert paths == sorted(f"verilog/{n}.v" for n in char.CHARACTERISED)
    for path in paths:
        assert yosys_read(path) == (0, []), path


def test_yosys_read_catches_a_real_delay_and_a_garbled_file():
    code, warnings = yosys_read(case("specify_real.v"))
    assert code == 0 and warnings and "Replacing floating point parameter" in warnings[0]
    assert yosys_read(case("specify_garbled.v"))[0] != 0


def test_extraction_report_gives_both_delays_and_their_ratio():
    corner = char.corners()["typ"]
    rows = [("typ", "kw_inv_1", "A", "Y", True, 200e-12, 190e-12),
            ("typ", "kw_inv_1", "A", "Y", False, 100e-12, 105e-12)]
    text = char.extraction_text(rows, {"kw_inv_1": (1.25, 1.0), "kw_tap_iso": (0.0, 0.6)}, [corner])
    assert "| kw_inv_1 | A to Y | typ | rise | 200.0 | 190.0 | 0.950 |" in text
    assert "| kw_inv_1 | A to Y | typ | fall | 100.0 | 105.0 | 1.050 |" in text
    assert "| kw_inv_1 | 1.250 | 1.000 | 0.800 |" in text
    assert "| kw_tap_iso | 0.000 | 0.600 | - |" in text
    assert text.startswith("Generated by `python3 -m kw.char`")


def _sessions(settle=1.0):
    corner = char.corners()["typ"]
    run = {"slew": 0.174, "load": 0.0234, "in_rising": True, "out_rising": False, "settle": settle}
    job = (corner, "kw_inv_1", "net.spice", ["A", "Y", "VDD", "VSS", "VPW"], "A", "Y", {}, [run], "w0")
    return [(job, [(("typ", "kw_inv_1"), "A", "Y", 0, True, 0.174, 0.0234)])]


@pytest.mark.parametrize("settles_after, passes", [(char.SETTLE_TRIES, True), (char.SETTLE_TRIES + 1, False)])
def test_window_retries_just_inside_and_just_past_the_count(monkeypatch, settles_after, passes):
    windows = []

    def fake(job):
        windows.append(job[7][0]["settle"])
        return ([{"delay": 1e-10}] if len(windows) >= settles_after else [None]), 0.1

    monkeypatch.setattr(sessions, "run_session", fake)
    if passes:
        found = char.simulate(_sessions(), 1)
        assert list(found.values()) == [{"delay": 1e-10}]
        assert windows == [1.0, 2.0, 4.0][:settles_after]
    else:
        with pytest.raises(char.CharError, match="had not settled after 3 windows"):
            char.simulate(_sessions(), 1)


def test_netlist_ports_and_a_missing_netlist():
    assert char.subckt_ports(os.path.join(ROOT, "cells", "kw_nand2_1", "kw_nand2_1.spice"), "kw_nand2_1") == \
        ["A", "B", "Y", "VDD", "VSS", "VPW"]
    with pytest.raises(char.CharError, match="cannot be read"):
        char.subckt_ports(case("no_such.spice"), "kw_inv_1")
    with pytest.raises(char.CharError, match="has no .subckt kw_inv_1"):
        char.subckt_ports(os.path.join(ROOT, "cells", "kw_nand2_1", "kw_nand2_1.spice"), "kw_inv_1")


def test_kit_grid_and_point_are_among_ours():
    import re
    from kw import kit
    path = os.path.join(kit.kit_root(), "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    text = open(path, encoding="utf-8").read()
    m = re.search(r"lu_table_template \(TIMING_DELAY_7x7ds1\) \{(.*?)\}", text, re.S)
    assert m, f"no TIMING_DELAY_7x7ds1 template in {path}"
    index = [[float(x) for x in found.split(",")] for found in re.findall(r'index_\d \("([^"]+)"\)', m.group(1))]
    assert set(index[0]) <= set(char.SLEWS_NS) and set(index[1]) <= set(char.LOADS_PF)
    assert (char.SLEWS_NS[0], char.SLEWS_NS[-1], char.LOADS_PF[0], char.LOADS_PF[-1]) == \
        (index[0][0], index[0][-1], index[1][0], index[1][-1])
    assert char.POINT == (index[0][2], index[1][1])
