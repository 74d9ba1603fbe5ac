import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import klayout.rdb as rdb
import pytest

from conftest import ROOT, THREADS, XDIST, run

sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import common  # noqa: E402
import inputs  # noqa: E402
import outline  # noqa: E402
import rows  # noqa: E402
import wells  # noqa: E402

from kw import cells, geom, kit, template  # noqa: E402

KLAYOUT = shutil.which("klayout")

# A case that the decks get wrong stays, listed here by its id with the reason. It runs as
# xfail(strict=True), so a fix of the deck shows up as a failure to clear.
KNOWN_MISSES = {}


def known_miss(name):
    if name in KNOWN_MISSES:
        return [pytest.mark.xfail(reason=KNOWN_MISSES[name], strict=True)]
    return []


RULES = {
    "iso_ring": ("KW.ring.a", "KW.ring.b", "KW.ring.c", "KW.ring.d", "KW.body.a", "KW.body.b",
                 "KW.body.c"),
    "body_pin": ("KW.pin.a", "KW.pin.b"),
    "template": ("KW.tpl.a", "KW.tpl.b", "KW.tpl.c", "KW.tpl.d"),
}

WALL = template.load().ring.wall
GRID = geom.grid()
# each band's lower edge, moved out of the band or into it at one side
BANDS = {
    "nwell_out_left": ("NWell", lambda t: t.bands.nwell_bottom, "left", True),
    "psd_in_right": ("pSD", lambda t: t.bands.psd_bottom, "right", False),
    "nbulay_out_right": ("nBuLay", lambda t: t.ring.nbulay_bottom, "right", True),
}

# CASES
# Each drawing writes one GDS; each run names its deck, its drawing and the rules that must fire.
# Every other rule of the deck must come out clean.

DRAWINGS = {
    # wall width
    "ring_at_wall": lambda p: wells.iso_wells(p, ["VPW"], WALL),
    "ring_grid_thin": lambda p: wells.iso_wells(p, ["VPW"], WALL - GRID),
    "ring_10nm_thin": lambda p: wells.iso_wells(p, ["VPW"], WALL - 0.01),
    "shared_at_wall": lambda p: wells.iso_wells(p, ["VPW", "VPW"], WALL),
    "shared_10nm_thin": lambda p: wells.iso_wells(p, ["VPW", "VPW"], WALL, shared=WALL - 0.01),

    # two body nets
    "bodies_apart": lambda p: wells.iso_wells(p, ["VPW", "VPW_B"], WALL),
    "bodies_gap": lambda p: wells.iso_wells(p, ["VPW", "VPW_B"], WALL, gap=0.1),
    "well_on_vss": lambda p: wells.iso_wells(p, ["VSS"], WALL),
    "well_untied": lambda p: wells.iso_wells(p, [None], WALL),
    "ring_untied": lambda p: wells.iso_wells(p, ["VPW"], WALL, ring_net=None),
    "ring_on_vss": lambda p: wells.iso_wells(p, ["VPW"], WALL, ring_net="VSS"),
    "ring_open": lambda p: wells.iso_wells(p, ["VPW"], WALL, open_left=True),

    # body pin
    "inv_row": lambda p: rows.inverter_row(p),
    "pin_up": lambda p: rows.inverter_row(p, rows.vpw_pin_up),
    "pin_metal_up": lambda p: rows.inverter_row(p, rows.vpw_metal_up),
    "pin_metal_taller": lambda p: rows.inverter_row(p, rows.vpw_metal_taller),
    "pin_on_metal1": lambda p: rows.inverter_row(p, rows.vpw_label_on_metal1),
    "vpw_to_vss": lambda p: rows.inverter_row(p, rows.vpw_to_vss),

    # body ties and NMOS in their p-wells
    "pin_untied": lambda p: rows.pair_row(p, rows.untied_inverter),
    "tap_untied": rows.tap_untied,
    "tie_on_substrate": lambda p: wells.tie_on_substrate(p, WALL),
    "nmos_at_wall": lambda p: wells.nmos_in_well(p, 0.0, WALL),
    "nmos_into_wall": lambda p: wells.nmos_in_well(p, GRID, WALL),
    "nmos_outside": lambda p: wells.nmos_outside(p, WALL),
    "nmos_outside_own_cell": lambda p: wells.nmos_outside(p, WALL, own_cell=True),
    "nmos_outside_label_in_child": lambda p: wells.nmos_outside(p, WALL, label_in_child=True),
    "nmos_past_outline": lambda p: wells.nmos_outside(p, WALL, outline=True),
    "nmos_off_nbulay": lambda p: rows.inverter_row(p, rows.inverter_off_nbulay),

    # row ends
    "row_end": rows.row_end,
    "tap_fill_tap": rows.tap_fill_tap,
    "fill_between": rows.fill_between,
    "macro_edge": rows.macro_edge,
    "block_edge": rows.block_edge,

    # a gap across the tap's NWell band, in each arrangement of a row's VDD edge
    "gap_lone_upright": lambda p: rows.gap_lone(p),
    "gap_lone_flipped": lambda p: rows.gap_lone(p, flip=True),
    "gap_under_cell": lambda p: rows.gap_staggered(p),
    "gap_over_cell": lambda p: rows.gap_staggered(p, flipped=True),
    "gap_mirrored": lambda p: rows.gap_mirrored(p),
    "notch_mirrored": lambda p: rows.gap_mirrored(p, depth=GRID),

    # cell template
    "cell": lambda p: outline.cell_gds(p),
    "taller": lambda p: outline.cell_gds(p, outline.taller),
    "wider": lambda p: outline.cell_gds(p, outline.wider),
    "vss_narrower": lambda p: outline.cell_gds(p, outline.vss_narrower),
    "vdd_wider": lambda p: outline.cell_gds(p, outline.vdd_wider),
    "vss_unlabelled": lambda p: outline.cell_gds(p, outline.vss_unlabelled),
    "metal_out_of_outline": lambda p: outline.cell_gds(p, outline.metal_out_of_outline),
    "pin_short": lambda p: outline.cell_gds(p, outline.pin_end(outline.STEP)),
    "pin_long": lambda p: outline.cell_gds(p, outline.pin_end(-outline.STEP)),
}
for band, move in BANDS.items():
    DRAWINGS[band] = (lambda m: lambda p: outline.cell_gds(p, outline.band_edge(*m)))(move)

