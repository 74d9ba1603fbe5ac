import os
import shlex
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # a missing KLayout module fails the tests, never skips them

from conftest import THREADS  # noqa: E402
from kw import kit, pcells, template  # noqa: E402
from kw.pcells import ParamError, PCellError, check, create  # noqa: E402

# A test that fails for a real fault of the library stays, listed here by name with the reason
# (none at present). It runs as xfail(strict=True), so a fix shows up as a failure to clear.
KNOWN_MISSES = {}


def known_miss(name):
    if name in KNOWN_MISSES:
        return pytest.mark.xfail(reason=KNOWN_MISSES[name], strict=True)
    return lambda f: f


NMOS = {"l": "0.6u", "w": "0.68u"}
PMOS = {"l": "0.5u", "w": "1.02u"}


def refused(name, params, *words):
    with pytest.raises(ParamError) as e:
        check(name, params)
    msg = str(e.value)
    for w in words:
        assert w in msg, f"message {msg!r} does not name {w!r}"
    return msg


# CHECK OF LENGTHS

def test_nmos_l_at_limit_accepted():
    assert check("kw_iso_nmos", {**NMOS, "l": "0.45u"})["l"] == pytest.approx(0.45)


def test_nmos_l_past_limit_refused():
    refused("kw_iso_nmos", {**NMOS, "l": "0.44u"}, "l", "0.44", "0.45")


def test_nmos_l_limit_is_the_kits():
    assert kit.rule("Gat_a3") == pytest.approx(0.45)
    assert kit.rule("Gat_a4") == pytest.approx(0.40)


def test_pmos_l_at_limit_accepted():
    assert check("kw_hv_pmos", {**PMOS, "l": "0.40u"})["l"] == pytest.approx(0.40)


def test_pmos_l_past_limit_refused():
    refused("kw_hv_pmos", {**PMOS, "l": "0.39u"}, "l", "0.39", "0.4")


def test_l_in_nm_accepted():
    assert check("kw_iso_nmos", {**NMOS, "l": "450n"})["l"] == pytest.approx(0.45)


@pytest.mark.parametrize("bad", ["abc", "", "0.6", "0.6 mm", "-0.6u", "u"])
def test_l_garbled_or_without_unit_refused(bad):
    refused("kw_iso_nmos", {**NMOS, "l": bad}, "l")


def test_l_not_a_string_refused():
    refused("kw_iso_nmos", {**NMOS, "l": 0.6}, "l")


def test_missing_l_takes_the_template_length():
    assert check("kw_iso_nmos", {"w": "0.68u"})["l"] == pytest.approx(0.6)
    assert check("kw_hv_pmos", {"w": "0.5u"})["l"] == pytest.approx(0.5)


def test_missing_w_takes_the_band():
    assert check("kw_iso_nmos", {"l": "0.6u"})["w"] == pytest.approx(0.68)
    assert check("kw_hv_pmos", {"l": "0.5u"})["w"] == pytest.approx(1.02)


@pytest.mark.parametrize("name, params", [("kw_iso_nmos", NMOS), ("kw_hv_pmos", PMOS)])
def test_w_one_contact_accepted(name, params):
    assert check(name, {**params, "w": "0.30u"})["w"] == pytest.approx(0.30)


@pytest.mark.parametrize("name, params", [("kw_iso_nmos", NMOS), ("kw_hv_pmos", PMOS)])
def test_w_under_one_contact_refused(name, params):
    refused(name, {**params, "w": "0.295u"}, "w", "0.295", "0.3", "one contact")


@pytest.mark.parametrize("name, params, band, kind", [
    ("kw_iso_nmos", NMOS, 0.68, "NMOS"), ("kw_hv_pmos", PMOS, 1.02, "PMOS")])
def test_w_at_band_accepted_past_refused(name, params, band, kind):
    assert check(name, {**params, "w": f"{band}u"})["w"] == pytest.approx(band)
    past = round(band + 0.005, 3)
    refused(name, {**params, "w": f"{past}u"}, f"w = {past}u", f"over {band}u",
            f"does not fit the template's {kind} band")


