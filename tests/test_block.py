import os
import re
import shutil
import sys

import pytest

from conftest import ROOT, run
from kw import block, cells, report

BLOCK = os.path.join(ROOT, "build", "block")


def wire_pf_per_um():
    """The flow's own signal wire capacitance for ihp-sg13g2 (setRC.tcl), which the platform copy
    takes."""
    path = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "setRC.tcl")
    m = re.search(r"^set_wire_rc -signal .*-capacitance (\S+)", open(path, encoding="utf-8").read(), re.M)
    assert m, f"no signal wire RC in {path}"
    return float(m.group(1))


# GENERATOR
def instances(verilog):
    """[(master, name, {pin: net})] of a generated netlist."""
    out = []
    for master, name, args in re.findall(r"^\s*\(\* keep \*\) (\w+) (\w+) \((.*)\);$", verilog, re.M):
        out.append((master, name, dict(re.findall(r"\.(\w+)\((\w+)\)", args))))
    return out


def ports(verilog, kind):
    m = re.search(rf"^\s*{kind} ([^;]+);", verilog, re.M)
    return [p.strip() for p in m.group(1).split(",")]


def test_every_row_cell_is_used():
    v = block.design(cells.ROW_CELLS)
    used = {master for master, _, _ in instances(v)}
    assert used == set(cells.ROW_CELLS)


def test_every_input_driven_and_every_output_read():
    v = block.design(cells.ROW_CELLS)
    insts = instances(v)
    driven, read = set(ports(v, "input")), set(ports(v, "output"))
    for master, _, conns in insts:
        ins, outs = block.pin_directions(master)
        driven |= {conns[p] for p in outs}
    for master, name, conns in insts:
        ins, outs = block.pin_directions(master)
        for p in ins:
            assert conns[p] in driven, f"{name}.{p} undriven"
            read.add(conns[p])
    for master, name, conns in insts:
        for p in block.pin_directions(master)[1]:
            assert conns[p] in read, f"{name}.{p} unread"


def test_kit_design_is_the_same_netlist():
    """The kit's netlist is ours with each cell on the kit's cell of the same function, and each
    latch on its two-NAND stand-in, on the same nets."""
    ours = instances(block.design(cells.ROW_CELLS))
    kits = instances(block.design(cells.ROW_CELLS, kit_cells=True, name="kw_demo_kit"))
    expected = []
    for master, name, conns in ours:
        if master in block.KIT_STAND_IN:
            expected += [(kit, f"{name}_{suffix}", {p: conns[o] for p, o in pins.items()})
                         for kit, suffix, pins in block.KIT_STAND_IN[master]]
        else:
            expected.append((report.KIT_EQUIVALENT[master], name, conns))
    assert kits == expected


LATCH_ROW = ["kw_inv_1", "kw_nand2_1", "kw_srlatch"]


def test_latch_sits_beside_the_chain_on_ports_of_its_own(monkeypatch):
    monkeypatch.setattr(cells, "ROW_CELLS", LATCH_ROW)
    v = block.design(LATCH_ROW, copies=2)
    insts = instances(v)
    inputs, outputs = set(ports(v, "input")), set(ports(v, "output"))
    latches = [(n, c) for m, n, c in insts if m == "kw_srlatch"]
    assert len(latches) == 2
    for _, conns in latches:
        assert {conns["S_N"], conns["R_N"]} <= inputs and {conns["Q"], conns["Q_N"]} <= outputs
    # the chain from in0 to out runs through every other cell
    chain = [n for m, n, _ in insts if m != "kw_srlatch"]
    net, seen = "in0", []
    while net != "out":
        nxt = [(n, c) for m, n, c in insts if m != "kw_srlatch" and list(c.values())[0] == net]
        assert len(nxt) == 1, net
        seen.append(nxt[0][0])
        net = list(nxt[0][1].values())[-1]
    assert seen == chain


def test_kit_stand_in_has_no_loop(monkeypatch):
    monkeypatch.setattr(cells, "ROW_CELLS", LATCH_ROW)
    kits = instances(block.design(LATCH_ROW, copies=1, kit_cells=True, name="kw_demo_kit"))
    pair = {n: c for m, n, c in kits if "kw_srlatch" in n}
    assert set(pair) == {"u2_kw_srlatch_s", "u2_kw_srlatch_r"}
    assert pair["u2_kw_srlatch_r"]["B"] == pair["u2_kw_srlatch_s"]["Y"]
    assert pair["u2_kw_srlatch_s"]["B"] != pair["u2_kw_srlatch_r"]["Y"]