RUNS = [
    ("iso_ring", "ring_at_wall", ()),
    ("iso_ring", "ring_grid_thin", ("KW.ring.a",)),
    ("iso_ring", "ring_10nm_thin", ("KW.ring.a",)),
    ("iso_ring", "shared_at_wall", ()),
    ("iso_ring", "shared_10nm_thin", ("KW.ring.a",)),
    ("iso_ring", "bodies_apart", ()),
    ("iso_ring", "bodies_gap", ("KW.body.a",)),
    ("iso_ring", "well_on_vss", ("KW.body.a",)),
    ("iso_ring", "well_untied", ("KW.body.a",)),
    ("iso_ring", "ring_untied", ("KW.ring.b",)),
    ("iso_ring", "ring_on_vss", ("KW.ring.b",)),
    ("iso_ring", "ring_open", ("KW.ring.a", "KW.ring.c")),
    ("iso_ring", "inv_row", ()),
    ("body_pin", "inv_row", ()),
    ("body_pin", "pin_up", ("KW.pin.a",)),
    ("body_pin", "pin_metal_up", ("KW.pin.a",)),
    ("body_pin", "pin_metal_taller", ("KW.pin.a",)),
    ("body_pin", "pin_on_metal1", ("KW.pin.a",)),
    ("body_pin", "vpw_to_vss", ("KW.pin.b",)),
    ("iso_ring", "vpw_to_vss", ("KW.body.a",)),
    ("iso_ring", "pin_untied", ("KW.body.b",)),
    ("iso_ring", "tap_untied", ("KW.body.b",)),
    ("iso_ring", "tie_on_substrate", ("KW.body.b",)),
    ("iso_ring", "nmos_at_wall", ()),
    ("iso_ring", "nmos_into_wall", ("KW.body.c",)),
    ("iso_ring", "nmos_outside", ("KW.body.c",)),
    ("iso_ring", "nmos_outside_own_cell", ()),
    ("iso_ring", "nmos_outside_label_in_child", ("KW.body.c",)),
    ("iso_ring", "nmos_past_outline", ("KW.body.c",)),
    ("iso_ring", "nmos_off_nbulay", ("KW.body.b", "KW.body.c")),
    ("iso_ring", "row_end", ()),
    ("body_pin", "row_end", ()),
    ("iso_ring", "tap_fill_tap", ()),
    ("body_pin", "tap_fill_tap", ()),
    ("iso_ring", "fill_between", ()),
    ("body_pin", "fill_between", ()),
    ("iso_ring", "macro_edge", ()),
    ("body_pin", "macro_edge", ()),
    ("iso_ring", "block_edge", ()),
    ("body_pin", "block_edge", ()),
    ("iso_ring", "gap_lone_upright", ("KW.ring.a", "KW.ring.c", "KW.ring.d")),
    ("iso_ring", "gap_lone_flipped", ("KW.ring.a", "KW.ring.c", "KW.ring.d")),
    ("iso_ring", "gap_under_cell", ("KW.ring.d",)),
    ("iso_ring", "gap_over_cell", ("KW.ring.d",)),
    ("iso_ring", "gap_mirrored", ("KW.ring.d",)),
    ("iso_ring", "notch_mirrored", ("KW.ring.d",)),
    ("template", "cell", ()),
    ("template", "taller", ("KW.tpl.a",)),
    ("template", "wider", ("KW.tpl.a",)),
    ("template", "vss_narrower", ("KW.tpl.b", "KW.tpl.d")),  # the rail is one of tpl.d's bands too
    ("template", "vdd_wider", ("KW.tpl.b", "KW.tpl.d")),
    ("template", "vss_unlabelled", ("KW.tpl.b",)),
    ("template", "metal_out_of_outline", ("KW.tpl.b",)),
    ("template", "pin_short", ("KW.tpl.c",)),
    ("template", "pin_long", ()),
] + [("template", band, ("KW.tpl.d",)) for band in BANDS]

