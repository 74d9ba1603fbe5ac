import subprocess
import sys

import pytest

from conftest import ROOT
import klayout.db as db

from kw import geom, kit, limits, pcells, prims, template


@pytest.fixture(scope="module")
def tpl():
    return template.load()


def test_grid_x_on_and_just_past_a_grid_line(tpl):
    g, o = tpl.pins.x_grid, tpl.pins.x_offset
    x = o + 2 * g
    assert prims.grid_x(tpl, x, "left") == pytest.approx(x)
    assert prims.grid_x(tpl, x, "right") == pytest.approx(x)
    assert prims.grid_x(tpl, x + 0.001, "left") == pytest.approx(x)
    assert prims.grid_x(tpl, x + 0.001, "right") == pytest.approx(x + g)
    assert prims.grid_x(tpl, x - 0.001, "left") == pytest.approx(x - g)


def test_via_landing_holds_a_via1_with_its_enclosures():
    x0, y0, x1, y1 = prims.via_landing(1.0, 2.0)
    a = kit.rule("V1_a")
    assert x1 - x0 == pytest.approx(a + 2 * kit.rule("V1_c"))
    assert y1 - y0 == pytest.approx(a + 2 * kit.rule("V1_c1"))
    assert (x0 + x1) / 2 == pytest.approx(1.0) and (y0 + y1) / 2 == pytest.approx(2.0)


# MIXED STACKS

def drawer():
    ly = db.Layout()
    ly.dbu = geom.DBU
    return geom.Drawer(ly, ly.create_cell("t"))


def contacts_at(d, xc):
    a = geom.cont_size() / 2
    probe = db.Region(db.Box(geom.to_dbu(xc - a), -10**6, geom.to_dbu(xc + a), 10**6))
    return sorted((p.bbox().bottom * geom.DBU, p.bbox().top * geom.DBU)
                  for p in (d.region("Cont") & probe).each())


def test_pitched_row_without_pitch_is_the_finger_row():
    gl = [(0.5, True), (0.5, True), (0.5, True)]
    a, b = drawer(), drawer()
    want = geom.finger_row(a, 0.0, 0.0, 1.0, gl, "p")
    got = prims.pitched_row(b, 0.0, 0.0, 1.0, 0.5, [True, True])
    assert got["x1"] == pytest.approx(want["x1"])
    assert got["diff"] == pytest.approx(want["diff"])
    assert [x for g in got["gates"] for x in g] == pytest.approx([x for g in want["gates"] for x in g])
    assert (a.region("Cont") ^ b.region("Cont")).is_empty()
    assert (a.region("Activ") ^ b.region("Activ")).is_empty()


def test_pitched_row_places_gates_on_the_pitch():
    d = drawer()
    row = prims.pitched_row(d, 0.0, 0.0, 0.68, 0.6, [False, True, False], pitch=0.98)
    centres = [(g0 + g1) / 2 for g0, g1 in row["gates"]]
    assert [round(b - a, 6) for a, b in zip(centres, centres[1:])] == [0.98] * 3
    assert row["diff"][1] is None and row["diff"][3] is None
    assert row["diff"][2] == pytest.approx((centres[1] + centres[2]) / 2)


@pytest.mark.parametrize("joint,pitch_ok", [(True, 0.98), (False, 0.85)])
def test_pitch_just_under_a_joint_refused(joint, pitch_ok):
    prims.pitched_row(drawer(), 0.0, 0.0, 0.68, 0.6, [joint], pitch=pitch_ok)
    with pytest.raises(ValueError, match="under"):
        prims.pitched_row(drawer(), 0.0, 0.0, 0.68, 0.6, [joint], pitch=pitch_ok - 0.005)


def test_joints_must_match_the_fingers(tpl):
    with pytest.raises(ValueError, match="4 fingers have 3 joints, not 2"):
        prims.hv_pmos(drawer(), tpl, 0.0, 0.5, 1.02, 4, joints=[True, True])


def test_span_holds_contacts_and_metal():
    d = drawer()
    row = prims.pitched_row(d, 0.0, 0.0, 1.02, 0.5, [True], spans={1: (0.5, 2.0)})
    m0, _ = prims._row_metal(d, row["diff"], 0.0, 1.02, {1: (0.5, 2.0)})[1]
    assert m0 >= 0.5 - 1e-9
    assert all(c0 >= 0.5 + kit.rule("M1_c1") - 1e-9 for c0, _ in contacts_at(d, row["diff"][1]))
    # the unheld column keeps its full contacts
    assert len(contacts_at(d, row["diff"][0])) > len(contacts_at(d, row["diff"][1]))


def test_span_without_room_for_a_contact_refused():
    room = geom.cont_size() + 2 * kit.rule("M1_c1")
    prims.pitched_row(drawer(), 0.0, 0.0, 1.02, 0.5, [True], spans={1: (0.5, 0.5 + room)})
    with pytest.raises(ValueError, match="no room for a contact"):
        prims.pitched_row(drawer(), 0.0, 0.0, 1.02, 0.5, [True],
                          spans={1: (0.5, 0.5 + room - 0.005)})


@pytest.mark.parametrize("side", ["left", "right"])
def test_gate_pin_reaches_its_side_of_the_grid(tpl, side):
    xc = tpl.pins.x_offset + 2 * tpl.pins.x_grid + 0.1  # between two grid lines
    d = drawer()
    pad = prims.gate_pin(d, tpl, "A", xc, side=side)
    pin = d.region("Metal1.pin").bbox()
    land = prims.via_landing(prims.grid_x(tpl, xc, side), 0.0)
    if side == "left":
        assert pin.left * geom.DBU == pytest.approx(land[0])
        assert pin.right * geom.DBU == pytest.approx(pad[2])
    else:
        assert pin.left * geom.DBU == pytest.approx(pad[0])
        assert pin.right * geom.DBU == pytest.approx(land[2])


# IMPORTS

def fresh(code):
    return subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)


def test_prims_loads_no_pcells():
    r = fresh("import kw.prims, sys; assert 'kw.pcells' not in sys.modules, sorted(sys.modules)")
    assert r.returncode == 0, r.stderr


def test_limits_loads_no_drawing():
    r = fresh("import kw.limits, sys; loaded = {'kw.prims', 'kw.pcells', 'kw.geom', 'kw.stack'} & "
              "set(sys.modules); assert not loaded, loaded")
    assert r.returncode == 0, r.stderr


def test_library_loads_first():
    r = fresh("import kw.pcells.library, kw.prims; kw.pcells.library.register()")
    assert r.returncode == 0, r.stderr


def test_pcells_names_are_the_limits():
    for name in ("check", "TABLE", "ParamError", "tie_min_length", "declarations", "um"):
        assert getattr(pcells, name) is getattr(limits, name), name
