import os
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from kw import cells, kit, lef, template  # noqa: E402

PY = sys.executable


def run(*args):
    return subprocess.run([PY, "-m", *args], cwd=ROOT, capture_output=True, text=True, encoding="utf-8")


@pytest.fixture(scope="module")
def gds_dir(built):
    return str(built)


@pytest.fixture(scope="module")
def lef_dir(gds_dir, tmp_path_factory):
    out = tmp_path_factory.mktemp("lef")
    r = run("kw.lef", "--gds", gds_dir, "--out", str(out))
    assert r.returncode == 0, r.stderr
    return str(out)


# LEF READER

RECT = re.compile(r"RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*;")


def _rects_by_layer(body):
    out, layer = {}, None
    for line in body.splitlines():
        m = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
        if m:
            layer = m.group(1)
            out.setdefault(layer, [])
            continue
        m = RECT.search(line)
        if m:
            assert layer is not None, f"RECT before any LAYER: {line}"
            out[layer].append(tuple(float(v) for v in m.groups()))
    return out


def parse(path):
    with open(path, encoding="utf-8") as f:
        text = f.read()
    m = re.search(r"^MACRO\s+(\S+)\n(.*?)^END\s+\1\s*$", text, re.S | re.M)
    assert m, f"{path}: no MACRO ... END block"
    name, body = m.group(1), m.group(2)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    pins = []
    for pm in re.finditer(r"^  PIN\s+(\S+)\n(.*?)^  END\s+\1\s*$", body, re.S | re.M):
        pb = pm.group(2)
        props = dict(re.findall(r"^    (DIRECTION|USE|SHAPE)\s+(\S+)\s*;", pb, re.M))
        pins.append((pm.group(1), props, _rects_by_layer(pb)))
    om = re.search(r"^  OBS\n(.*?)^  END\s*$", body, re.S | re.M)
    return {
        "text": text,
        "name": name,
        "class": re.search(r"^\s*CLASS\s+([^;]+?)\s*;", body, re.M).group(1),
        "site": (re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M) or [None, None])[1],
        "symmetry": re.search(r"^\s*SYMMETRY\s+([^;]+?)\s*;", body, re.M).group(1),
        "size": (float(size.group(1)), float(size.group(2))),
        "pins": pins,
        "obs": _rects_by_layer(om.group(1)) if om else {},
    }


def um_region(rects):
    r = db.Region()
    for x0, y0, x1, y1 in rects:
        r.insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return r


_LAYOUTS = {}


def load(path):
    """The layout in path, kept alive for the regions and texts taken from it."""
    if path not in _LAYOUTS:
        ly = db.Layout()
        ly.read(path)
        _LAYOUTS[path] = ly
    return _LAYOUTS[path]


def gds_region(path, cell, name):
    ly = load(path)
    li = ly.find_layer(*kit.layer(name))
    if li is None:
        return db.Region()
    return db.Region(ly.cell(cell).begin_shapes_rec(li))


def gds_labels(path, cell, metal):
    ly = load(path)
    li = ly.find_layer(*kit.layer(metal + ".text"))
    if li is None:
        return []
    return list(db.Texts(ly.cell(cell).begin_shapes_rec(li)).each())


# GENERATED LEF

@pytest.mark.parametrize("cell", cells.ALL)
def test_size_equals_prboundary(gds_dir, lef_dir, cell):
    a = parse(os.path.join(lef_dir, f"{cell}.lef"))
    bnd = gds_region(os.path.join(gds_dir, f"{cell}.gds"), cell, "prBoundary.boundary").bbox()
    assert bnd.left == 0 and bnd.bottom == 0
    assert a["size"] == (bnd.width() / 1000, bnd.height() / 1000)
    assert re.search(r"SIZE \d+\.\d{3} BY \d+\.\d{3} ;", a["text"])


@pytest.mark.parametrize("cell", cells.ALL)
def test_pins_in_order(lef_dir, cell):
    a = parse(os.path.join(lef_dir, f"{cell}.lef"))
    assert [p[0] for p in a["pins"]] == list(cells.module(cell).PINS)


@pytest.mark.parametrize("cell", cells.ALL)
def test_pin_directions_and_uses(lef_dir, cell):
    a = parse(os.path.join(lef_dir, f"{cell}.lef"))
    rail = None if cell in cells.BLOCKS else "ABUTMENT"
    want = {"VDD": ("INOUT", "POWER", rail), "VSS": ("INOUT", "GROUND", rail),
            "VPW": ("INOUT", "GROUND", None), "Y": ("OUTPUT", "SIGNAL", None),
            "Q": ("OUTPUT", "SIGNAL", None)}
    want.update({pin: (d, u, None) for pin, (d, u) in getattr(cells.module(cell), "USES", {}).items()})
    for name, props, _ in a["pins"]:
        d, u, s = want.get(name, ("INPUT", "SIGNAL", None))
        assert props.get("DIRECTION") == d, name
        assert props.get("USE") == u, name
        assert props.get("SHAPE") == s, name