@pytest.mark.parametrize("name, params", [("kw_iso_nmos", NMOS), ("kw_hv_pmos", PMOS)])
def test_l_at_max_accepted_past_refused(name, params):
    assert check(name, {**params, "l": "100u"})["l"] == pytest.approx(100.0)
    refused(name, {**params, "l": "100.005u"}, "l = 100.005u", "maximum 100u")


def test_l_off_grid_refused():
    refused("kw_iso_nmos", {**NMOS, "l": "0.602u"}, "l", "grid")


# CHECK OF NF, RING, STACK AND NAMES

def test_nf_zero_refused():
    refused("kw_iso_nmos", {**NMOS, "nf": "0"}, "nf", "0", "64")


def test_nf_1_accepted():
    assert check("kw_hv_pmos", {**PMOS, "nf": "1"})["nf"] == 1


def test_nf_64_accepted():
    assert check("kw_iso_nmos", {**NMOS, "nf": "64"})["nf"] == 64


def test_nf_65_refused():
    refused("kw_iso_nmos", {**NMOS, "nf": "65"}, "nf", "65", "64")


@pytest.mark.parametrize("bad", ["1.5", "-1", "", "two"])
def test_nf_garbled_refused(bad):
    refused("kw_hv_pmos", {**PMOS, "nf": bad}, "nf")


def test_ring_left_refused():
    refused("kw_iso_nmos", {**NMOS, "ring": "left"}, "ring", "left", "shared_left")


@pytest.mark.parametrize("ring", ["full", "shared_left", "shared_right", "shared_both"])
def test_ring_values_accepted(ring):
    assert check("kw_iso_nmos", {**NMOS, "ring": ring})["ring"] == ring


def test_ring_is_not_a_pmos_parameter():
    refused("kw_hv_pmos", {**PMOS, "ring": "full"}, "unknown parameter ring")


def test_stack_bogus_refused():
    refused("kw_iso_nmos", {**NMOS, "stack": "stacked"}, "stack", "stacked")


def test_unknown_parameter_refused():
    refused("kw_iso_nmos", {**NMOS, "m": "2"}, "unknown parameter m")


def test_unknown_primitive_refused():
    with pytest.raises(ParamError, match="unknown primitive"):
        check("kw_iso_pmos", dict(PMOS))


def test_params_not_a_dict_refused():
    with pytest.raises(ParamError, match="dict"):
        check("kw_iso_nmos", [("l", "0.6u")])


def test_defaults_filled():
    p = check("kw_iso_nmos", dict(NMOS))
    assert (p["nf"], p["ring"], p["stack"]) == (1, "shared_both", "parallel")


def test_misspelt_name_refused():
    refused("kw_iso_nmos", {**NMOS, "rign": "shared_left"}, "unknown parameter rign", "ring")


def test_unknown_name_named_before_a_bad_value():
    refused("kw_iso_nmos", {"l": "0.1u", "rign": "full"}, "unknown parameter rign")


def test_the_specifications_example_set_accepted():
    p = check("kw_iso_nmos", {"l": "0.45u", "nf": "4", "ring": "shared_left"})
    assert p == {"l": 0.45, "w": 0.68, "nf": 4, "ring": "shared_left", "stack": "parallel"}


@pytest.mark.parametrize("value", [None, 4, ["0.6u"]])
def test_value_not_a_string_refused(value):
    refused("kw_iso_nmos", {"l": value}, "l")
    with pytest.raises(ParamError, match="nf"):
        check("kw_iso_nmos", {"nf": value})


# CHECK OF KW_TAP AND KW_ISO_RING

def test_tap_kind_bogus_refused():
    refused("kw_tap", {"kind": "bogus", "length": "1u"}, "kind", "bogus", "nwell")


@pytest.mark.parametrize("kind", ["nwell", "iso", "sub"])
def test_tap_kinds_accepted(kind):
    assert check("kw_tap", {"kind": kind, "length": "1u"})["kind"] == kind


def test_tap_length_off_grid_refused():
    refused("kw_tap", {"kind": "iso", "length": "1.002u"}, "length", "grid")


def test_tap_length_at_limit_accepted():
    # one contact long, and Act.d in area for a tie one contact wide: 0.122 / 0.3 -> 0.41 um
    assert check("kw_tap", {"kind": "sub", "length": "0.41u"})["length"] == pytest.approx(0.41)


