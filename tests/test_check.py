import os
import sys

import klayout.db as db
import klayout.rdb as rdb
import pytest

from conftest import THREADS, run
from kw import cells, check, kit, kit_drc, sketch

RING = check.DECKS["iso_ring"]


def make_build(folder, gds_dir):
    build = folder / "BUILD"
    build.mkdir()
    (build / "gds").symlink_to(gds_dir, target_is_directory=True)
    return build


def kw_check(*args, env=None):
    r = run([sys.executable, "-m", "kw.check", *[str(a) for a in args]], env=env)
    return r, r.stdout.splitlines()


def write_report(path, sections, items=None, cell="batch_rows"):
    r = rdb.ReportDatabase("test")
    c = r.create_cell(cell)
    for name in sections:
        cat = r.create_category(name)
        for k in range((items or {}).get(name, 0)):
            item = r.create_item(c.rdb_id(), cat.rdb_id())
            item.add_value(db.DBox(k, 0, k + 1, 1))
    r.save(str(path))
    return path


def snapshot(folder):
    return {p: (os.path.getsize(folder / p), os.path.getmtime(folder / p)) for p in os.listdir(folder)}


# END TO END

# the tests that read the run share one xdist worker, so that the run is made once
SAME_RUN = pytest.mark.xdist_group("kw_check")


@pytest.fixture(scope="module")
def checked(built, tmp_path_factory):
    build = make_build(tmp_path_factory.mktemp("check"), built)
    before = snapshot(built)
    r, lines = kw_check(build, "--skip-kit-drc", "--jobs", THREADS)
    return build, r, lines, before


@SAME_RUN
def test_fresh_build_passes(checked, built):
    build, r, lines, before = checked
    assert r.returncode == 0, r.stdout + r.stderr
    assert lines[-1] == "kw.check: PASS"
    assert not [ln for ln in lines if ln.startswith("FAIL")]
    assert any(ln.split()[:3] == ["kit_drc", "batches", "skipped"] for ln in lines)
    with open(build / "check" / "summary.txt", encoding="utf-8") as f:
        assert f.read() == r.stdout
    assert snapshot(built) == before


@SAME_RUN
def test_summary_lists_every_batch_and_cell(checked, built):
    _, r, lines, _ = checked
    rows = {tuple(ln.split()[:3]) for ln in lines}
    batches = sorted(p[:-4] for p in os.listdir(built) if p.startswith("batch_") and p.endswith(".gds"))
    assert "batch_rows" in batches and "batch_blocks" in batches
    for b in batches:
        assert ("iso_ring", b, "PASS") in rows and ("body_pin", b, "PASS") in rows
    for cell in cells.ROW_CELLS + [cells.TAP, cells.FILL]:
        assert ("template", cell, "PASS") in rows
    for cell in cells.BLOCKS:
        assert not any(r[:2] == ("template", cell) for r in rows)
    for cell in cells.ROW_CELLS + cells.BLOCKS:
        assert ("kit_lvs", cell, "PASS") in rows


@SAME_RUN
@pytest.mark.parametrize("cell", [cells.TAP, cells.FILL])
def test_deviceless_cell_judged_by_ports(checked, cell):
    _, r, lines, _ = checked
    lvs = next(ln for ln in lines if ln.startswith("kit_lvs") and cell in ln)
    assert "not judged" in lvs and "cannot judge a cell without devices" in lvs
    assert "port check stood in" in lvs
    assert any(ln.split()[:3] == ["port_check", cell, "PASS"] for ln in lines)


# OWN DECK REPORTS

def test_report_clean(tmp_path):
    assert check.judge_report(str(write_report(tmp_path / "r.lyrdb", RING)), RING) == []


def test_report_missing(tmp_path):
    [(reason, detail)] = check.judge_report(str(tmp_path / "none.lyrdb"), RING)
    assert reason == "report" and "was not written" in detail


def test_report_garbled(tmp_path):
    p = tmp_path / "g.lyrdb"
    p.write_text("<report-database><categories>", encoding="utf-8")
    [(reason, detail)] = check.judge_report(str(p), RING)
    assert reason == "report" and "cannot be read" in detail


def test_report_empty_file(tmp_path):
    p = tmp_path / "e.lyrdb"
    p.write_text("", encoding="utf-8")
    assert check.judge_report(str(p), RING)[0][0] == "report"


