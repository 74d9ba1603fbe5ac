import concurrent.futures
import math

import klayout.db as db
import pytest

from conftest import CORES, XDIST
from kw import batch, cells, geom, kit, kit_drc, limits, prims, template
from kw.geom import snap
from kw.pcells import create

# Every configuration that is clean alone, at its defaults and with each length at its least
# (l and w, the ring's hole, the tie's length). kw_tap of kind iso passes alone too, but alone it
# ties the global substrate, so it is meant for the inside of a kw_iso_ring (tests/test_pcells.py
# runs the kit's DRC on the pair). The partial configurations need neighbours and are left out:
# ring shared_left, shared_right and shared_both, and kw_hv_pmos with tie false.
CLEAN = {
    "kw_iso_nmos": {"ring": "full"},
    "kw_hv_pmos": {"tie": "true"},
    "kw_iso_ring": {},
    "kw_tap nwell": {"kind": "nwell"},
    "kw_tap iso": {"kind": "iso"},
    "kw_tap sub": {"kind": "sub"},
}

# A PMOS without its tie, alone, must show the rules that its row keeps.
PARTIAL = ("kw_hv_pmos", {"tie": "false"}, {"LU.a", "NW.c1"})


def smallest(name, t):
    """Every length parameter of a primitive at its least value."""
    return {p.name: limits.um(p.low(t)[0]) for p in limits.TABLE[name] if p.kind == "length"}


def lone_cases(t):
    """(id, pcell, params) of every lone run."""
    out = []
    for key, params in CLEAN.items():
        name = key.split()[0]
        out.append((f"{key} defaults", name, dict(params)))
        out.append((f"{key} least", name, {**params, **smallest(name, t)}))
    return out


# A FULL RING IN A ROW CELL

def full_ring_cell(layout, t, name, right):
    """A row cell holding kw_iso_nmos with ring full, its walls inset from the cell's sides by the
    tap's wall inset, as kw_dly8 will draw it: the NMOS, its body tie on VPW, a PMOS on the same
    gate and the N+ tie under VDD. With right, the right wall sits at the inset and the left one
    takes the rest of the last site, else the other way round."""
    inset, site = t.tap.wall_inset, t.grid.site
    ln, lp = t.devices.l_nmos, t.devices.l_pmos
    probe = geom.Drawer(layout, layout.create_cell(f"{name}_probe"))
    span = prims.iso_nmos(probe, t, 0.0, ln, limits.nmos_band(t), 1, ring="full")["x1"]
    layout.delete_cell(probe.cell.cell_index())
    width = t.width(int(math.ceil((span + 2 * inset) / site - 1e-9)))
    x0 = snap(width - inset - span) if right else inset

    cell = layout.create_cell(name)
    d = geom.Drawer(layout, cell)
    prims.frame(d, t, width)
    n = prims.iso_nmos(d, t, x0, ln, limits.nmos_band(t), 1, ring="full")
    g0, g1 = n["gates"][0]
    xg = (g0 + g1) / 2
    prims.hv_pmos(d, t, snap(xg - lp / 2 - geom.diff_end()), lp, limits.pmos_band(t), 1)
    prims.vpw_pin(d, t, n["tie_x"])
    prims.ntie(d, t, 0.0, width)
    prims.rail_pins(d, t, width)
    cells.merge(layout, cell)
    return cell


def row_batch(path, t):
    """Both full-ring cells among kw_inv_1 and kw_nand2_1 in runs of two flipped rows between
    kw_tap_iso, as the build's DRC batches place the row cells."""
    layout = db.Layout()
    layout.dbu = geom.DBU
    row_cells = [cells.draw_cell(layout, n, t) for n in cells.ROW_CELLS]
    tap = cells.draw_cell(layout, cells.TAP, t)
    left = full_ring_cell(layout, t, "full_left", right=False)
    right = full_ring_cell(layout, t, "full_right", right=True)
    batch.make(layout, "TOP", [row_cells[0], left, right, row_cells[1]], tap, t)
    layout.write(str(path))


# THE RUNS

def verdict(code, log, run_dir):
    """What is wrong with one run of the kit's DRC: a failed run, a rule table left out of the
    results, no results or unreadable ones, and every marker's rule. Empty when clean."""
    problems = [f"run_drc.py exited {code}"] if code else []
    problems += kit_drc.dropped(log)
    try:
        found = kit_drc.markers(run_dir)
    except kit_drc.DrcError as e:
        return problems + [str(e)]
    return problems + sorted({rule for rule, _, _ in found})


def lone_gds(path, name, params):
    layout = db.Layout()
    layout.dbu = geom.DBU
    top = layout.create_cell("TOP")
    cell = create(layout, name, params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))