def test_tap_length_past_limit_refused():
    refused("kw_tap", {"kind": "sub", "length": "0.405u"}, "length", "0.405", "0.41")


def test_tap_length_bare_number_refused():
    refused("kw_tap", {"kind": "iso", "length": "1"}, "length")


def test_tap_length_at_max_accepted_past_refused():
    assert check("kw_tap", {"length": "100u"})["length"] == pytest.approx(100.0)
    refused("kw_tap", {"length": "100.005u"}, "length = 100.005u", "maximum 100u")


def test_ring_size_at_limit_accepted():
    assert check("kw_iso_ring", {"w": "0.62u", "h": "0.62u"}) == {"w": 0.62, "h": 0.62}


def test_ring_size_past_limit_refused():
    refused("kw_iso_ring", {"w": "0.615u", "h": "3u"}, "w", "0.615", "0.62")
    refused("kw_iso_ring", {"w": "3u", "h": "0.615u"}, "h", "0.615", "0.62")


def test_ring_size_at_max_accepted_past_refused():
    assert check("kw_iso_ring", {"w": "100u", "h": "100u"}) == {"w": 100.0, "h": 100.0}
    refused("kw_iso_ring", {"w": "100.005u", "h": "3u"}, "w = 100.005u", "maximum 100u")
    refused("kw_iso_ring", {"w": "3u", "h": "100.005u"}, "h = 100.005u", "maximum 100u")


def test_ring_missing_h_takes_the_default():
    assert check("kw_iso_ring", {"w": "4u"}) == {"w": 4.0, "h": 3.0}


# LIMITS FROM THE TEMPLATE

def edited_template(tmp_path, old, new):
    text = open(os.path.join(ROOT, "template", "kw_template.toml"), encoding="utf-8").read()
    assert old in text
    path = tmp_path / "t.toml"
    path.write_text(text.replace(old, new), encoding="utf-8")
    return template.load(str(path))


def test_band_limit_follows_the_template(tmp_path):
    t = edited_template(tmp_path, "nmos_bottom = 0.7", "nmos_bottom = 0.8")
    assert check("kw_iso_nmos", {"w": "0.58u"}, t)["w"] == pytest.approx(0.58)
    with pytest.raises(ParamError, match=r"w = 0.585u is over 0.58u"):
        check("kw_iso_nmos", {"w": "0.585u"}, t)
    assert check("kw_iso_nmos", {}, t)["w"] == pytest.approx(0.58)


@pytest.mark.parametrize("tie_width, least", [
    ("0.3", 0.41),   # Act.d rules: 0.122 / 0.3 is 0.407, up to 0.41
    ("0.5", 0.3),    # one contact rules: 0.122 / 0.5 is 0.244
])
def test_tie_least_length_picks_the_greater_bound(tmp_path, tie_width, least):
    t = edited_template(tmp_path, "tie_width = 0.3", f"tie_width = {tie_width}")
    assert pcells.tie_min_length(t) == pytest.approx(least)
    assert check("kw_tap", {"length": f"{least}u"}, t)["length"] == pytest.approx(least)
    with pytest.raises(ParamError, match=f"under the minimum {least:g}u"):
        check("kw_tap", {"length": f"{least - 0.005:.3f}u"}, t)


def test_declarations_are_the_tables(lib):
    for name in pcells.PRIMITIVES:
        decl = lib.layout().pcell_declaration(name)
        got = [(p.name, p.description, p.default) for p in decl.get_parameters()]
        want = [(n, text, default) for n, text, default, _ in pcells.declarations(name)]
        assert got == want, name


@pytest.mark.parametrize("name", pcells.PRIMITIVES)
def test_declared_defaults_pass_check(name):
    declared = {n: default for n, _, default, _ in pcells.declarations(name)}
    assert check(name, {}) == check(name, declared)
    assert pcells.as_strings(name, check(name, {})) == {
        n: pcells.um(pcells.parse_length(n, v)) if v.endswith("u") else v for n, v in declared.items()}


def test_ring_off_grid_refused():
    refused("kw_iso_ring", {"w": "4.001u", "h": "3u"}, "w", "grid")


# THE LIBRARY

@pytest.fixture(scope="module")
def lib():
    from kw.pcells.library import register
    return register()


