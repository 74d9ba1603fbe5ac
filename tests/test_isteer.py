import os

import pytest

from kw import cells

ISTEER = cells.module("kw_isteer")


def devices(**changes):
    """kw_isteer's schematic devices with some (w, l, ng) changed."""
    dev = dict(cells.devices("kw_isteer"))
    for name, (w, l, ng) in changes.items():
        dev[name] = (dev[name][0], w, l, ng)
    return dev


def schematic(tmp_path, *changes):
    """A copy of the schematic with pieces of text replaced, (old, new) each."""
    with open(os.path.join(cells.CELLS_DIR, "kw_isteer", "kw_isteer.spice"), encoding="utf-8") as f:
        text = f.read()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "kw_isteer.spice"
    path.write_text(text, encoding="utf-8")
    return str(path)


# NETS

def test_strip_follows_the_schematic():
    ends = ISTEER.terminals()
    diffs, gates = ISTEER.strips(devices(), ends)[ISTEER.STRIP]
    assert diffs == ["VSS", "S0", "VDD", "IREF", "VDD", "S1", "VDD", "S0", "OUT", "S1", "VSS"]
    assert gates == ["Q0B"] + ["IREF"] * 6 + ["Q0N", "Q1N", "Q1B"]
    # every finger sits between its own device's drain and source, under its gate
    for k, name in enumerate(ISTEER.STRIP):
        d, g, s = ends[name]
        assert {diffs[k], diffs[k + 1]} == {d, s} and gates[k] == g, name


@pytest.mark.parametrize("order", [ISTEER.N_SECOND, ISTEER.N_FIRST, ISTEER.P_TOP,
                                   ISTEER.P_POCKET])
def test_driver_strips_follow_the_schematic(order):
    ends = ISTEER.terminals()
    diffs, gates = ISTEER.row_nets(devices(), ends, order)
    for k, name in enumerate(order):
        d, g, s = ends[name]
        assert {diffs[k], diffs[k + 1]} == {d, s} and gates[k] == g, name


def test_swapped_switch_gates_refused(tmp_path):
    # bit 0's output switch on Q0B and its dump switch on Q0N, as the planted fault has it
    path = schematic(tmp_path, ("MO0 OUT Q0N S0", "MO0 OUT Q0B S0"),
                     ("MD0 VSS Q0B S0", "MD0 VSS Q0N S0"))
    with pytest.raises(ValueError, match="MO0"):
        ISTEER.strips(devices(), ISTEER.terminals(path))


def test_garbled_schematic_line_refused(tmp_path):
    path = schematic(tmp_path, ("MO1 OUT Q1N S1 VDD sg13_hv_pmos", "MO1 OUT Q1N S1 sg13_hv_pmos"))
    with pytest.raises(ValueError, match="line not read: MO1"):
        ISTEER.terminals(path)


def test_missing_schematic_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        ISTEER.terminals(str(tmp_path / "none.spice"))


def test_missing_device_refused():
    ends = ISTEER.terminals()
    del ends["MS1"]
    with pytest.raises(ValueError, match="no device MS1"):
        ISTEER.strips(devices(), ends)


# SIZES

@pytest.mark.parametrize("name", ["MS0", "MP0", "MS1"])
def test_odd_finger_count_refused(name):
    with pytest.raises(ValueError, match=f"{name} has ng = 3 \\(an odd count"):
        ISTEER.strips(devices(**{name: (6.0, 0.5, 3)}), ISTEER.terminals())


def test_switch_of_two_fingers_refused():
    with pytest.raises(ValueError, match="MD1 has ng = 2"):
        ISTEER.strips(devices(MD1=(2.0, 0.5, 2)), ISTEER.terminals())


@pytest.mark.parametrize("names", [("MO0", "MS0"), ("MS0", "MO0"), ("MNQ1B", "MNQ0B"),
                                   ("MNQ0B", "MNQ1B")])
def test_unequal_fingers_in_one_strip_refused(names):
    changed, other = names
    w, l, ng = cells.devices("kw_isteer")[changed][1:]
    dev = devices(**{changed: (w * 1.1, l, ng)})
    for pair in (names, names[::-1]):
        with pytest.raises(ValueError, match=f"{changed} .*one finger width and length"):
            ISTEER.same_size(dev, list(pair))
    with pytest.raises(ValueError, match=changed):
        ISTEER.sizes(dev)


def test_shared_gates_need_the_longer_nmos():
    # MNQ0B and MNQ1B share their gate poly with MO0 and MO1 (0.5 um)
    equal = devices(MNQ0B=(0.68, 0.5, 1), MNQ1B=(0.68, 0.5, 1))
    assert ISTEER.sizes(equal)[ISTEER.N_SECOND] == (0.68, 0.5)
    short = devices(MNQ0B=(0.68, 0.495, 1), MNQ1B=(0.68, 0.495, 1))
    with pytest.raises(ValueError, match="MNQ0B and MNQ1B share their gates"):
        ISTEER.sizes(short)


# BUILT BLOCK

