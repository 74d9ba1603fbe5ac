import json
import math
import os

import pytest

from kw import stack, study, template

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# Whether a variant is clean in the kit's DRC is read from the committed summary of
# `python -m kw.sketch`, because CI runs the kit's DRC through signoff only. The choice test fails
# if the file is missing or no longer matches the widths computed here.
SUMMARY = os.path.join(ROOT, "reports", "template_study.json")
REF_N, REF_P = 0.6, 0.9  # reference device widths of kw.stack.derive


def tmpl(variant):
    data, _ = study.data_for(variant)
    template.validate(data, variant)
    return template.Template(data, f"variant {variant}")


def areas():
    """Sketch sites and areas per variant, from the arithmetic only; the area summed over
    kw.sketch.CHOICE_SET ("choice") and over every sketch of kw.sketch.ORDER ("all")."""
    from kw import sketch
    out = {}
    for v in study.VARIANTS:
        t = tmpl(v)
        sk = {}
        for name in sketch.ORDER:
            pl = sketch.plan(t, name)
            sk[name] = (pl["sites"], round(pl["width"] * t.height, 4))
        out[v] = {"tracks": t.cell.height_tracks, "sketches": sk,
                  "choice": round(sum(sk[n][1] for n in sketch.CHOICE_SET), 4),
                  "all": round(sum(a for _, a in sk.values()), 4)}
    return out


def test_choice_set_names_drawn_sketches():
    from kw import sketch
    assert sketch.CHOICE_SET, "CHOICE_SET is empty"
    assert len(set(sketch.CHOICE_SET)) == len(sketch.CHOICE_SET)
    assert set(sketch.CHOICE_SET) <= set(sketch.ORDER), "CHOICE_SET names a sketch that is not drawn"
    assert set(sketch.ORDER) == set(sketch.SKETCHES)


@pytest.mark.parametrize("variant", list(study.VARIANTS))
def test_height_is_whole_tracks_and_holds_the_stack(variant):
    dig, tie = study.VARIANTS[variant]
    s = stack.derive(dig, tie)
    tracks = s["cell.height_tracks"][0]
    assert tracks == int(tracks)
    h = s["_h"][0]
    assert h == pytest.approx(tracks * stack.TRACK)
    need = s["_fixed"][0] + REF_N + REF_P
    assert need <= h + 1e-9
    assert need > h - stack.TRACK + 1e-9, "one track fewer would do: not the fewest tracks"
    # the device bands hold at least the reference widths
    assert s["bands.nmos_top"][0] - s["bands.nmos_bottom"][0] >= REF_N - 1e-9
    assert s["bands.pmos_top"][0] - s["bands.pmos_bottom"][0] >= REF_P - 1e-9
    # every number carries the rule that set it
    assert all(why for _, why in s.values())


@pytest.mark.parametrize("variant", list(study.VARIANTS))
def test_one_track_too_few_is_refused(variant):
    dig, tie = study.VARIANTS[variant]
    tracks = stack.derive(dig, tie)["cell.height_tracks"][0]
    stack.derive(dig, tie, tracks=tracks)  # the derived height itself is accepted
    with pytest.raises(ValueError, match="cannot hold"):
        stack.derive(dig, tie, tracks=tracks - 1)


@pytest.mark.parametrize("tie", ["beside", "strip"])
def test_digibnd_rows_are_lower(tie):
    dig = stack.derive(True, tie)
    nodig = stack.derive(False, tie)
    assert dig["cell.height_tracks"][0] < nodig["cell.height_tracks"][0]
    assert dig["_fixed"][0] < nodig["_fixed"][0]


def test_chosen_sketches_match_the_cells_widths():
    """With the chosen template, the sketches of the drawn cells are as wide as the cells."""
    from kw import cells, sketch
    t = tmpl(study.CHOSEN)
    for name in ("kw_inv_1", "kw_nand2_1"):
        assert sketch.plan(t, name)["sites"] == cells.module(name).SITES, name


def test_dig_beside_sketches_draw_what_the_cells_draw():
    """The sketch drawer puts Activ, GatPoly, contacts, pSD and wells where the real cells do (dig-beside,
    the cells' own template): the sketches are the cells without their wiring."""
    import klayout.db as db
    from kw import cells, geom, sketch
    t = tmpl("dig-beside")
    ly = db.Layout()
    ly.dbu = 0.001
    for name in ("kw_inv_1", "kw_nand2_1"):
        real = geom.Drawer(ly, cells.draw_cell(ly, name, t))
        sk = geom.Drawer(ly, sketch.draw_sketch(ly, name, t)[0])
        for layer in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "nBuLay", "ThickGateOx"):
            assert (real.region(layer) ^ sk.region(layer)).is_empty(), f"{name}: {layer} differs"