def region(layout, cell, layer, datatype=0):
    li = layout.find_layer(layer, datatype)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def L(name):
    return kit.layer(name)


GOOD = [
    ("kw_iso_nmos", {"l": "0.45u", "nf": "4", "ring": "shared_left"}),
    ("kw_iso_nmos", {}),
    ("kw_iso_nmos", {"ring": "full", "nf": "2", "stack": "series"}),
    ("kw_hv_pmos", {"l": "0.4u", "w": "0.5u", "nf": "3"}),
    ("kw_hv_pmos", {}),
    ("kw_iso_ring", {"w": "4u", "h": "3u"}),
    ("kw_tap", {"kind": "nwell", "length": "1u"}),
    ("kw_tap", {"kind": "iso", "length": "1u"}),
    ("kw_tap", {"kind": "sub", "length": "0.41u"}),
]


def test_register_idempotent(lib):
    from kw.pcells.library import register
    assert register() is lib
    assert db.Library.library_by_name("KW") is not None
    for name in ("kw_iso_nmos", "kw_hv_pmos", "kw_iso_ring", "kw_tap"):
        assert lib.layout().pcell_declaration(name) is not None, name


def test_params_are_strings_with_units(lib):
    for name in ("kw_iso_nmos", "kw_hv_pmos", "kw_iso_ring", "kw_tap"):
        decl = lib.layout().pcell_declaration(name)
        for p in decl.get_parameters():
            assert p.type == db.PCellParameterDeclaration.TypeString, (name, p.name)
            assert "unit" in p.description, (name, p.name, p.description)
            if p.name in ("l", "w", "h", "length"):
                assert p.default.endswith("u"), (name, p.name, p.default)


def test_defaults(lib):
    decl = lib.layout().pcell_declaration("kw_iso_nmos")
    d = {p.name: p.default for p in decl.get_parameters()}
    assert d == {"l": "0.6u", "w": "0.68u", "nf": "1", "ring": "shared_both", "stack": "parallel"}
    decl = lib.layout().pcell_declaration("kw_hv_pmos")
    d = {p.name: p.default for p in decl.get_parameters()}
    assert d == {"l": "0.5u", "w": "1.02u", "nf": "1", "stack": "parallel", "tie": "true"}


@pytest.mark.parametrize("name,params", GOOD, ids=[f"{n}-{i}" for i, (n, _) in enumerate(GOOD)])
def test_good_cell_drawn(lib, name, params):
    ly = lib.layout()
    c = ly.create_cell(name, params)
    assert c is not None
    assert not c.bbox().empty()
    assert not region(ly, c, *L("Activ.drawing")).is_empty()
    assert not region(ly, c, *L("Cont.drawing")).is_empty()
    assert not region(ly, c, *L("ThickGateOx.drawing")).is_empty()


def test_bad_param_draws_nothing_and_logs(lib, capfd):
    ly = lib.layout()
    c = ly.create_cell("kw_iso_nmos", {"l": "0.3u", "nf": "3"})
    err = capfd.readouterr().err
    assert c.bbox().empty()
    assert region(ly, c, *L("Activ.drawing")).is_empty()
    assert "parameter l = 0.3u is under the kit's minimum 0.45u" in err


def test_bad_ring_draws_nothing_and_logs(lib, capfd):
    c = lib.layout().create_cell("kw_iso_nmos", {"ring": "left", "nf": "5"})
    assert c.bbox().empty()
    assert "ring = 'left'" in capfd.readouterr().err


def test_width_past_template_band_draws_nothing_and_logs(lib, capfd):
    ly = lib.layout()
    ok = ly.create_cell("kw_iso_nmos", {"w": "0.68u", "nf": "6"})
    assert not ok.bbox().empty()
    c = ly.create_cell("kw_iso_nmos", {"w": "0.685u", "nf": "6"})
    assert c.bbox().empty()
    assert "does not fit the template's NMOS band" in capfd.readouterr().err


# CREATE

SPEC_SET = {"l": "0.45u", "nf": "4", "ring": "shared_left"}


def test_create_refuses_a_misspelt_name(lib):
    ly = db.Layout()
    with pytest.raises(ParamError, match="unknown parameter rign"):
        create(ly, "kw_iso_nmos", {"l": "0.6u", "w": "0.5u", "rign": "shared_left"})
    assert ly.cells() == 0