@pytest.mark.parametrize("cell", cells.ALL)
def test_class_site_symmetry_header(lef_dir, cell):
    a = parse(os.path.join(lef_dir, f"{cell}.lef"))
    if cell in cells.BLOCKS:
        assert a["class"] == "BLOCK" and a["site"] is None
    else:
        want = {cells.TAP: "CORE WELLTAP", cells.FILL: "CORE SPACER"}.get(cell, "CORE")
        assert a["class"] == want
        assert a["site"] == "kw_site"
    assert a["symmetry"] == "X Y"
    assert "VERSION 5.8 ;" in a["text"]
    assert f"FOREIGN {cell} 0 0 ;" in a["text"]
    head = a["text"].split("VERSION")[0]
    assert "python3 -m kw.lef" in head and "do not edit" in head
    # no absolute path of the building machine in a committed view
    assert not re.search(r"(^|[\s`'\"])/[A-Za-z]", a["text"].replace('DIVIDERCHAR "/"', "")), a["text"][:400]


@pytest.mark.parametrize("cell", cells.ALL)
@pytest.mark.parametrize("metal", ["Metal1", "Metal2"])
def test_all_metal_under_pin_or_obs(gds_dir, lef_dir, cell, metal):
    a = parse(os.path.join(lef_dir, f"{cell}.lef"))
    rects = [r for _, _, by in a["pins"] for r in by.get(metal, [])] + a["obs"].get(metal, [])
    covered = um_region(rects)
    drawn = gds_region(os.path.join(gds_dir, f"{cell}.gds"), cell, metal + ".drawing")
    assert covered.merged().area() == drawn.merged().area()
    assert (covered ^ drawn).is_empty()
    # the rectangles do not overlap one another: every piece is named once
    assert sum(um_region([r]).area() for r in rects) == drawn.merged().area()


@pytest.mark.parametrize("cell", cells.ALL)
def test_each_port_is_its_own_nets_pin_shape(gds_dir, lef_dir, cell):
    a = parse(os.path.join(lef_dir, f"{cell}.lef"))
    path = os.path.join(gds_dir, f"{cell}.gds")
    for name, _, by in a["pins"]:
        assert by, f"pin {name} has no PORT rectangle"
        for metal, rects in by.items():
            port = um_region(rects).merged()
            assert (port - gds_region(path, cell, metal + ".pin")).is_empty()
            assert (port - gds_region(path, cell, metal + ".drawing")).is_empty()
            labels = [tx for tx in gds_labels(path, cell, metal) if tx.string == name]
            assert labels and all(any(p.inside(tx.position()) for p in port.each())
                                  for tx in labels)


def test_site_lef(lef_dir):
    t = template.load()
    with open(os.path.join(lef_dir, "kw_site.lef"), encoding="utf-8") as f:
        text = f.read()
    m = re.search(r"^SITE kw_site\n(.*?)^END kw_site", text, re.S | re.M)
    assert m
    assert re.search(r"CLASS CORE ;", m.group(1))
    assert re.search(r"SYMMETRY Y ;", m.group(1))
    assert f"SIZE {t.grid.site:.3f} BY {t.height:.3f} ;" in m.group(1)
    assert "python3 -m kw.lef" in text.split("VERSION")[0]


def test_committed_lef_matches_the_sources(gds_dir, lef_dir):
    """lef/ in the tree is what the command gives from the present cell sources."""
    for name in cells.ALL + ["kw_site"]:
        with open(os.path.join(ROOT, "lef", f"{name}.lef"), encoding="utf-8") as f:
            committed = f.read()
        with open(os.path.join(lef_dir, f"{name}.lef"), encoding="utf-8") as f:
            fresh = f.read()
        assert committed == fresh, f"lef/{name}.lef is stale: run python3 -m kw.lef"


# BROKEN INPUTS

def broken_copy(gds_dir, tmp_path, cell, edit=None, remove=False):
    """A copy of the built GDS folder with cell's GDS edited (edit(layout, cell)) or removed."""
    d = tmp_path / "gds"
    shutil.copytree(gds_dir, d)
    path = d / f"{cell}.gds"
    if remove:
        path.unlink()
    elif edit is not None:
        ly = db.Layout()
        ly.read(str(path))
        edit(ly, ly.cell(cell))
        ly.write(str(path))
    return str(d)