def test_report_lacks_section(tmp_path):
    p = write_report(tmp_path / "r.lyrdb", [s for s in RING if s != "KW.ring.b"])
    assert check.judge_report(str(p), RING) == [("KW.ring.b", f"report {p} lacks section KW.ring.b")]


def test_report_one_item_fails(tmp_path):
    p = write_report(tmp_path / "r.lyrdb", RING, {"KW.body.a": 1})
    assert check.judge_report(str(p), RING) == [("KW.body.a", "1 marker")]


@pytest.mark.parametrize("a, c", [(2, 1), (1, 2)])
def test_report_items_counted_per_rule(tmp_path, a, c):
    p = write_report(tmp_path / "r.lyrdb", RING, {"KW.ring.a": a, "KW.ring.c": c})
    found = dict(check.judge_report(str(p), RING))
    assert found == {"KW.ring.a": check.plural(a, "marker"), "KW.ring.c": check.plural(c, "marker")}


def test_report_item_in_unlisted_category_fails(tmp_path):
    p = write_report(tmp_path / "r.lyrdb", list(RING) + ["KW.other"], {"KW.other": 1})
    assert check.judge_report(str(p), RING) == [("KW.other", "1 marker")]


def test_report_note_goes_with_its_rule(tmp_path):
    p = write_report(tmp_path / "r.lyrdb", RING, {"KW.ring.b": 1})
    notes = ["KW.ring.b: ring at (1.0, 2.0) um reaches no label", "KW.ring.b: a second one"]
    assert check.judge_report(str(p), RING, notes) == [
        ("KW.ring.b", "1 marker (ring at (1.0, 2.0) um reaches no label)")]


def test_fail_line_and_verdict():
    row = check.Row("iso_ring", "batch_rows").fail("KW.ring.c", "12 markers")
    assert row.fail_lines() == ["FAIL iso_ring batch_rows KW.ring.c: 12 markers"]
    lines = check.summary([row])
    assert lines[-2:] == ["FAIL iso_ring batch_rows KW.ring.c: 12 markers", "kw.check: FAIL (1 failure)"]
    other = check.Row("body_pin", "batch_rows").fail("KW.pin.a", "1 marker")
    other.fail("KW.pin.b", "2 markers")
    assert check.summary([row, other])[-1] == "kw.check: FAIL (3 failures)"
    assert check.summary([check.Row("template", "kw_inv_1")])[-1] == "kw.check: PASS"


def test_deck_error_line_quoted():
    out = ("Executing rule KW.ring.a\nERROR: In rules/iso_ring.drc: layer map x.lyp not found\n"
           "ERROR: RuntimeError: layer map x.lyp not found in Executable::execute\n")
    assert check.deck_error(out, 1) == "ERROR: In rules/iso_ring.drc: layer map x.lyp not found"
    assert check.deck_error("", 1) == "exited 1 without a message"


# KIT LVS

def test_lvs_verdicts():
    match = "INFO : Congratulations! Netlists match."
    mismatch = "ERROR : Netlists don't match"
    assert check.lvs_verdict(f"x\n{match}\n") == "match"
    assert check.lvs_verdict(f"x\n{mismatch}\n") == "mismatch"
    assert check.lvs_verdict("Comparison mode: completed\n") is None
    assert check.lvs_verdict(f"{match}\n{mismatch}") == "mismatch"
    assert check.lvs_verdict(f"{mismatch}\n{match}") == "mismatch"


def test_lvs_rows():
    assert check.lvs_row("kw_inv_1", "match", 0, "log").result == "PASS"
    assert check.lvs_row("kw_inv_1", "mismatch", 0, "log").failures[0][0] == "mismatch"
    assert check.lvs_row("kw_inv_1", None, 0, "log").failures[0][0] == "no verdict"
    assert check.lvs_row("kw_inv_1", "match", 1, "log").failures[0][0] == "crash"


# PORT CHECK

def edited_tap(built, tmp_path, edit):
    ly = db.Layout()
    ly.read(str(built / f"{cells.TAP}.gds"))
    top = ly.cell(cells.TAP)
    labels = {}
    for i in range(1, 6):
        li = ly.find_layer(*kit.layer(f"Metal{i}.text"))
        if li is not None:
            for s in top.shapes(li).each():
                if s.is_text():
                    labels[s.text_string] = (li, s)
    edit(top, labels)
    path = tmp_path / f"{cells.TAP}.gds"
    ly.write(str(path))
    return str(path)