def test_create_refuses_past_the_band(lib):
    with pytest.raises(ParamError, match="does not fit the template's NMOS band"):
        create(db.Layout(), "kw_iso_nmos", {"w": "0.685u"})


@pytest.mark.parametrize("own", [False, True], ids=["other_layout", "library_layout"])
def test_create_draws_the_specifications_example_set(lib, own):
    ly = lib.layout() if own else db.Layout()
    c = create(ly, "kw_iso_nmos", dict(SPEC_SET))
    assert not c.bbox().empty()
    gates = region(ly, c, *L("GatPoly.drawing")) & region(ly, c, *L("Activ.drawing"))
    assert gates.count() == 4
    assert {round(g.bbox().width() / 1000, 3) for g in gates.each()} == {0.45}
    assert {round(g.bbox().height() / 1000, 3) for g in gates.each()} == {0.68}
    assert region(ly, c, *L("NWell.drawing")).count() == 1


def test_create_unknown_primitive_refused():
    with pytest.raises(ParamError, match="unknown primitive"):
        create(db.Layout(), "kw_iso_pmos", {})


def test_create_names_a_drawing_that_failed(lib, monkeypatch):
    from kw import prims

    def broken(*args, **kw):
        raise ValueError("broken drawing")
    monkeypatch.setattr(prims, "iso_nmos", broken)
    with pytest.raises(PCellError, match="kw_iso_nmos came out empty: .*broken drawing"):
        create(db.Layout(), "kw_iso_nmos", {"nf": "37"})


# BODY TIE AGAINST ACT.D

def activ_areas(ly, c):
    return [p.area() * 1e-6 for p in region(ly, c, *L("Activ.drawing")).each()]


@pytest.mark.parametrize("w", [round(0.3 + 0.005 * k, 3) for k in range(77)])
def test_every_width_keeps_act_d(lib, w):
    ly = lib.layout()
    c = create(ly, "kw_iso_nmos", {"w": f"{w}u"})
    assert min(activ_areas(ly, c)) >= kit.rule("Act_d") - 1e-9, w


@pytest.mark.parametrize("w, tie", [(0.3, 0.41), (0.4, 0.41), (0.41, 0.41), (0.5, 0.5), (0.68, 0.68)])
def test_tie_grows_to_act_d_only_where_short(lib, w, tie):
    ly = lib.layout()
    c = create(ly, "kw_iso_nmos", {"w": f"{w}u"})
    act = sorted(region(ly, c, *L("Activ.drawing")).each(), key=lambda p: p.bbox().left)
    tie_box, device = act[0].bbox(), act[1].bbox()
    assert tie_box.width() == 300
    assert tie_box.height() / 1000 == pytest.approx(tie)
    assert device.height() / 1000 == pytest.approx(w)


def test_garbled_template_draws_nothing_and_logs(lib, capfd, monkeypatch, tmp_path):
    bad = tmp_path / "garbled.toml"
    bad.write_text("[grid]\ntrack = \n", encoding="utf-8")
    monkeypatch.setenv("KW_TEMPLATE", str(bad))
    c = lib.layout().create_cell("kw_tap", {"kind": "iso", "length": "1.235u"})
    assert c.bbox().empty()
    assert "garbled.toml" in capfd.readouterr().err


def test_missing_template_draws_nothing_and_logs(lib, capfd, monkeypatch, tmp_path):
    monkeypatch.setenv("KW_TEMPLATE", str(tmp_path / "none.toml"))
    c = lib.layout().create_cell("kw_tap", {"kind": "sub", "length": "1.245u"})
    assert c.bbox().empty()
    assert "none.toml" in capfd.readouterr().err


def test_instance_in_another_layout(lib):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("kw_iso_ring", "KW", {"w": "4u", "h": "3u"})
    assert c is not None and c.is_proxy()
    assert not region(ly, c, *L("NWell.drawing")).is_empty()


def test_nmos_walls_by_ring(lib):
    ly = lib.layout()
    nw = L("NWell.drawing")
    counts = {r: region(ly, ly.create_cell("kw_iso_nmos", {"ring": r, "nf": "7"}), *nw).count()
              for r in ("full", "shared_left", "shared_right", "shared_both")}
    assert counts == {"full": 1, "shared_left": 1, "shared_right": 1, "shared_both": 0}