class Run:
    """One run of the kit's DRC on one layout, made when a test first asks for its result."""

    def __init__(self, key, name, params, draw, folder):
        self.key, self.name, self.params, self.draw, self.folder = key, name, params, draw, folder
        self.done = None

    def result(self):
        if self.done is None:
            gds, run_dir = self.folder / "lone.gds", self.folder / "drc"
            self.draw(gds)
            code, log = kit_drc.run(str(gds), "TOP", str(run_dir), 1)
            self.done = (self.name, self.params, verdict(code, log, str(run_dir)),
                         kit_drc.command(str(gds), "TOP", str(run_dir), 1))
        return self.done


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every run (pcell, params, problems, command) by id, each in a folder of its own with one
    KLayout thread. Under pytest-xdist each run is made in the first test that asks for it, so that
    the workers share them out. Alone, the layouts are written first, one after the other
    (KLayout's PCells are not thread-safe), and the runs then go two at a time."""
    t = template.load()
    base = tmp_path_factory.mktemp("pcells_drc")
    out = {}
    for i, (key, name, params) in enumerate(lone_cases(t) + [("partial", *PARTIAL[:2])]):
        folder = base / f"run{i:02d}"
        folder.mkdir()
        out[key] = Run(key, name, params, lambda gds, n=name, p=params: lone_gds(gds, n, p), folder)
    folder = base / "row"
    folder.mkdir()
    out["row"] = Run("row", "kw_iso_nmos", {"ring": "full"}, lambda gds: row_batch(gds, t), folder)
    if not XDIST:
        for run in out.values():
            gds = run.folder / "lone.gds"
            run.draw(gds)
            run.draw = lambda path: None
        with concurrent.futures.ThreadPoolExecutor(max(1, min(2, CORES))) as pool:
            list(pool.map(lambda r: r.result(), out.values()))
    return {key: run.result for key, run in out.items()}


CASE_IDS = [key for key, _, _ in lone_cases(template.load())]


def own_group(key):
    # each run's test on the worker that makes it
    return pytest.mark.xdist_group(f"pcells_drc-{key}")


@pytest.mark.parametrize("key", [pytest.param(k, id=k, marks=own_group(k)) for k in CASE_IDS])
def test_clean_alone(runs, key):
    name, params, problems, _ = runs[key]()
    assert problems == [], f"{name} {params}: {problems}"


@pytest.mark.long
def test_full_ring_clean_in_a_row(runs):
    _, _, problems, _ = runs["row"]()
    assert problems == [], problems


def test_pmos_without_tie_needs_its_row(runs):
    _, _, problems, _ = runs["partial"]()
    assert problems[0] == "run_drc.py exited 1" and set(problems[1:]) == PARTIAL[2]


def test_every_clean_configuration_runs():
    keys = {key.split()[0] for key in CLEAN}
    assert keys == set(limits.PRIMITIVES)
    assert {p["kind"] for k, p in CLEAN.items() if k.startswith("kw_tap")} == set(limits.TAP_KINDS)


def test_least_lengths_are_the_limits():
    t = template.load()
    assert smallest("kw_iso_nmos", t) == {"l": "0.45u", "w": "0.3u"}
    assert smallest("kw_hv_pmos", t) == {"l": "0.4u", "w": "0.3u"}
    assert smallest("kw_iso_ring", t) == {"w": "0.62u", "h": "0.62u"}
    assert smallest("kw_tap", t) == {"length": "0.41u"}


def test_row_cells_keep_the_inset():
    t = template.load()
    layout = db.Layout()
    layout.dbu = geom.DBU
    nwell = layout.layer(*kit.layer("NWell.drawing"))
    inset = geom.to_dbu(t.tap.wall_inset)
    for right in (False, True):
        cell = full_ring_cell(layout, t, f"c{int(right)}", right)
        bottom = geom.to_dbu(t.ring.wall / 2)
        walls = db.Region(cell.shapes(nwell)) & db.Region(db.Box(-10**6, bottom + 10, 10**6,
                                                                 bottom + 20))
        xs = sorted(x for p in walls.each() for x in (p.bbox().left, p.bbox().right))
        width = geom.to_dbu(batch.boundary_width(layout, cell))
        assert len(xs) == 4 and xs[0] >= inset and xs[-1] <= width - inset
        assert (xs[-1] == width - inset) if right else (xs[0] == inset)


# THE VERDICT ON ONE RUN

def test_verdict_no_results_fails(tmp_path):
    log = tmp_path / "run_drc.out"
    log.write_text("", encoding="utf-8")
    [problem] = verdict(0, str(log), str(tmp_path))
    assert "no results database" in problem


def test_verdict_garbled_results_fails(tmp_path):
    log = tmp_path / "run_drc.out"
    log.write_text("", encoding="utf-8")
    (tmp_path / "lone_full.lyrdb").write_text("<report-database><categ", encoding="utf-8")
    [problem] = verdict(0, str(log), str(tmp_path))
    assert "cannot be read" in problem


def test_verdict_missing_log_fails(tmp_path):
    with pytest.raises(kit_drc.DrcError, match="cannot be read"):
        verdict(0, str(tmp_path / "none.out"), str(tmp_path))


def results_with(tmp_path, rules):
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("drc")
    top = r.create_cell("TOP")
    for rule in rules:
        cat = r.create_category(rule)
        r.create_item(top.rdb_id(), cat.rdb_id()).add_value(db.DBox(0, 0, 1, 1))
    r.save(str(tmp_path / "lone_full.lyrdb"))
    log = tmp_path / "run_drc.out"
    log.write_text("", encoding="utf-8")
    return str(log)


def test_verdict_clean(tmp_path):
    assert verdict(0, results_with(tmp_path, []), str(tmp_path)) == []


def test_verdict_names_each_marker(tmp_path):
    log = results_with(tmp_path, ["NW.c1", "LU.a"])
    assert verdict(0, log, str(tmp_path)) == ["LU.a", "NW.c1"]


def test_verdict_failed_run_and_dropped_table(tmp_path):
    log = results_with(tmp_path, [])
    with open(log, "w", encoding="utf-8") as f:
        f.write("ERROR | table metal1 generated an exception\n")
    assert verdict(1, log, str(tmp_path)) == [
        "run_drc.py exited 1", "ERROR | table metal1 generated an exception"]