def tap_check(gds):
    spice = os.path.join(cells.CELLS_DIR, cells.TAP, f"{cells.TAP}.spice")
    return check.port_check(cells.TAP, gds, spice)


def test_port_check_passes_on_tap(built):
    row = tap_check(str(built / f"{cells.TAP}.gds"))
    assert row.result == "PASS", row.failures
    assert sorted(check.subckt_ports(os.path.join(cells.CELLS_DIR, cells.TAP, f"{cells.TAP}.spice"),
                                     cells.TAP)) == ["VDD", "VPW", "VSS"]


def test_port_check_label_removed(built, tmp_path):
    def drop(top, labels):
        labels["VPW"][1].delete()
    row = tap_check(edited_tap(built, tmp_path, drop))
    assert row.failures == [("VPW", "no net carries this port's label")]


@pytest.mark.parametrize("moved, onto", [("VSS", "VDD"), ("VDD", "VSS")])
def test_port_check_two_ports_on_one_net(built, tmp_path, moved, onto):
    def move(top, labels):
        layer, where = labels[onto][0], labels[onto][1].text_trans
        labels[moved][1].delete()
        top.shapes(layer).insert(db.Text(moved, where))
    row = tap_check(edited_tap(built, tmp_path, move))
    assert row.failures == [("VDD,VSS", "one net carries VDD, VSS")]


def test_port_check_port_on_two_nets(built, tmp_path):
    def copy(top, labels):
        top.shapes(labels["VSS"][0]).insert(db.Text("VPW", labels["VSS"][1].text_trans))
    failures = tap_check(edited_tap(built, tmp_path, copy)).failures
    assert ("VPW", "2 nets carry this port's label") in failures
    assert ("VPW,VSS", "one net carries VPW, VSS") in failures


def test_port_check_unreadable_layout(tmp_path):
    p = tmp_path / "bad.gds"
    p.write_text("not a layout", encoding="utf-8")
    row = tap_check(str(p))
    assert row.failures[0][0] == "error" and str(p) in row.failures[0][1]


def test_port_failures_limits():
    assert check.port_failures([], [["VDD"]])[0][0] == "ports"
    assert check.port_failures(["A"], [["A"], ["B"]]) == []
    assert check.port_failures(["A"], [["A"], ["A"]]) == [("A", "2 nets carry this port's label")]


def test_subckt_ports(tmp_path):
    p = tmp_path / "c.spice"
    p.write_text("* c\n.subckt other X\n.ends\n.SUBCKT c A Y\n+ VDD VSS VPW w=1\n.ends c\n",
                 encoding="utf-8")
    assert check.subckt_ports(str(p), "c") == ["A", "Y", "VDD", "VSS", "VPW"]
    with pytest.raises(check.ReportError, match="no .subckt line for d"):
        check.subckt_ports(str(p), "d")


# KIT DRC READER (STUBBED SCRIPT)

STUB = """import shutil, sys, glob, os
src, run_dir, code, log = sys.argv[1:5]
for f in glob.glob(os.path.join(src, "*")):
    shutil.copy(f, run_dir)
print(log)
sys.exit(int(code))
"""


@pytest.fixture
def stub_drc(tmp_path, monkeypatch):
    script = tmp_path / "stub.py"
    script.write_text(STUB, encoding="utf-8")
    src = tmp_path / "written"
    src.mkdir()
    state = {"code": 0, "log": "clean"}

    def command(gds, topcell, run_dir, mp):
        return [sys.executable, str(script), str(src), run_dir, str(state["code"]), state["log"]]
    monkeypatch.setattr(kit_drc, "command", command)
    return src, state, tmp_path / "run"


def drc(run_dir):
    return check.kit_drc_step("unused.gds", "batch_rows", str(run_dir), 1)


def test_kit_drc_clean(stub_drc):
    src, _, run_dir = stub_drc
    write_report(src / "batch_rows_batch_rows_full.lyrdb", ["M1.b", "Act.a"])
    assert drc(run_dir).result == "PASS"