def texts(ly, c, name):
    li = ly.find_layer(*L(name))
    return [s.text.string for s in c.shapes(li).each() if s.is_text()] if li is not None else []


@pytest.mark.parametrize("params", [{}, {"l": "0.45u", "w": "0.3u", "nf": "3", "stack": "series"}])
def test_full_ring_closed_around_the_device(lib, params):
    ly = lib.layout()
    c = create(ly, "kw_iso_nmos", {**params, "ring": "full"})
    [ring] = list(region(ly, c, *L("NWell.drawing")).each())
    assert ring.holes() == 1
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    device = region(ly, c, *L("Activ.drawing")) - region(ly, c, *L("NWell.drawing"))
    assert device.count() == 2 and (device - hole).is_empty()
    # the device keeps NW.d1 and NW.f1 from the ring (outside DigiBnd)
    gap = int(round(kit.rule("NW_d1") * 1000))
    assert (device.sized(gap) - hole).is_empty()
    assert (hole - region(ly, c, *L("nBuLay.drawing"))).is_empty()


def test_full_ring_tied_to_vdd(lib):
    ly = lib.layout()
    c = create(ly, "kw_iso_nmos", {"ring": "full"})
    nwell = region(ly, c, *L("NWell.drawing"))
    tie = region(ly, c, *L("Activ.drawing")) & nwell
    assert tie.count() == 1 and (tie & region(ly, c, *L("pSD.drawing"))).is_empty()
    assert not (region(ly, c, *L("Cont.drawing")) & tie).is_empty()
    assert texts(ly, c, "Metal1.text") == ["VDD"]


def test_shared_rings_draw_no_tie(lib):
    ly = lib.layout()
    for ring in ("shared_left", "shared_right", "shared_both"):
        c = create(ly, "kw_iso_nmos", {"ring": ring})
        assert texts(ly, c, "Metal1.text") == [], ring


def test_pmos_tie_default_true():
    assert check("kw_hv_pmos", {})["tie"] == "true"


def test_pmos_tie_bogus_refused():
    refused("kw_hv_pmos", {**PMOS, "tie": "yes"}, "tie", "yes", "true, false")


@pytest.mark.parametrize("params", [{}, {"l": "0.4u", "w": "0.3u"}, {"nf": "3", "stack": "series"}])
def test_pmos_own_tie(lib, params):
    ly = lib.layout()
    c = create(ly, "kw_hv_pmos", params)
    act = sorted(region(ly, c, *L("Activ.drawing")).each(), key=lambda p: p.bbox().bottom)
    device, tie = db.Region(act[0]), db.Region(act[1])
    assert len(act) == 2 and (tie & region(ly, c, *L("pSD.drawing"))).is_empty()
    nwell = region(ly, c, *L("NWell.drawing"))
    enc = int(round(kit.rule("NW_c1") * 1000))
    assert (device.sized(enc) - nwell).is_empty() and (tie.sized(enc) - nwell).is_empty()
    assert not (region(ly, c, *L("Cont.drawing")) & tie).is_empty()
    assert texts(ly, c, "Metal1.text") == ["VDD"]
    # on the VDD edge, as a row puts it
    assert tie.bbox().center().y == int(round(template.load().height * 1000))


def test_pmos_without_tie_is_the_rows(lib):
    ly = lib.layout()
    c = create(ly, "kw_hv_pmos", {"tie": "false"})
    assert region(ly, c, *L("Activ.drawing")).count() == 1
    assert texts(ly, c, "Metal1.text") == []


def test_tap_kinds_layers(lib):
    ly = lib.layout()
    nwell = ly.create_cell("kw_tap", {"kind": "nwell", "length": "2u"})
    assert not region(ly, nwell, *L("NWell.drawing")).is_empty()
    assert region(ly, nwell, *L("pSD.drawing")).is_empty()
    for kind in ("iso", "sub"):
        c = ly.create_cell("kw_tap", {"kind": kind, "length": "2u"})
        assert not region(ly, c, *L("pSD.drawing")).is_empty()
        assert region(ly, c, *L("NWell.drawing")).is_empty()
        act = region(ly, c, *L("Activ.drawing"))
        assert (act.bbox().left, act.bbox().right) == (0, 2000)


