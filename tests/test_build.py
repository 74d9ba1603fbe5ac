import os
import shutil
import sys

import klayout.db as db
import pytest

from conftest import ROOT, run
from kw import batch, cells, template


def test_every_cell_built(built):
    for name in cells.ALL + ["batch_rows"]:
        assert (built / f"{name}.gds").is_file(), name


BATCHES = ["batch_rows", "batch_bodies", "batch_edges", "batch_blocks"]


def test_every_batch_built(built):
    assert sorted(p.stem for p in built.glob("batch_*.gds")) == sorted(BATCHES)


def across_vdd(placements, index):
    """Names of the cells across the VDD edge of placements[index], sharing a stretch of it."""
    _, flipped, box = placements[index]
    edge = box.bottom if flipped else box.top
    out = []
    for i, (name, other_flipped, other) in enumerate(placements):
        beyond = other.top if flipped else other.bottom
        overlap = min(box.right, other.right) - max(box.left, other.left)
        if i != index and abs(beyond - edge) < 5e-4 and overlap > 5e-4:
            out.append(name)
    return out


def test_edges_batch_taps_meet_no_mirror(built):
    """In batch_edges no tap meets a tap across its VDD edge, and there is a tap, upright and
    flipped, that faces nothing and one that faces row cells."""
    placements = batch.placed(str(built / "batch_edges.gds"))
    kinds = set()
    for i, (name, flipped, _) in enumerate(placements):
        if name != cells.TAP:
            continue
        across = across_vdd(placements, i)
        assert cells.TAP not in across, f"tap {i} meets a tap across VDD"
        kinds.add((flipped, "cells" if across else "nothing"))
    assert kinds == {(False, "nothing"), (True, "nothing"), (False, "cells"), (True, "cells")}


def test_rows_batch_taps_meet_their_mirror(built):
    # the check above tells the arrangements apart: batch_rows holds only mirrored taps
    placements = batch.placed(str(built / "batch_rows.gds"))
    taps = [i for i, (name, _, _) in enumerate(placements) if name == cells.TAP]
    assert taps and all(across_vdd(placements, i) == [cells.TAP] for i in taps)


def run_names(path):
    return [(flipped, [n for n, _ in members]) for flipped, members, _ in batch.runs(batch.placed(path))]


def test_batches_hold_the_fill(built):
    """The fill alone between two taps in both batches, in every arrangement of its VDD edge, and
    between two row cells in batch_rows."""
    tap, fill = cells.TAP, cells.FILL
    rows = run_names(str(built / "batch_rows.gds"))
    edges = run_names(str(built / "batch_edges.gds"))
    alone = [tap, fill, tap]
    between = [tap] + batch.with_fill(cells.ROW_CELLS, fill) + [tap]
    for flipped in (False, True):
        assert (flipped, alone) in rows and (flipped, alone) in edges
    # the flipped row holds its run reversed
    assert (False, between) in rows and (True, between[::-1]) in rows


@pytest.mark.parametrize("run_cell,fits", [("kw_nand2_1", True), ("kw_inv_1", False)])
def test_staggered_pair_needs_a_run_a_tap_wide(run_cell, fits):
    """kw_nand2_1 is exactly as wide as the tap (7 sites), kw_inv_1 narrower (5 sites)."""
    t = template.load()
    ly = db.Layout()
    ly.dbu = 0.001
    drawn = {n: cells.draw_cell(ly, n, t) for n in (run_cell, cells.TAP)}
    top = ly.create_cell("stagger")
    if fits:
        batch.stagger_pair(ly, top, [drawn[run_cell]], drawn[cells.TAP], t, 0.0, 0.0)
        assert top.child_instances() == 6
    else:
        with pytest.raises(batch.BatchError, match="at least as wide as kw_tap_iso"):
            batch.stagger_pair(ly, top, [drawn[run_cell]], drawn[cells.TAP], t, 0.0, 0.0)


def test_cells_hold_their_layers(built):
    for name in cells.ALL:
        ly = db.Layout()
        ly.read(str(built / f"{name}.gds"))
        assert cells.missing_layers(ly, ly.cell(name), name) == [], name


def test_unknown_cell_exits_1(tmp_path):
    r = run([sys.executable, "-m", "kw.build", "--cells", "kw_inv_1,nosuch", "--out", str(tmp_path)])
    assert r.returncode == 1
    assert "unknown cell 'nosuch'" in r.stderr
    assert list(tmp_path.iterdir()) == []


def test_no_cells_named_exits_1(tmp_path):
    r = run([sys.executable, "-m", "kw.build", "--cells", "", "--out", str(tmp_path)])
    assert r.returncode == 1
    assert "no cells named" in r.stderr