def test_a_cell_named_twice_ends_the_chain_at_its_last_stage(monkeypatch):
    monkeypatch.setattr(cells, "ROW_CELLS", LATCH_ROW)
    v = block.design(["kw_inv_1", "kw_srlatch", "kw_inv_1"], copies=1)
    insts = instances(v)
    assert [n for _, n, c in insts if "out" in c.values()] == ["u2_kw_inv_1"]
    assert insts[2][2]["A"] == insts[0][2]["Y"]


def test_a_list_of_latches_alone_is_refused(monkeypatch):
    monkeypatch.setattr(cells, "ROW_CELLS", LATCH_ROW)
    with pytest.raises(block.BlockError, match="no cell for the chain"):
        block.design(["kw_srlatch"])


def test_unknown_cell_refused():
    with pytest.raises(block.BlockError, match="unknown row cell 'kw_nokit_9'"):
        block.design(["kw_inv_1", "kw_nokit_9"])


def test_tap_is_no_row_cell_of_the_design():
    with pytest.raises(block.BlockError, match="unknown row cell 'kw_tap_iso'"):
        block.design(["kw_tap_iso"])


def test_empty_cell_list_refused():
    with pytest.raises(block.BlockError, match="holds no row cell"):
        block.design([])


def test_command_line_refuses_unknown_cell(tmp_path):
    r = run([sys.executable, "-m", "kw.block", "design", "--cells", "kw_inv_1,kw_nope", "--out", str(tmp_path)])
    assert r.returncode == 1
    assert r.stderr.strip().splitlines() == ["error: unknown row cell 'kw_nope'; row cells: "
                                             + ", ".join(cells.ROW_CELLS)]
    assert not os.listdir(tmp_path)


def test_command_line_refuses_a_file_as_folder(tmp_path):
    f = tmp_path / "f"
    f.write_text("kept")
    r = run([sys.executable, "-m", "kw.block", "design", "--out", str(f)])
    assert r.returncode == 1 and "is a file, not a folder" in r.stderr
    assert f.read_text() == "kept"


def test_added_cell_appears(tmp_path, monkeypatch):
    for n in cells.ROW_CELLS:
        shutil.copytree(os.path.join(cells.CELLS_DIR, n), tmp_path / n)
    new = tmp_path / "kw_and2_x"
    new.mkdir()
    (new / "kw_and2_x.v").write_text("module kw_and2_x (A, B, X, VDD, VSS, VPW);\n  input A, B;\n"
                                     "  output X;\n  inout VDD, VSS, VPW;\nendmodule\n")
    monkeypatch.setattr(cells, "CELLS_DIR", str(tmp_path))
    monkeypatch.setattr(cells, "ROW_CELLS", cells.ROW_CELLS + ["kw_and2_x"])
    v = block.design(cells.ROW_CELLS, copies=2)
    assert sum(m == "kw_and2_x" for m, _, _ in instances(v)) == 2


def test_model_without_output_refused(tmp_path):
    f = tmp_path / "m.v"
    f.write_text("module m (A);\n  input A;\nendmodule\n")
    with pytest.raises(block.BlockError, match="declares no output"):
        block.pin_directions("m", str(f))


def test_missing_model_refused(tmp_path):
    with pytest.raises(block.BlockError, match="cannot be read"):
        block.pin_directions("m", str(tmp_path / "none.v"))


# FIGURES OF A RUN
GOOD = """noise line
figure: die_area_um2 = 992.88
figure: core_area_um2 = 268.5312
figure: rows = 4
figure: cell kw_inv_1 CORE = 6 9.0720
figure: cell kw_fill_1 CORE_SPACER = 10 1.8144
figure: signal_nets = 19
figure: wire_length_um = 148.125
figure: hpwl_um = 143.833
figure: vpw_pins = 20
figure: vpw_unstrapped = 0
figure: worst_slack_ns = 8.6
figure: worst_arrival_ns = 1.4
figure: worst_stages = 25
figure: worst_from = in0
figure: worst_to = out
"""