@pytest.mark.parametrize("m1, act", [(2, 1), (1, 2)])
def test_kit_drc_merged_results_read_alone(stub_drc, m1, act):
    src, state, run_dir = stub_drc
    state["code"] = 1
    write_report(src / "batch_rows_batch_rows_metal1.lyrdb", ["M1.b"], {"M1.b": m1})
    write_report(src / "batch_rows_batch_rows_activ.lyrdb", ["Act.a"], {"Act.a": act})
    write_report(src / "batch_rows_batch_rows_full.lyrdb", ["M1.b", "Act.a"], {"M1.b": m1, "Act.a": act})
    assert sorted(drc(run_dir).failures) == [("Act.a", check.plural(act, "marker")),
                                             ("M1.b", check.plural(m1, "marker"))]


def test_kit_drc_parts_without_merge(stub_drc):
    src, state, run_dir = stub_drc
    state["code"] = 1
    write_report(src / "batch_rows_batch_rows_main.lyrdb", ["M1.b"], {"M1.b": 2})
    write_report(src / "batch_rows_batch_rows_sg13g2_maximal.lyrdb", ["M1.b"], {"M1.b": 1})
    assert drc(run_dir).failures == [("M1.b", "3 markers")]


def test_kit_drc_no_results_fails_despite_stale_report(stub_drc):
    _, _, run_dir = stub_drc
    run_dir.mkdir()
    write_report(run_dir / "batch_rows_batch_rows_full.lyrdb", ["M1.b"])
    row = drc(run_dir)
    assert row.failures[0][0] == "results" and "no results database" in row.failures[0][1]


def test_kit_drc_garbled_results(stub_drc):
    src, _, run_dir = stub_drc
    (src / "batch_rows_batch_rows_full.lyrdb").write_text("<report", encoding="utf-8")
    row = drc(run_dir)
    assert row.failures[0][0] == "results" and "cannot be read" in row.failures[0][1]


def test_kit_drc_exit_without_markers(stub_drc):
    src, state, run_dir = stub_drc
    state["code"] = 1
    write_report(src / "batch_rows_batch_rows_full.lyrdb", ["M1.b"])
    assert drc(run_dir).failures[0][0] == "exit"


def test_kit_drc_dropped_table(stub_drc):
    src, state, run_dir = stub_drc
    state["log"] = "ERROR | metal1 generated an exception: Command returned non-zero exit status 1."
    write_report(src / "batch_rows_batch_rows_full.lyrdb", ["Act.a"])
    [(reason, detail)] = drc(run_dir).failures
    assert reason == "results" and "metal1 generated an exception" in detail


def test_sketch_reads_markers_through_kit_drc(tmp_path):
    write_report(tmp_path / "x_batch_full.lyrdb", ["M1.b"], {"M1.b": 2}, cell="batch")
    counts, by_cell = sketch.read_markers(str(tmp_path))
    assert counts == {"M1.b": 2} and by_cell == {"M1.b in batch": 2}


def test_sketch_refuses_a_dropped_table(stub_drc):
    src, state, run_dir = stub_drc
    state["log"] = "ERROR | metal1 generated an exception: Command returned non-zero exit status 1."
    write_report(src / "batch_rows_batch_rows_full.lyrdb", ["Act.a"])
    with pytest.raises(RuntimeError, match="metal1 generated an exception"):
        sketch.run_drc("dig-beside", "unused.gds", str(run_dir))


# BAD INPUTS AND MISSING TOOLS

def test_unreadable_batch_named(tmp_path):
    (tmp_path / "BUILD" / "gds").mkdir(parents=True)
    (tmp_path / "BUILD" / "gds" / "batch_bad.gds").write_text("not a layout", encoding="utf-8")
    r, lines = kw_check(tmp_path / "BUILD", "--skip-kit-drc")
    assert r.returncode == 1
    fails = [ln for ln in lines if ln.startswith("FAIL")]
    assert any(ln.startswith("FAIL iso_ring batch_bad error:") and "batch_bad.gds" in ln for ln in fails)
    assert any(ln.startswith("FAIL body_pin batch_bad error:") for ln in fails)
    assert any("kw_inv_1.gds not found" in ln for ln in fails)
    assert lines[-1] == f"kw.check: FAIL ({len(fails)} failures)"


def test_no_batch_named(tmp_path):
    (tmp_path / "BUILD" / "gds").mkdir(parents=True)
    r, lines = kw_check(tmp_path / "BUILD", "--skip-kit-drc")
    assert r.returncode == 1
    assert any("batches: no DRC batch" in ln and "batch_*.gds" in ln for ln in lines)