def shapes_of(ly, top, name):
    return top.shapes(ly.find_layer(*kit.layer(name)))


def drop_pin_shape(ly, top, metal, net):
    """Removes the pin-purpose box under net's label (keeps the label and the drawing)."""
    tx = [t for t in gds_labels_ly(ly, top, metal) if t.string == net][0]
    sh = shapes_of(ly, top, metal + ".pin")
    for s in list(sh.each()):
        if s.polygon.inside(tx.position()):
            sh.erase(s)


def gds_labels_ly(ly, top, metal):
    return [s.text for s in shapes_of(ly, top, metal + ".text").each() if s.is_text()]


def move_label(ly, top, metal, net, dx, dy):
    sh = shapes_of(ly, top, metal + ".text")
    for s in list(sh.each()):
        if s.is_text() and s.text.string == net:
            s.transform(db.Trans(dx, dy))


def pin_box(ly, top, metal, net):
    tx = [t for t in gds_labels_ly(ly, top, metal) if t.string == net][0]
    for s in shapes_of(ly, top, metal + ".pin").each():
        if s.polygon.inside(tx.position()):
            return s.bbox(), tx.position()
    raise AssertionError(f"no pin shape for {net}")


def assert_fails(gds, out, *needles):
    r = run("kw.lef", "--gds", gds, "--out", str(out))
    assert r.returncode == 1, r.stdout + r.stderr
    for n in needles:
        assert n in r.stderr, f"{n!r} not in: {r.stderr}"
    assert not os.path.exists(out) or os.listdir(out) == [], "a failed run wrote files"
    return r.stderr


def test_missing_gds_fails_naming_the_cell(gds_dir, tmp_path):
    gds = broken_copy(gds_dir, tmp_path, "kw_nand2_1", remove=True)
    err = assert_fails(gds, tmp_path / "out", "kw_nand2_1", "missing")
    assert "kw_inv_1" not in err


def test_garbled_gds_fails_naming_the_cell(gds_dir, tmp_path):
    gds = broken_copy(gds_dir, tmp_path, "kw_inv_1")
    with open(os.path.join(gds, "kw_inv_1.gds"), "wb") as f:
        f.write(b"this is not a GDS stream\n" * 4)
    assert_fails(gds, tmp_path / "out", "kw_inv_1", "cannot be read")


def test_empty_gds_fails(gds_dir, tmp_path):
    gds = broken_copy(gds_dir, tmp_path, "kw_inv_1")
    open(os.path.join(gds, "kw_inv_1.gds"), "wb").close()
    assert_fails(gds, tmp_path / "out", "kw_inv_1")


def test_label_without_pin_shape_fails(gds_dir, tmp_path):
    gds = broken_copy(gds_dir, tmp_path, "kw_inv_1",
                      edit=lambda ly, c: drop_pin_shape(ly, c, "Metal1", "A"))
    assert_fails(gds, tmp_path / "out", "cell kw_inv_1", "pin A", "no Metal1 pin shape")


def test_body_label_without_pin_shape_fails(gds_dir, tmp_path):
    gds = broken_copy(gds_dir, tmp_path, "kw_nand2_1",
                      edit=lambda ly, c: drop_pin_shape(ly, c, "Metal2", "VPW"))
    assert_fails(gds, tmp_path / "out", "cell kw_nand2_1", "pin VPW")


def test_label_one_grid_past_the_pin_shape_fails(gds_dir, tmp_path):
    def edit(ly, c):
        box, p = pin_box(ly, c, "Metal1", "A")
        move_label(ly, c, "Metal1", "A", box.right - p.x + 5, 0)   # 5 nm right of the edge
    gds = broken_copy(gds_dir, tmp_path, "kw_inv_1", edit=edit)
    assert_fails(gds, tmp_path / "out", "cell kw_inv_1", "pin A")


def test_label_on_the_pin_shapes_edge_passes(gds_dir, tmp_path):
    def edit(ly, c):
        box, p = pin_box(ly, c, "Metal1", "A")
        move_label(ly, c, "Metal1", "A", box.right - p.x, 0)       # on the edge: still inside
    gds = broken_copy(gds_dir, tmp_path, "kw_inv_1", edit=edit)
    r = run("kw.lef", "--gds", gds, "--out", str(tmp_path / "out"))
    assert r.returncode == 0, r.stderr


def test_pins_entry_without_shape_fails(gds_dir, tmp_path):
    def edit(ly, c):
        drop_pin_shape(ly, c, "Metal1", "A")
        sh = shapes_of(ly, c, "Metal1.text")
        for s in list(sh.each()):
            if s.is_text() and s.text.string == "A":
                sh.erase(s)
    gds = broken_copy(gds_dir, tmp_path, "kw_inv_1", edit=edit)
    assert_fails(gds, tmp_path / "out", "cell kw_inv_1", "pin A (in PINS) has no pin shape")