def test_figures_read():
    f = report.parse_figures(GOOD, "good")
    assert f["cells"]["kw_inv_1"] == ("CORE", 6, 9.072)
    assert f["worst_to"] == "out"
    # fill is left out of the utilisation
    assert report.utilisation(f) == pytest.approx(6 * 9.072 / 268.5312)


@pytest.mark.parametrize("bad", [
    GOOD.replace("figure: rows = 4", "figure: rows = four"),
    GOOD.replace("figure: hpwl_um = 143.833", "figure hpwl_um 143.833").replace("noise", "figure: x"),
    GOOD.replace("figure: cell kw_inv_1 CORE = 6 9.0720", "figure: cell kw_inv_1 CORE = 6"),
    GOOD.replace("figure: worst_slack_ns = 8.6\n", ""),
    "\n".join(ln for ln in GOOD.splitlines() if not ln.startswith("figure: cell")),
    "",
])
def test_garbled_or_missing_figure_fails(bad):
    with pytest.raises(report.ReportError):
        report.parse_figures(bad, "bad")


def test_unstrapped_body_pin_fails():
    with pytest.raises(report.ReportError, match="1 of 20 VPW pins"):
        report.parse_figures(GOOD.replace("vpw_unstrapped = 0", "vpw_unstrapped = 1"), "one off")


# HAND CHECKS ON THE BUILT BLOCK
def within(hand, measured, tolerance):
    return abs(measured / hand - 1) <= tolerance


def test_within_limit():
    assert within(1.0, 1.25, 0.25) and within(1.0, 0.75, 0.25)
    assert not within(1.0, 1.2501, 0.25) and not within(1.0, 0.7499, 0.25)


# The tests that read the runs share one worker: figures.tcl writes its wire-length table beside
# the run's SPEF, so two workers reading the same run at once would race on that file.
SAME_RUN = pytest.mark.xdist_group("block_runs")


@pytest.fixture(scope="module")
def runs():
    """The typ figures of both runs of make block, which make test runs before pytest."""
    out = {}
    for run_name, design, platform, _ in report.BLOCK_RUNS:
        out[run_name] = report.block_figures(BLOCK, run_name, design, platform, "typ")
    return out


def chain_delay(run_name, fig):
    """The generated chain's path by hand: each stage's delay from its typ Liberty at the slew of
    the stage before and at the next input's capacitance plus an average net's wire, both input
    edges, the slower."""
    names = [n for n in cells.ROW_CELLS if n not in block.BESIDE]
    libs = {}
    for n in names:
        master = n if run_name == "kw" else report.KIT_EQUIVALENT[n]
        path = (os.path.join(ROOT, "lib", "typ", f"{n}.lib") if run_name == "kw" else report.kit_typ_lib())
        libs[n] = (master, report.Liberty(path, [master]))
    wire = fig["wire_length_um"] / fig["signal_nets"] * wire_pf_per_um()
    stages = names * block.COPIES
    pin_cap = {n: libs[n][1].figures(libs[n][0])["inputs"]["A"]["capacitance"] for n in names}
    worst = 0.0
    for edge in ("rise", "fall"):
        slew, total = 0.174, 0.0
        for i, n in enumerate(stages):
            load = wire + (pin_cap[stages[i + 1]] if i + 1 < len(stages) else 0.0234)
            out_edge = "fall" if edge == "rise" else "rise"
            arc = libs[n][1].figures(libs[n][0], transition=slew, load=load)["arcs"]["A"]
            total += arc[f"cell_{out_edge}"]
            slew = arc[f"{out_edge}_transition"]
            edge = out_edge
        worst = max(worst, total)
    return worst


@SAME_RUN
@pytest.mark.parametrize("run_name", ["kw", "kit"])
def test_path_delay_against_hand(runs, run_name):
    hand = chain_delay(run_name, runs[run_name])
    assert within(hand, runs[run_name]["worst_arrival_ns"], 0.25), (hand, runs[run_name]["worst_arrival_ns"])


@SAME_RUN
@pytest.mark.parametrize("run_name", ["kw", "kit"])
def test_wire_length_against_half_perimeter(runs, run_name):
    f = runs[run_name]
    assert within(f["hpwl_um"], f["wire_length_um"], 0.25)


def liberty_area(name):
    lib = report.Liberty(os.path.join(ROOT, "lib", "typ", f"{name}.lib"), [name])
    cell = [g for g in lib.group.get_groups("cell") if report.text(g.args[0]) == name][0]
    return lib.number(cell, "area")