# inputs that every deck must refuse, and two that only one deck reads
EVERY_DECK = ("unreadable_gds", "missing_gds", "missing_layer_map", "garbled_template", "shifted_layer_map")
BAD = [(deck, kind) for deck in RULES for kind in EVERY_DECK]
BAD += [("iso_ring", "no_well"), ("template", "garbled_rules")]


def bad_input(kind, deck, built, folder):
    """-rd values of a bad run, and the word its message must name."""
    good = str(built / ("kw_inv_1.gds" if deck == "template" else "batch_rows.gds"))
    if kind == "unreadable_gds":
        path = inputs.text_as_gds(folder)
        return {"input": path}, path
    if kind == "missing_gds":
        path = os.path.join(folder, "missing.gds")
        return {"input": path}, path
    if kind == "missing_layer_map":
        path = os.path.join(folder, "missing.lyp")
        return {"input": good, "layers": path}, path
    if kind == "garbled_template":
        path = inputs.garbled_template(folder)
        return {"input": good, "template": path}, path
    if kind == "shifted_layer_map":
        return {"input": good, "layers": inputs.shifted_layers(folder)}, good
    if kind == "no_well":
        path = wells.no_well(os.path.join(folder, "no_well.gds"))
        return {"input": path}, path
    if kind == "garbled_rules":
        path = inputs.garbled_rules(folder)
        return {"input": good, "rules": path}, path
    raise ValueError(kind)


# RUNNING

def deck_run(deck, report, rd):
    args = [KLAYOUT, "-b", "-r", os.path.join("rules", f"{deck}.drc"), "-rd", f"report={report}"]
    for key, value in rd.items():
        args += ["-rd", f"{key}={value}"]
    return run(args, timeout=600)


class FirstAsked:
    """A deck run that starts when a test first asks for its result."""

    def __init__(self, *args):
        self.args, self.done = args, None

    def result(self):
        if self.done is None:
            self.done = deck_run(*self.args)
        return self.done


def counts(report):
    db = rdb.ReportDatabase("")
    db.load(str(report))
    return {c.name(): c.num_items() for c in db.each_category()}