# KW_ISO_RING

@pytest.fixture(scope="module")
def ring(lib):
    ly = lib.layout()
    return ly, ly.create_cell("kw_iso_ring", {"w": "4u", "h": "3u"})


def test_ring_has_nwell_and_nbulay(ring):
    ly, c = ring
    assert not region(ly, c, *L("NWell.drawing")).is_empty()
    assert not region(ly, c, *L("nBuLay.drawing")).is_empty()


def test_ring_nwell_one_ring_one_hole(ring):
    ly, c = ring
    nw = region(ly, c, *L("NWell.drawing"))
    assert nw.count() == 1
    poly = next(iter(nw.each()))
    assert poly.holes() == 1
    hole = db.Polygon(list(poly.each_point_hole(0)))
    assert hole.bbox() == db.Box(0, 0, 4000, 3000)


def test_ring_walls_at_least_nmosi_d(ring):
    ly, c = ring
    wall = kit.deck_value("nmosi.d")
    walls = region(ly, c, *L("NWell.drawing")) & region(ly, c, *L("nBuLay.drawing"))
    assert walls.width_check(int(round(wall * 1000))).is_empty()
    assert walls.count() == 1 and next(iter(walls.each())).holes() == 1


def test_ring_nbulay_covers_inside_by_nmosi_b(ring):
    ly, c = ring
    nbl = region(ly, c, *L("nBuLay.drawing"))
    assert nbl.count() == 1
    ext = kit.deck_value("nmosi.b") - kit.deck_value("nmosi.c")
    inner = db.Box(0, 0, 4000, 3000).enlarged(int(round(ext * 1000)))
    assert (db.Region(inner) - nbl).is_empty()


def test_ring_tgo_over_all(ring):
    ly, c = ring
    tgo = region(ly, c, *L("ThickGateOx.drawing"))
    for name in ("NWell.drawing", "nBuLay.drawing", "Activ.drawing"):
        assert (region(ly, c, *L(name)) - tgo).is_empty(), name


def test_ring_tie_vdd_pin(ring):
    ly, c = ring
    act = region(ly, c, *L("Activ.drawing"))
    assert act.count() == 1
    assert (act - region(ly, c, *L("NWell.drawing"))).is_empty()
    assert region(ly, c, *L("pSD.drawing")).is_empty()
    cont = region(ly, c, *L("Cont.drawing"))
    assert cont.count() >= 2 and (cont - act).is_empty()
    assert (cont - region(ly, c, *L("Metal1.drawing"))).is_empty()
    pin = region(ly, c, *L("Metal1.pin"))
    assert not pin.is_empty()
    li = ly.find_layer(*L("Metal1.text"))
    texts = [s.text.string for s in c.shapes(li).each() if s.is_text()]
    assert texts == ["VDD"]


# KLAYOUT-RUN HELPER

KLAYOUT = shutil.which("klayout")


def test_script_under_klayout(tmp_path):
    assert KLAYOUT is not None, "klayout is not on PATH"
    out = tmp_path / "ring_tap.gds"
    r = subprocess.run([KLAYOUT, "-zz", "-r", os.path.join(ROOT, "tests", "pcell_script.py"),
                        "-rd", f"out={out}"], capture_output=True, text=True, encoding="utf-8",
                       errors="replace", cwd=ROOT)
    assert r.returncode == 0, r.stderr
    ly = db.Layout()
    ly.read(str(out))
    top = ly.cell("TOP")
    assert top is not None
    names = sorted(ly.cell(i.cell_index).name.split("$")[0] for i in top.each_inst())
    assert names == ["kw_iso_ring", "kw_tap"]


def limits_gds(folder):
    out = folder / "limits.gds"
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tests", "pcell_script.py"),
                        "--out", str(out), "--case", "limits"],
                       capture_output=True, text=True, encoding="utf-8", cwd=ROOT)
    assert r.returncode == 0, r.stderr
    return out


def test_script_limits_case(tmp_path):
    out = limits_gds(tmp_path)
    ly = db.Layout()
    ly.read(str(out))
    names = [ly.cell(i.cell_index).name.split("$")[0] for i in ly.cell("TOP").each_inst()]
    assert names.count("kw_iso_nmos") == 8 and names.count("kw_hv_pmos") == 6
    assert names.count("kw_iso_ring") == 8 and names.count("kw_tap") == 7