def test_built_block_sits_in_its_outline(built):
    import klayout.db as db
    from kw import kit
    ly = db.Layout()
    ly.read(str(built / "kw_isteer.gds"))
    top = ly.cell("kw_isteer")
    bnd = db.Region(top.begin_shapes_rec(ly.find_layer(*kit.layer("prBoundary.boundary"))))
    assert bnd.is_box() and bnd.bbox().left == 0 and bnd.bbox().bottom == 0
    assert bnd.bbox() == top.bbox()
    li = ly.find_layer(*kit.layer("DigiBnd.drawing"))
    assert li is None or top.bbox_per_layer(li).empty()
    # every pin of the LEF's order is labelled on its metal
    labels = set()
    for layer in ("Metal1.text", "Metal2.text"):
        li = ly.find_layer(*kit.layer(layer))
        labels |= {tx.string for tx in db.Texts(top.begin_shapes_rec(li)).each()}
    assert labels == set(ISTEER.PINS)


# GEOMETRY

def draw_with(monkeypatch, **changes):
    """Draws kw_isteer into a fresh layout from the schematic with some (w, l, ng) changed."""
    import klayout.db as db
    from kw import template
    dev = devices(**changes)
    monkeypatch.setattr(cells, "devices", lambda name: dev)
    return cells.draw_cell(db.Layout(), "kw_isteer", template.load())


@pytest.mark.parametrize("w, fits", [(1.3, True), (1.305, False)])
def test_pocket_pmos_width_limit(monkeypatch, w, fits):
    # the pocket's Activ must keep NW.c1 inside the bottom wall's NWell
    change = {"MPQ1B": (w, 0.6, 1), "MPQ1N": (w, 0.6, 1)}
    if fits:
        draw_with(monkeypatch, **change)
    else:
        with pytest.raises(ValueError, match="do not fit under the gap"):
            draw_with(monkeypatch, **change)


@pytest.mark.parametrize("l, fits", [(1.53, True), (1.535, False)])
def test_pocket_pmos_length_limit(monkeypatch, l, fits):
    # the pocket's NWell must end NW.d1 and the tie's room short of the NMOS p-well
    change = {"MPQ1B": (1.0, l, 1), "MPQ1N": (1.0, l, 1)}
    if fits:
        draw_with(monkeypatch, **change)
    else:
        with pytest.raises(ValueError, match="reach into the NMOS p-well"):
            draw_with(monkeypatch, **change)


# ROUTING

REACH = 0.65  # um, edge to edge, takes in the Metal2 track but one (pitch 0.41 um)


def switch_metal2(gds, switch):
    """Metal2 of a dump switch's gate net and of its source net (S0 or S1, the unit's drain), as
    klayout.db Regions, and the database unit. switch is MD0 or MD1. The nets are found from the
    strip's contacts, the gate's on the finger's poly outside Activ."""
    import klayout.db as db
    from kw import kit
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("kw_isteer")

    def region(name):
        return db.Region(top.begin_shapes_rec(ly.find_layer(*kit.layer(name + ".drawing"))))

    activ, poly, cont = region("Activ").merged(), region("GatPoly").merged(), region("Cont")
    strip = max((db.Region(p) for p in activ.each()), key=lambda r: (r & poly).count())
    by_x = lambda r: sorted(r.each(), key=lambda p: p.bbox().left)
    gates, diffusions = by_x(strip & poly), by_x(strip - poly)
    finger = ISTEER.STRIP.index(switch)
    node = ISTEER.terminals()[switch][2]
    diffs = ISTEER.strips(devices(), ISTEER.terminals())[ISTEER.STRIP][0]
    side = finger if diffs[finger] == node else finger + 1
    gate_cont = cont.interacting(poly.interacting(db.Region(gates[finger]))).not_interacting(activ)
    node_cont = cont.interacting(db.Region(diffusions[side]))
    assert not gate_cont.is_empty() and not node_cont.is_empty()

    # nets from the contacts up to Metal2
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    layers = {n: l2n.make_layer(ly.find_layer(*kit.layer(n + ".drawing")), n)
              for n in ("Cont", "Metal1", "Via1", "Metal2")}
    for name in layers:
        l2n.connect(layers[name])
    for lower, upper in (("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2")):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    def metal2_of(contacts):
        net = l2n.probe_net(layers["Cont"], next(contacts.each()).bbox().center())
        return l2n.shapes_of_net(net, layers["Metal2"], True)

    return metal2_of(gate_cont), metal2_of(node_cont), ly.dbu


def run_beside(a, b, reach, dbu):
    """Length in um over which Metal2 region a runs beside region b within reach um, edge to edge
    along their projection."""
    import klayout.db as db
    pairs = a.separation_check(b, int(round(reach / dbu)), metrics=db.Region.Projection)
    return sum(p.first.length() for p in pairs.each()) * dbu


@pytest.mark.parametrize("switch", ["MD0", "MD1"])
def test_dump_gate_clear_of_its_unit_drain(built, switch):
    # a dump switch's gate swings 3.3 V as its unit turns on, and Metal2 coupling from it into the
    # unit's drain shows as overshoot at OUT
    gate, node, dbu = switch_metal2(built / "kw_isteer.gds", switch)
    assert run_beside(gate, node, REACH, dbu) < 0.05


def test_gate_run_beside_drain_is_measured(built):
    # Q0B's piece on high drawn on under the whole of S0's track, 0.24 um from it, as it ran
    # before it moved to t2
    import klayout.db as db
    gate, node, dbu = switch_metal2(built / "kw_isteer.gds", "MD0")
    upper = max(gate.each(), key=lambda p: p.bbox().top).bbox()
    longer = gate + db.Region(db.Box(upper.left, upper.bottom, node.bbox().right, upper.top))
    run = run_beside(longer, node, REACH, dbu)
    assert run == pytest.approx(node.bbox().width() * dbu, abs=0.01)
    assert run_beside(longer, node, 0.2, dbu) == 0
