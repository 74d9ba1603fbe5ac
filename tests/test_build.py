"""kw.build: builds every cell with its layers; bad input exits 1 naming it; nothing built is lost."""
import os
import shutil
import subprocess
import sys

import klayout.db as db

from conftest import ROOT, run
from kw import cells


def test_every_cell_built(built):
    for name in cells.ALL + ["batch_rows"]:
        assert (built / f"{name}.gds").is_file(), name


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
    bad.write_text(open(os.path.join(ROOT, "template", "kw_template.toml")).read()
                   .replace("[ring]", "[rink]"))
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
    bad.write_text(open(os.path.join(ROOT, "template", "kw_template.toml")).read()
                   .replace("l_nmos = 0.6", "l_nmos = 0.44"))
    r = run([sys.executable, "-m", "kw.build", "--cells", "kw_inv_1", "--out", str(out), "--template", str(bad)])
    assert r.returncode == 1
    assert "parameter l = 0.44u is under the kit's minimum 0.45u" in r.stderr
    assert {p.name: p.read_bytes() for p in out.iterdir()} == before
    assert not [p for p in out.iterdir() if p.name.endswith(".part.gds")]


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