@pytest.mark.long
def test_limits_case_clean_in_kit_drc(tmp_path):
    # the devices at their limits, the narrow NMOS's grown tie among them, through the kit's DRC
    from kw import kit_drc
    out = limits_gds(tmp_path)
    run_dir = tmp_path / "drc"
    code, log = kit_drc.run(str(out), "TOP", str(run_dir), THREADS)
    found = kit_drc.markers(str(run_dir))
    assert not kit_drc.dropped(log), log
    assert code == 0 and found == [], sorted({rule for rule, _, _ in found})


def test_script_without_output_fails():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tests", "pcell_script.py")],
                       capture_output=True, text=True, encoding="utf-8", cwd=ROOT)
    assert r.returncode == 1 and "no output file" in r.stderr


def test_script_unknown_case_fails(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tests", "pcell_script.py"),
                        "--out", str(tmp_path / "x.gds"), "--case", "bogus"],
                       capture_output=True, text=True, encoding="utf-8", cwd=ROOT)
    assert r.returncode == 1 and "unknown case" in r.stderr
    assert not (tmp_path / "x.gds").exists()


# THE README'S SNIPPET

def readme_blocks():
    """The indented blocks of the README's section on the PCells: the script, then the commands."""
    with open(os.path.join(ROOT, "README.md"), encoding="utf-8") as f:
        text = f.read()
    start = text.index("## Using the PCells in a KLayout script")
    section = text[start:text.index("\n## ", start)]
    blocks, lines = [], []
    for line in section.splitlines() + ["end"]:
        if line.startswith("    ") or (lines and not line):
            lines.append(line[4:])
        elif lines:
            blocks.append("\n".join(lines).strip("\n") + "\n")
            lines = []
    return blocks


def readme_commands():
    script, commands = readme_blocks()[:2]
    return script, [shlex.split(c) for c in commands.splitlines()]


def run_readme_command(words, folder):
    """Runs one README command in folder. The README runs it from the repository root, so the
    path variable's '.' becomes the root here, and the snippet's GDS lands in folder."""
    var, _, value = words[0].partition("=")
    assert value == ".", words
    env = dict(os.environ, **{var: ROOT})
    program = {"$PYTHON_EXE": os.environ.get("PYTHON_EXE", sys.executable)}.get(words[1], words[1])
    return subprocess.run([program] + words[2:], cwd=folder, env=env, capture_output=True,
                          text=True, encoding="utf-8", errors="replace")


def test_readme_names_both_ways():
    _, commands = readme_commands()
    assert [(c[0].split("=")[0], c[1], c[-1]) for c in commands] == [
        ("PYTHONPATH", "$PYTHON_EXE", "nmos.py"), ("KLAYOUT_PYTHONPATH", "klayout", "nmos.py")]


@pytest.mark.parametrize("way", [0, 1], ids=["python", "klayout"])
def test_readme_snippet_runs_as_written(tmp_path, way):
    script, commands = readme_commands()
    assert "from kw.pcells import create" in script
    (tmp_path / "nmos.py").write_text(script, encoding="utf-8")
    r = run_readme_command(commands[way], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    ly = db.Layout()
    ly.read(str(tmp_path / "nmos.gds"))
    [inst] = list(ly.cell("TOP").each_inst())
    nmos = ly.cell(inst.cell_index)
    assert nmos.name.startswith("kw_iso_nmos")
    gates = region(ly, nmos, *L("GatPoly.drawing")) & region(ly, nmos, *L("Activ.drawing"))
    assert gates.count() == 4


@pytest.mark.parametrize("way", [0, 1], ids=["python", "klayout"])
def test_readme_snippet_misspelt_fails(tmp_path, way):
    script, commands = readme_commands()
    assert '"ring": ' in script
    (tmp_path / "nmos.py").write_text(script.replace('"ring": ', '"rign": '), encoding="utf-8")
    r = run_readme_command(commands[way], tmp_path)
    assert r.returncode != 0
    assert "unknown parameter rign" in r.stdout + r.stderr
    assert not (tmp_path / "nmos.gds").exists()