def test_missing_build_named(tmp_path):
    r, lines = kw_check(tmp_path / "nothing")
    assert r.returncode == 1
    assert any("BUILD: build folder" in ln and str(tmp_path / "nothing") in ln for ln in lines)
    assert lines[-1] == "kw.check: FAIL (1 failure)"


@pytest.mark.parametrize("option, name", [("--layers", "none.lyp"), ("--template", "none.toml")])
def test_missing_layer_map_or_template_named(built, tmp_path, option, name):
    build = make_build(tmp_path, built)
    r, lines = kw_check(build, "--skip-kit-drc", option, tmp_path / name)
    assert r.returncode == 1
    assert any(ln.startswith("FAIL setup") and f"{name} not found" in ln for ln in lines)


def test_klayout_missing_named(built, tmp_path):
    build = make_build(tmp_path, built)
    empty = tmp_path / "bin"
    empty.mkdir()
    r, lines = kw_check(build, "--skip-kit-drc", env=dict(os.environ, PATH=str(empty)))
    assert r.returncode == 1
    assert any("klayout: klayout is not on PATH" in ln for ln in lines)


def test_pdk_root_unset_named(built, tmp_path):
    build = make_build(tmp_path, built)
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r, lines = kw_check(build, env=env)
    assert r.returncode == 1
    assert any("PDK_ROOT: PDK_ROOT is not set" in ln for ln in lines)


def test_kit_scripts_missing_named(built, tmp_path):
    build = make_build(tmp_path, built)
    lvs = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs"
    lvs.mkdir(parents=True)
    r, lines = kw_check(build, env=dict(os.environ, PDK_ROOT=str(tmp_path / "pdk")))
    assert r.returncode == 1
    assert any("run_drc.py: the kit's script" in ln for ln in lines)
    assert any("run_lvs.py: the kit's script" in ln for ln in lines)
    r, lines = kw_check(build, "--skip-kit-drc", env=dict(os.environ, PDK_ROOT=str(tmp_path / "pdk")))
    assert r.returncode == 1
    assert any("run_lvs.py: the kit's script" in ln for ln in lines)
    assert not any("run_drc.py" in ln for ln in lines)


def test_gds_folder_given_as_build_refused(built, tmp_path):
    gds = tmp_path / "gds"
    gds.symlink_to(built, target_is_directory=True)
    before = snapshot(built)
    r, lines = kw_check(gds, "--skip-kit-drc")
    assert r.returncode == 1
    fails = [ln for ln in lines if ln.startswith("FAIL")]
    assert len(fails) == 1 and fails[0].startswith(f"FAIL setup {gds} BUILD:")
    assert "give the build folder (build), not its gds folder" in fails[0]
    assert lines[-1] == "kw.check: FAIL (1 failure)"
    assert snapshot(built) == before


def test_gds_folder_refused_with_report_elsewhere(built, tmp_path):
    gds = tmp_path / "gds"
    gds.symlink_to(built, target_is_directory=True)
    r, lines = kw_check(gds, "--skip-kit-drc", "--out", tmp_path / "reports")
    assert r.returncode == 1 and "not its gds folder" in r.stdout
    assert (tmp_path / "reports" / "summary.txt").read_text(encoding="utf-8") == r.stdout


def test_build_with_gds_inside_is_not_a_gds_folder(built, tmp_path):
    build = make_build(tmp_path, built)
    (build / "stray.gds").write_bytes((built / "kw_inv_1.gds").read_bytes())
    assert not check.gds_folder(str(build))
    assert check.gds_folder(str(built))
    assert not check.gds_folder(str(tmp_path / "nothing"))


def test_out_inside_gds_refused(built, tmp_path):
    build = make_build(tmp_path, built)
    before = snapshot(built)
    r, lines = kw_check(build, "--skip-kit-drc", "--out", build / "gds" / "check")
    assert r.returncode == 1 and any(ln.startswith("FAIL setup") and "out:" in ln for ln in lines)
    assert snapshot(built) == before


def test_build_that_is_a_file_named(tmp_path):
    build = tmp_path / "build"
    build.write_text("not a folder", encoding="utf-8")
    r, lines = kw_check(build, "--skip-kit-drc")
    assert r.returncode == 1
    assert any(f"BUILD: build folder {build} is a file, not a folder" in ln for ln in lines)
    assert build.read_text(encoding="utf-8") == "not a folder"