def test_bad_template_exits_1_and_keeps_the_built(tmp_path, built):
    out = tmp_path / "gds"
    shutil.copytree(built, out)
    before = {p.name: p.read_bytes() for p in out.iterdir()}
    bad = tmp_path / "t.toml"
    bad.write_text(open(os.path.join(ROOT, "template", "kw_template.toml"), encoding="utf-8").read()
                   .replace("[ring]", "[rink]"), encoding="utf-8")
    r = run([sys.executable, "-m", "kw.build", "--cells", "all", "--out", str(out), "--template", str(bad)])
    assert r.returncode == 1
    assert "[ring] is missing" in r.stderr
    assert {p.name: p.read_bytes() for p in out.iterdir()} == before


def test_bad_primitive_parameter_exits_1(tmp_path, built):
    """A gate length under the kit's minimum (through the template) is refused by the primitive
    check, naming the parameter; the files built before stay as they were."""
    out = tmp_path / "gds"
    shutil.copytree(built, out)
    before = {p.name: p.read_bytes() for p in out.iterdir()}
    bad = tmp_path / "t.toml"
    bad.write_text(open(os.path.join(ROOT, "template", "kw_template.toml"), encoding="utf-8").read()
                   .replace("l_nmos = 0.6", "l_nmos = 0.44"), encoding="utf-8")
    r = run([sys.executable, "-m", "kw.build", "--cells", "kw_inv_1", "--out", str(out), "--template", str(bad)])
    assert r.returncode == 1
    assert "parameter l = 0.44u is under the kit's minimum 0.45u" in r.stderr
    assert {p.name: p.read_bytes() for p in out.iterdir()} == before
    assert not [p for p in out.iterdir() if p.name.endswith(".part.gds")]


BUILD_COMMANDS = {
    "klayout": ["klayout", "-zz", "-r", "kw/build.py", "-rd", "cells=all", "-rd", "out={out}"],
    "python": [sys.executable, "-m", "kw.build", "--cells", "all", "--out", "{out}"],
}


def contents(folder):
    return {str(p.relative_to(folder)): p.read_bytes() if p.is_file() else None
            for p in folder.rglob("*")}


@pytest.mark.parametrize("how", list(BUILD_COMMANDS))
def test_pdk_root_unset_one_line_and_nothing_lost(tmp_path, built, how):
    out = tmp_path / "gds"
    shutil.copytree(built, out)
    before = contents(out)
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = run([arg.format(out=out) for arg in BUILD_COMMANDS[how]], env=env)
    assert r.returncode == 1
    assert r.stderr.splitlines() == [
        "error: PDK_ROOT is not set, so the kit ihp-sg13g2 cannot be found (set it to the folder "
        "that holds ihp-sg13g2)"]
    assert contents(out) == before


@pytest.mark.parametrize("how", list(BUILD_COMMANDS))
def test_out_under_a_file_refused(tmp_path, how):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder", encoding="utf-8")
    r = run([arg.format(out=blocker / "gds") for arg in BUILD_COMMANDS[how]])
    assert r.returncode == 1
    assert r.stderr.splitlines() == [
        f"error: output folder {blocker / 'gds'} cannot be made, because {blocker} is a file"]
    assert blocker.read_text(encoding="utf-8") == "not a folder"


def test_out_is_a_file_refused(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder", encoding="utf-8")
    r = run(BUILD_COMMANDS["python"][:-1] + [str(blocker)])
    assert r.returncode == 1
    assert f"output folder {blocker} is a file, not a folder" in r.stderr


@pytest.mark.parametrize("made", [True, False], ids=["folder", "parent"])
def test_read_only_out_refused(tmp_path, built, capsys, made):
    from kw import build
    parent = tmp_path / "ro"
    out = parent / "gds"
    if made:
        shutil.copytree(built, out)
        target = out
    else:
        parent.mkdir()
        target = parent
    before = contents(parent)
    target.chmod(0o555)
    try:
        rc = build.main(["--cells", "kw_inv_1", "--out", str(out)])
    finally:
        target.chmod(0o755)
    err = capsys.readouterr().err
    assert rc == 1
    want = (f"output folder {out} is read-only" if made
            else f"output folder {out} cannot be made, because {parent} is read-only")
    assert err.splitlines() == [f"error: {want}"]
    assert contents(parent) == before


def test_out_problem_accepts_a_new_folder_in_a_writable_one(tmp_path):
    from kw import build
    assert build.out_problem(str(tmp_path / "a" / "b")) is None
    assert build.out_problem(str(tmp_path)) is None


def test_klayout_entry_exits_1_on_unknown_cell(tmp_path):
    if shutil.which("klayout") is None:
        raise AssertionError("klayout is not on PATH")
    r = run(["klayout", "-zz", "-r", "kw/build.py", "-rd", "cells=nosuch", "-rd", f"out={tmp_path}"])
    assert r.returncode == 1
    assert "unknown cell 'nosuch'" in r.stderr


def test_klayout_entry_builds(tmp_path):
    r = run(["klayout", "-zz", "-r", "kw/build.py", "-rd", "cells=kw_tap_iso", "-rd", f"out={tmp_path}"])
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "kw_tap_iso.gds").is_file()