@SAME_RUN
def test_utilisation_against_cell_areas(runs):
    # by hand from the Liberty areas: every logic cell once per copy, a tap at each row end
    f = runs["kw"]
    areas = {n: liberty_area(n) for n in cells.ROW_CELLS + [cells.TAP]}
    hand = (block.COPIES * sum(areas[n] for n in cells.ROW_CELLS)
            + 2 * f["rows"] * areas[cells.TAP]) / f["core_area_um2"]
    assert report.utilisation(f) == pytest.approx(hand, rel=0.01)


@SAME_RUN
def test_every_body_pin_on_a_strap(runs):
    f = runs["kw"]
    placed = sum(n for kind, n, _ in f["cells"].values() if kind != "CORE_SPACER")
    assert f["vpw_pins"] == placed and f["vpw_unstrapped"] == 0


def test_report_without_runs_fails_and_keeps_the_last_report(tmp_path):
    out = tmp_path / "block.md"
    out.write_text("kept")
    r = run([sys.executable, "-m", "kw.report", "block", "--block", str(tmp_path / "none"), "--out", str(out)])
    assert r.returncode == 1
    assert "6_final.odb is missing; run make block first" in r.stderr
    assert out.read_text() == "kept"


def test_copies_limit():
    assert len(instances(block.design(cells.ROW_CELLS, copies=1))) == len(cells.ROW_CELLS)
    with pytest.raises(block.BlockError, match="copies = 0"):
        block.design(cells.ROW_CELLS, copies=0)


def test_platform_without_flow_refused(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(block.BlockError, match="FLOW_HOME is not set"):
        block.make_platform(str(tmp_path / "platform"), str(tmp_path))
    assert not (tmp_path / "platform").exists()


def test_platform_with_a_missing_layout_refused(tmp_path):
    with pytest.raises(block.BlockError, match="missing: .*kw_inv_1.gds"):
        block.make_platform(str(tmp_path / "platform"), str(tmp_path))
    assert not (tmp_path / "platform").exists()


@SAME_RUN
def test_core_area_against_cells(runs):
    # by hand: fill closes every gap, so the cells' areas add up to the core, and each row holds a
    # whole number of sites of the template's height
    from kw import template
    t = template.load()
    f = runs["kw"]
    placed = sum(n * each for kind, n, each in f["cells"].values())
    assert f["core_area_um2"] == pytest.approx(placed, rel=1e-3)
    sites_per_row = f["core_area_um2"] / f["rows"] / (t.grid.site * t.height)
    assert sites_per_row == pytest.approx(round(sites_per_row), abs=1e-3)


# FLOW SETTINGS AGAINST THEIR SOURCES
def test_tracks_follow_the_template():
    from kw import template
    t = template.load()
    lines = [ln for ln in block.tracks_text(t).splitlines() if ln.startswith("make_tracks")]
    assert len(lines) == 5
    for ln in lines:
        words = ln.split()
        opts = dict(zip(words[2::2], map(float, words[3::2])))
        assert opts == {"-x_offset": t.pins.x_offset, "-x_pitch": t.pins.x_grid,
                        "-y_offset": 0.0, "-y_pitch": t.grid.track}


def on_grid(value, pitch):
    return abs(value / pitch - round(value / pitch)) < 1e-6


def test_on_grid_limit():
    assert on_grid(6.72, 0.48) and on_grid(6.72, 0.42)
    assert not on_grid(6.725, 0.48) and not on_grid(6.48, 0.42)


def test_core_margin_on_sites_and_tracks():
    from kw import template
    t = template.load()
    text = open(os.path.join(ROOT, "block", "common.mk"), encoding="utf-8").read()
    margin = float(re.search(r"^export CORE_MARGIN = (\S+)$", text, re.M).group(1))
    assert on_grid(margin, t.grid.site) and on_grid(margin, t.grid.track)


def test_constraints_at_the_reports_point():
    text = open(os.path.join(ROOT, "block", "constraint.sdc"), encoding="utf-8").read()
    slew = float(re.search(r"^set_input_transition (\S+) ", text, re.M).group(1))
    load = float(re.search(r"^set_load (\S+) ", text, re.M).group(1))
    assert (slew, load) == (report.POINT_TRANSITION, report.POINT_LOAD)