def test_out_that_is_a_file_refused(built, tmp_path):
    build = make_build(tmp_path, built)
    out = tmp_path / "reports"
    out.write_text("kept", encoding="utf-8")
    r, lines = kw_check(build, "--skip-kit-drc", "--out", out)
    assert r.returncode == 1
    assert any(f"out: report folder {out} is a file, not a folder" in ln for ln in lines)
    assert out.read_text(encoding="utf-8") == "kept"


def test_read_only_out_refused(built, tmp_path):
    build = make_build(tmp_path, built)
    out = tmp_path / "reports"
    out.mkdir()
    (out / "old.txt").write_text("kept", encoding="utf-8")
    out.chmod(0o555)
    try:
        r, lines = kw_check(build, "--skip-kit-drc", "--out", out)
        assert r.returncode == 1
        assert any(f"out: report folder {out} is read-only" in ln for ln in lines)
        assert sorted(os.listdir(out)) == ["old.txt"]
    finally:
        out.chmod(0o755)


def test_out_under_a_read_only_folder_refused(built, tmp_path):
    build = make_build(tmp_path, built)
    locked = tmp_path / "locked"
    locked.mkdir()
    locked.chmod(0o555)
    try:
        r, lines = kw_check(build, "--skip-kit-drc", "--out", locked / "a" / "reports")
        assert r.returncode == 1
        assert any(f"cannot be made, because {locked} is read-only" in ln for ln in lines)
        assert os.listdir(locked) == []
    finally:
        locked.chmod(0o755)


def test_read_only_build_refused_for_the_default_out(built, tmp_path):
    build = make_build(tmp_path, built)
    build.chmod(0o555)
    try:
        r, lines = kw_check(build, "--skip-kit-drc")
        assert r.returncode == 1
        assert any(f"cannot be made, because {build} is read-only" in ln for ln in lines)
        assert sorted(os.listdir(build)) == ["gds"]
    finally:
        build.chmod(0o755)


@pytest.mark.parametrize("where", ["build", "gds", "cells", "rules"])
def test_out_on_what_is_read_refused(built, tmp_path, where):
    build = make_build(tmp_path, built)
    out = {"build": build, "gds": build / "gds", "cells": os.path.join(cells.CELLS_DIR, "kw_inv_1"),
           "rules": os.path.join(check.ROOT, "rules")}[where]
    before = {p: sorted(os.listdir(p)) for p in (build, built, out)}
    r, lines = kw_check(build, "--skip-kit-drc", "--out", out)
    assert r.returncode == 1
    assert any(ln.startswith("FAIL setup") and "out: report folder" in ln and "which kw.check reads" in ln
               for ln in lines), lines
    assert {p: sorted(os.listdir(p)) for p in before} == before


def test_out_problem_accepts_a_fresh_folder(tmp_path):
    assert check.out_problem(str(tmp_path / "a" / "check"), str(tmp_path / "build")) is None
    assert check.out_problem(str(tmp_path / "build" / "check"), str(tmp_path / "build")) is None


def test_jobs_default_is_the_affinity():
    assert check.parse_args(["build"]).jobs == len(os.sched_getaffinity(0))


def test_jobs_limit():
    assert check.parse_args(["build", "--jobs", "1"]).jobs == 1
    with pytest.raises(SystemExit):
        check.parse_args(["build", "--jobs", "0"])


def test_kit_drc_markers_read_edge_pairs_in_a_fresh_process(tmp_path):
    # the kit's width and space rules give edge pairs, whose type klayout.rdb alone does not bind
    r = rdb.ReportDatabase("test")
    c = r.create_cell("batch_blocks")
    cat = r.create_category("M2.a")
    item = r.create_item(c.rdb_id(), cat.rdb_id())
    item.add_value(db.DEdgePair(db.DEdge(0, 0, 0, 1), db.DEdge(0.1, 0, 0.1, 1)))
    r.save(str(tmp_path / "batch_blocks_batch_blocks_full.lyrdb"))
    code = ("import sys; from kw import kit_drc; "
            "print(kit_drc.markers(sys.argv[1]))")
    out = run([sys.executable, "-c", code, str(tmp_path)])
    assert out.returncode == 0, out.stderr
    assert "M2.a" in out.stdout and "batch_blocks" in out.stdout