def c_locale():
    """The environment without LANG and any LC_* but LC_ALL=C. Python turns on its UTF-8 mode by
    itself in the C locale and KLayout's embedded Python does not, so PYTHONUTF8=0 makes python3
    read and write as KLayout does."""
    env = {k: v for k, v in os.environ.items() if k != "LANG" and not k.startswith("LC_")}
    env.update(LC_ALL="C", PYTHONUTF8="0")
    return env


@pytest.mark.parametrize("command", [
    ["klayout", "-zz", "-r", "kw/build.py", "-rd", "cells=all", "-rd", "out={out}"],
    [sys.executable, "-m", "kw.build", "--cells", "all", "--out", "{out}"],
], ids=["klayout", "python"])
def test_build_in_the_c_locale(tmp_path, command):
    assert shutil.which(command[0]) is not None, f"{command[0]} is not on PATH"
    r = run([arg.format(out=tmp_path) for arg in command], env=c_locale(), errors="replace")
    assert r.returncode == 0, r.stderr
    for name in cells.ALL + BATCHES:
        assert (tmp_path / f"{name}.gds").is_file(), name


def test_missing_layers_found_in_an_empty_cell():
    """The build's layer check fails an empty cell: every expected layer is reported missing."""
    ly = db.Layout()
    c = ly.create_cell("kw_inv_1")
    assert cells.missing_layers(ly, c, "kw_inv_1") == list(cells.expected_layers("kw_inv_1"))


def test_schematic_lengths_are_the_templates():
    """Every schematic device's L is the template's 3.3 V length for its kind."""
    from kw import template
    t = template.load()
    for name in cells.ROW_CELLS:
        for inst, (model, w, l, ng) in cells.devices(name).items():
            want = t.devices.l_nmos if model == "sg13_hv_nmos" else t.devices.l_pmos
            assert l == want, f"{name} {inst}: l = {l}u, the template's is {want}u"


def test_block_lengths_are_rated_for_3v3():
    """A block's gates are no shorter than the template's 3.3 V lengths."""
    from kw import template
    t = template.load()
    for name in cells.BLOCKS:
        for inst, (model, w, l, ng) in cells.devices(name).items():
            least = t.devices.l_nmos if model == "sg13_hv_nmos" else t.devices.l_pmos
            assert l >= least, f"{name} {inst}: l = {l}u, under {least}u"


def test_garbled_schematic_line_refused(tmp_path, monkeypatch):
    d = tmp_path / "kw_inv_1"
    d.mkdir()
    (d / "kw_inv_1.spice").write_text(".subckt kw_inv_1 A Y VDD VSS VPW\nMN0 Y A VSS sg13_hv_nmos w=1u\n.ends\n",
                                      encoding="utf-8")
    monkeypatch.setattr(cells, "CELLS_DIR", str(tmp_path))
    with pytest.raises(cells.CellError, match="schematic line not read"):
        cells.devices("kw_inv_1")
    (d / "kw_inv_1.spice").write_text("MN0 Y A VSS VPW sg13_hv_nmos w=1u ng=1\n", encoding="utf-8")
    with pytest.raises(cells.CellError, match="no w and l"):
        cells.devices("kw_inv_1")


@pytest.mark.parametrize("ng, message", [("two", "not a whole number"), ("0", "ng = 0")])
def test_garbled_finger_count_refused(tmp_path, monkeypatch, ng, message):
    d = tmp_path / "kw_inv_1"
    d.mkdir()
    (d / "kw_inv_1.spice").write_text(f"MN0 Y A VSS VPW sg13_hv_nmos w=1u l=0.6u ng={ng}\n",
                                      encoding="utf-8")
    monkeypatch.setattr(cells, "CELLS_DIR", str(tmp_path))
    with pytest.raises(cells.CellError, match=message):
        cells.devices("kw_inv_1")


def test_finger_count_read():
    assert cells.devices("kw_icmp3")["MP2"] == ("sg13_hv_pmos", 3.0, 1.0, 3)
    assert cells.devices("kw_inv_1")["MN0"][3] == 1
