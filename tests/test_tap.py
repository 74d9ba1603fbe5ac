import os
import re

import klayout.db as db
import pytest

from kw import cells, geom, kit, stack, study, template

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def regions(gds):
    ly = db.Layout()
    ly.read(str(gds))
    d = geom.Drawer(ly, ly.cell(cells.TAP))
    return ly, d


def um(v):
    return round(v * geom.DBU, 3)


def variant_template(variant):
    data, _ = study.data_for(variant)
    template.validate(data, variant)
    return template.Template(data, f"variant {variant}")


@pytest.fixture(scope="module", params=list(study.VARIANTS))
def tap(request):
    # the tap of every template the study can choose, the committed one among them
    t = variant_template(request.param)
    ly = db.Layout()
    ly.dbu = geom.DBU
    cell = cells.draw_cell(ly, cells.TAP, t)
    return ly, geom.Drawer(ly, cell), t


def test_built_tap_is_the_committed_templates(built):
    ly, d = regions(built / f"{cells.TAP}.gds")
    t = template.load()
    assert um(d.region("prBoundary").bbox().width()) == pytest.approx(t.width(t.tap.sites))


# PORTS AND VIEWS

def test_ports_are_the_rails_and_the_body():
    assert cells.module(cells.TAP).PINS == ["VDD", "VSS", "VPW"]
    with open(os.path.join(ROOT, "cells", cells.TAP, f"{cells.TAP}.spice"), encoding="utf-8") as f:
        sub = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", f.read(), re.M)
    assert sub.group(1) == cells.TAP
    assert sub.group(2).split() == ["VDD", "VSS", "VPW"]


# OWN P-WELL

def test_own_pwell_is_isolated_and_tied_to_vpw(tap):
    ly, d, t = tap
    box = d.region("prBoundary")
    pwell = (box - d.region("NWell")) & d.region("nBuLay")
    inner = [p for p in pwell.each() if not (db.Region(p) & d.region("Activ")).is_empty()]
    assert len(inner) == 1, "the tap holds exactly one p-well with Activ in it"
    well = db.Region(inner[0])
    # the p-well is closed: nothing of it reaches the tap's sides or lies off the nBuLay
    assert well.bbox().left > box.bbox().left and well.bbox().right < box.bbox().right
    assert ((box - d.region("NWell")) - d.region("nBuLay")).is_empty()
    # P+ tie with contacts, Metal1, a Via1 and the VPW pin on the body track
    tie = d.region("Activ") & well & d.region("pSD")
    assert not tie.is_empty()
    cont = d.region("Cont") & tie
    assert cont.count() >= 1
    m1 = d.region("Metal1").interacting(cont)
    via = d.region("Via1") & m1
    assert via.count() == 1
    m2 = d.region("Metal2").interacting(via)
    labels = [tx for tx in db.Texts(ly.cell(cells.TAP).begin_shapes_rec(d.li["Metal2.text"])).each()]
    assert [tx.string for tx in labels] == ["VPW"]
    assert m2.interacting(db.Region(labels[0].bbox().enlarged(1, 1))).count() == 1
    assert um(m2.bbox().center().y) == pytest.approx(t.body.track_y)
    # no Metal1 joins the tie to a rail
    assert m1.interacting(d.region("Metal1.pin")).is_empty()


def test_walls_lie_wholly_inside(tap):
    _, d, t = tap
    box = d.region("prBoundary").bbox()
    between = db.Region(db.Box(box.left, geom.to_dbu(t.ring.wall / 2), box.right,
                               geom.to_dbu(t.bands.nwell_bottom)))
    walls = d.region("NWell") & between
    assert walls.count() == 2
    inset = geom.to_dbu(t.tap.wall_inset)
    assert walls.bbox().left == box.left + inset and walls.bbox().right == box.right - inset
    for w in walls.each():
        assert um(w.bbox().width()) == pytest.approx(t.ring.wall)


def test_ties_of_shifted_taps_across_vdd_overlap_or_keep_their_space(tap):
    """Two taps that meet across VDD, one shifted by whole sites (a fill or a narrow cell in one
    row), put their N+ ties on the same line: the ties overlap or keep Act.b."""
    _, d, t = tap
    h = geom.to_dbu(t.height)
    width = geom.to_dbu(t.width(t.tap.sites))
    tie = d.region("Activ").interacting(db.Region(db.Box(0, h - 1, width, h + 1)))
    assert tie.count() == 1
    space = geom.to_dbu(kit.rule("Act_b"))
    for k in range(1, t.tap.sites + 1):
        both = tie + tie.transformed(db.Trans(k * geom.to_dbu(t.grid.site), 0))
        assert both.space_check(space).is_empty(), f"shifted by {k} sites"


def test_shift_check_sees_the_rule_inset(tap):
    """The same check on ties inset by TGO.a and NW.e1 alone, as the tap drew them before the fill
    existed: it must flag exactly the shifts whose tie ends lie closer than Act.b. With DigiBnd
    that is the shift by six sites (0.06 um)."""
    _, d, t = tap
    rules = stack.rules_for(t.cell.digibnd)
    inset = max(rules["tgo_a"][0], rules["nw_e"][0])
    width = t.width(t.tap.sites)
    tie = db.Region(db.Box(geom.to_dbu(inset), 0, geom.to_dbu(width - inset), geom.to_dbu(0.3)))
    space = kit.rule("Act_b")
    flagged = []
    for k in range(1, t.tap.sites + 1):
        shifted = tie + tie.transformed(db.Trans(k * geom.to_dbu(t.grid.site), 0))
        found = not shifted.space_check(geom.to_dbu(space)).is_empty()
        gap = k * t.grid.site - width + 2 * inset
        assert found == (1e-9 < gap < space - 1e-9), f"shifted by {k} sites, gap {gap:.3f} um"
        if found:
            flagged.append(k)
    if t.cell.digibnd:
        assert flagged == [6]


# WIDTH IN THE TEMPLATE STUDY

def _side_limit():
    r = stack.rules_for(True)
    gap = stack.wall_gap(True)
    wall = r["wall"][0]
    # widest inset that still fits seven sites: 2 (inset + wall + gap) + tie = 7 sites
    return round((7 * stack.SITE - r["cnt"][0]) / 2 - wall - gap, 3), wall


def test_tap_sites_at_the_limit():
    inset, wall = _side_limit()
    assert study.tap_sites(True, inset, wall) == 7


def test_tap_sites_one_grid_past_the_limit():
    inset, wall = _side_limit()
    assert study.tap_sites(True, inset + kit.rule("grid"), wall) == 8


def test_tap_sites_of_the_template():
    t = template.load()
    assert study.tap_sites(t.cell.digibnd, t.tap.wall_inset, t.ring.wall) == t.tap.sites
    assert cells.module(cells.TAP).SITES(t) == t.tap.sites