def test_chosen_is_least_area_among_drc_clean():
    from kw import sketch
    if not os.path.isfile(SUMMARY):
        pytest.fail(f"{os.path.relpath(SUMMARY, ROOT)} is missing: run `python -m kw.sketch --out "
                    f"build/study` (it runs the kit's DRC on each variant's batch) first")
    with open(SUMMARY, encoding="utf-8") as f:
        summary = json.load(f)
    assert not summary.get("overrides"), \
        f"{os.path.relpath(SUMMARY, ROOT)} comes from a diagnostic run (--set); rerun the study"
    rerun = "rerun `python -m kw.sketch --out build/study`"
    assert summary.get("choice_set") == list(sketch.CHOICE_SET), (
        f"summary.json was written for the set {summary.get('choice_set')}, kw.sketch.CHOICE_SET is "
        f"{list(sketch.CHOICE_SET)}: {rerun}")
    got = summary["variants"]
    want = areas()
    assert set(got) == set(want), "summary.json does not hold every variant of kw.study"
    for v, w in want.items():
        g = got[v]
        stale = (g["tracks"] != w["tracks"] or set(g["sketches"]) != set(w["sketches"])
                 or any(g["sketches"][n]["sites"] != s for n, (s, _) in w["sketches"].items()))
        assert not stale, (f"summary.json is stale for {v} (tracks, sketches or sites differ from "
                           f"kw.stack and kw.sketch): {rerun}")
        assert g["drc"] is not None, (f"summary.json holds no DRC result for {v}: {rerun} "
                                      f"without --no-drc")
        assert math.isclose(g["area_sum_choice_set"], w["choice"], abs_tol=1e-3)
        assert math.isclose(g["area_sum_all"], w["all"], abs_tol=1e-3)
    clean = [v for v in want if got[v]["drc"] == {}]
    assert clean, "no variant is clean in the kit's DRC"
    best = min(clean, key=lambda v: want[v]["choice"])
    assert summary["least_area_clean"] == best, (
        f"summary.json reports {summary['least_area_clean']} as the least-area clean variant over "
        f"{', '.join(sketch.CHOICE_SET)}, the fresh widths give {best}: {rerun}")
    assert study.CHOSEN == summary["least_area_clean"], (
        f"kw.study.CHOSEN is {study.CHOSEN}, but the least area over {', '.join(sketch.CHOICE_SET)} "
        f"among DRC-clean variants is {best} ({want[best]['choice']} um2 against "
        f"{want[study.CHOSEN]['choice']} um2)")


def test_least_picks_the_smaller_in_both_orders():
    from kw import sketch
    a = {"x": {"s": 1.0, "drc": {}}, "y": {"s": 2.0, "drc": {}}}
    b = {"x": {"s": 2.0, "drc": {}}, "y": {"s": 1.0, "drc": {}}}
    assert sketch.least(a, "s", True) == "x"
    assert sketch.least(b, "s", True) == "y"
    # the same, listed in the other order
    assert sketch.least(dict(reversed(list(a.items()))), "s", True) == "x"
    assert sketch.least(dict(reversed(list(b.items()))), "s", True) == "y"


def test_least_clean_leaves_out_dirty_and_unjudged():
    from kw import sketch
    v = {"dirty": {"s": 0.5, "drc": {"NBL.a": 1}}, "unjudged": {"s": 0.7, "drc": None},
         "clean": {"s": 3.0, "drc": {}}}
    assert sketch.least(v, "s", True) == "clean"
    assert sketch.least(v, "s", False) == "dirty"
    assert sketch.least({"dirty": v["dirty"]}, "s", True) is None


def test_wall_gap_takes_the_binding_rule_either_way():
    # with DigiBnd nmosi.c binds, without it the NWell rules do
    from kw import kit
    assert stack.wall_gap(True) == kit.deck_value("nmosi.c")
    assert stack.wall_gap(True) > kit.deck_value("NW.d1.dig")
    assert stack.wall_gap(False) == max(kit.rule("NW_d1"), kit.rule("NW_f1"))
    assert stack.wall_gap(False) > kit.deck_value("nmosi.c")