def test_pin_shape_without_label_fails(gds_dir, tmp_path):
    def edit(ly, c):
        sh = shapes_of(ly, c, "Metal1.text")
        for s in list(sh.each()):
            if s.is_text() and s.text.string == "Y":
                sh.erase(s)
    gds = broken_copy(gds_dir, tmp_path, "kw_inv_1", edit=edit)
    assert_fails(gds, tmp_path / "out", "cell kw_inv_1", "has no label")


def test_label_not_in_pins_fails(gds_dir, tmp_path):
    def edit(ly, c):
        sh = shapes_of(ly, c, "Metal1.text")
        for s in list(sh.each()):
            if s.is_text() and s.text.string == "A":
                s.text = db.Text("Z", s.text.trans)
    gds = broken_copy(gds_dir, tmp_path, "kw_inv_1", edit=edit)
    assert_fails(gds, tmp_path / "out", "cell kw_inv_1", "pin Z")


def test_pin_shape_off_its_metal_fails(gds_dir, tmp_path):
    def edit(ly, c):
        box, _ = pin_box(ly, c, "Metal1", "A")
        shapes_of(ly, c, "Metal1.pin").insert(box.enlarged(0, 5))   # 5 nm past the drawing
    gds = broken_copy(gds_dir, tmp_path, "kw_inv_1", edit=edit)
    assert_fails(gds, tmp_path / "out", "cell kw_inv_1", "off Metal1 drawing")


def test_no_prboundary_fails(gds_dir, tmp_path):
    gds = broken_copy(gds_dir, tmp_path, "kw_tap_iso",
                      edit=lambda ly, c: shapes_of(ly, c, "prBoundary.boundary").clear())
    assert_fails(gds, tmp_path / "out", "cell kw_tap_iso", "no prBoundary")


@pytest.mark.parametrize("grow", [(5, 0), (0, 5)])
def test_prboundary_one_grid_past_the_row_fails(gds_dir, tmp_path, grow):
    def edit(ly, c):
        sh = shapes_of(ly, c, "prBoundary.boundary")
        b = db.Region(sh).bbox()
        sh.clear()
        sh.insert(db.Box(0, 0, b.right + grow[0], b.top + grow[1]))
    gds = broken_copy(gds_dir, tmp_path, "kw_inv_1", edit=edit)
    assert_fails(gds, tmp_path / "out", "cell kw_inv_1", "prBoundary")


def test_prboundary_off_the_origin_fails(gds_dir, tmp_path):
    def edit(ly, c):
        sh = shapes_of(ly, c, "prBoundary.boundary")
        for s in list(sh.each()):
            s.transform(db.Trans(5, 0))
    gds = broken_copy(gds_dir, tmp_path, "kw_inv_1", edit=edit)
    assert_fails(gds, tmp_path / "out", "cell kw_inv_1", "from (0,0)")


def test_gds_without_the_named_cell_fails(gds_dir, tmp_path):
    gds = broken_copy(gds_dir, tmp_path, "kw_inv_1",
                      edit=lambda ly, c: c.__setattr__("name", "other_cell"))
    assert_fails(gds, tmp_path / "out", "kw_inv_1", "no cell named")


def test_unknown_cell_fails(gds_dir, tmp_path):
    r = run("kw.lef", "--gds", gds_dir, "--out", str(tmp_path / "out"), "kw_nosuch_1")
    assert r.returncode == 1 and "kw_nosuch_1" in r.stderr
    assert not os.path.exists(tmp_path / "out")


def test_failed_run_keeps_earlier_files(gds_dir, lef_dir, tmp_path):
    """One broken cell: no file is written or replaced, the good cells' neither."""
    out = tmp_path / "out"
    shutil.copytree(lef_dir, out)
    before = {n: (out / n).read_text(encoding="utf-8") for n in os.listdir(out)}
    gds = broken_copy(gds_dir, tmp_path, "kw_tap_iso", remove=True)
    r = run("kw.lef", "--gds", gds, "--out", str(out))
    assert r.returncode == 1 and "kw_tap_iso" in r.stderr
    assert {n: (out / n).read_text(encoding="utf-8") for n in os.listdir(out)} == before


def test_named_cells_only(gds_dir, tmp_path):
    out = tmp_path / "out"
    r = run("kw.lef", "--gds", gds_dir, "--out", str(out), "kw_inv_1")
    assert r.returncode == 0, r.stderr
    assert sorted(os.listdir(out)) == ["kw_inv_1.lef", "kw_site.lef"]