@pytest.fixture(scope="module")
def runs(built, tmp_path_factory):
    """Every deck run of this file: id -> (report, the word its error message must name, future).
    Alone they start together on a thread pool. Under pytest-xdist each starts in the first test
    that asks for it, so that the workers share the runs out."""
    assert KLAYOUT is not None, "klayout is not on PATH"
    folder = tmp_path_factory.mktemp("decks")
    reports = folder / "reports"
    reports.mkdir()
    jobs = {}

    # built batches and cells
    for gds in sorted(built.glob("batch_*.gds")):
        for deck in ("iso_ring", "body_pin"):
            jobs[f"{deck}-built-{gds.stem}"] = (deck, {"input": str(gds)}, None)
    for name in cells.ROW_CELLS + [cells.TAP, cells.FILL]:
        jobs[f"template-built-{name}"] = ("template", {"input": str(built / f"{name}.gds")}, None)

    # drawn cases
    drawn = {name: draw(str(folder / f"{name}.gds")) for name, draw in DRAWINGS.items()}
    for deck, drawing, _ in RUNS:
        jobs[f"{deck}-{drawing}"] = (deck, {"input": drawn[drawing]}, None)

    # bad inputs, each in a folder of its own
    for deck, kind in BAD:
        own = folder / f"{deck}-{kind}"
        own.mkdir()
        jobs[f"{deck}-{kind}"] = (deck, *bad_input(kind, deck, built, str(own)))

    out = {}
    if XDIST:
        for job, (deck, rd, word) in jobs.items():
            report = reports / f"{job}.lyrdb"
            out[job] = (report, word, FirstAsked(deck, report, rd))
        return out
    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        for job, (deck, rd, word) in jobs.items():
            report = reports / f"{job}.lyrdb"
            out[job] = (report, word, pool.submit(deck_run, deck, report, rd))
    return out


def check_rules(runs, deck, job, expected):
    """The run passed, its report holds the deck's rules, and exactly the expected ones fired."""
    report, _, future = runs[job]
    r = future.result()
    assert r.returncode == 0, f"{job} exited {r.returncode}:\n{r.stdout}\n{r.stderr}"
    found = counts(report)
    assert sorted(found) == sorted(RULES[deck]), f"{job}: report holds {sorted(found)}"
    fired = {rule for rule, n in found.items() if n > 0}
    assert fired == set(expected), f"{job}: rules fired {sorted(fired)}, expected {sorted(expected)}"


# CLEAN BATCH

@pytest.mark.parametrize("deck", ["iso_ring", "body_pin"])
def test_built_batches_clean(runs, deck):
    jobs = [j for j in runs if j.startswith(f"{deck}-built-")]
    for name in ("batch_rows", "batch_bodies", "batch_edges", "batch_blocks"):
        assert f"{deck}-built-{name}" in jobs, f"{name} was not built"
    for job in jobs:
        check_rules(runs, deck, job, ())


@pytest.mark.parametrize("name", cells.ROW_CELLS + [cells.TAP, cells.FILL])
def test_built_cells_fit_template(runs, name):
    check_rules(runs, "template", f"template-built-{name}", ())


# CASES

@pytest.mark.parametrize("deck,drawing,expected", [
    pytest.param(deck, drawing, expected, id=f"{deck}-{drawing}", marks=known_miss(f"{deck}-{drawing}"))
    for deck, drawing, expected in RUNS])
def test_case(runs, deck, drawing, expected):
    check_rules(runs, deck, f"{deck}-{drawing}", expected)


def test_unchanged_pin_lands_exactly_on_grid():
    # so that the clean cell is also the pin grid's case at its limit
    t = template.load()
    layout, cell_map = common.drawn([outline.CELL], t)
    b = outline.pin_box(layout, cell_map[outline.CELL], t, "A")
    x = b.left * geom.DBU + kit.rule("V1_a") / 2 + kit.rule("V1_c")
    k = (x - t.pins.x_offset) / t.pins.x_grid
    assert k == pytest.approx(round(k), abs=1e-6)


# BAD INPUTS

BAD_IDS = [f"{deck}-{kind}" for deck, kind in BAD]


def same_worker(job):
    # both tests of a bad input read one run
    return pytest.mark.xdist_group(f"decks-{job}")


@pytest.mark.parametrize("job", [pytest.param(j, id=j, marks=same_worker(j)) for j in BAD_IDS])
def test_bad_input_refused(runs, job):
    deck = job.split("-")[0]
    _, word, future = runs[job]
    r = future.result()
    assert r.returncode == 1, f"{job} exited {r.returncode}:\n{r.stdout}\n{r.stderr}"
    errors = [ln for ln in (r.stdout + r.stderr).splitlines() if ln.startswith("ERROR: In ")]
    assert errors, f"{job}: no error line:\n{r.stdout}\n{r.stderr}"
    assert errors[0].startswith(f"ERROR: In rules/{deck}.drc: "), errors[0]
    assert word in errors[0], f"{job}: {errors[0]!r} does not name {word!r}"


@pytest.mark.parametrize("job", [pytest.param(j, id=j, marks=[same_worker(j)] + known_miss(j))
                                 for j in BAD_IDS])
def test_bad_input_writes_no_report(runs, job):
    report, _, future = runs[job]
    future.result()
    assert not report.exists(), f"{job} left a report behind"
