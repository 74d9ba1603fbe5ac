import pytest

from kw import cells, template

ICMP = cells.module("kw_icmp3")


def devices(**changes):
    """kw_icmp3's schematic devices with some (w, l, ng) changed."""
    dev = dict(cells.devices("kw_icmp3"))
    for name, (w, l, ng) in changes.items():
        dev[name] = (dev[name][0], w, l, ng)
    return dev


def test_strips_follow_the_schematic():
    nets_n, nets_p = ICMP.mirror_strips(devices())
    assert nets_n == ["VSS", "IIN", "VSS", "NA", "VSS", "NB", "VSS"]
    assert nets_p == ["NA", "VDD", "IREF", "VDD", "NB", "VDD", "NB"]


def test_threshold_device_of_one_finger_still_draws():
    # MP2 with MP1's width, as the planted threshold fault has it
    _, nets_p = ICMP.mirror_strips(devices(MP2=(1.0, 1.0, 1)))
    assert nets_p == ["NA", "VDD", "IREF", "VDD", "NB"]


def test_odd_input_fingers_refused():
    with pytest.raises(ValueError, match="MN2"):
        ICMP.mirror_strips(devices(MN2=(3.0, 1.0, 3)))


@pytest.mark.parametrize("names", [("MN1", "MN3"), ("MN3", "MN1")])
def test_unequal_fingers_in_one_strip_refused(names):
    changed, other = names
    dev = devices(**{changed: (2.4, 1.0, 2)})
    with pytest.raises(ValueError, match="finger width and length"):
        ICMP._same(dev, [changed, other])


def test_block_stack_has_no_digibnd_and_its_own_bands():
    from kw import stack
    t = template.load()
    tb = template.block(t, stack.derive(False, t.body.tie, bands=ICMP.BANDS))
    assert tb.cell.digibnd is False
    assert round(tb.bands.nmos_top - tb.bands.nmos_bottom, 3) == ICMP.BANDS[0]
    assert round(tb.bands.pmos_top - tb.bands.pmos_bottom, 3) == ICMP.BANDS[1]
    # a block's height is its stack's own, on the kit's grid, not whole tracks
    assert abs(tb.height / 0.005 - round(tb.height / 0.005)) < 1e-6
    assert t.cell.digibnd is True  # the row template is left as it was


def test_built_block_sits_in_its_outline(built):
    import klayout.db as db
    from kw import kit
    ly = db.Layout()
    ly.read(str(built / "kw_icmp3.gds"))
    top = ly.cell("kw_icmp3")
    bnd = db.Region(top.begin_shapes_rec(ly.find_layer(*kit.layer("prBoundary.boundary"))))
    assert bnd.is_box() and bnd.bbox().left == 0 and bnd.bbox().bottom == 0
    assert bnd.bbox() == top.bbox()
    # no DigiBnd anywhere in the block
    li = ly.find_layer(*kit.layer("DigiBnd.drawing"))
    assert li is None or top.bbox_per_layer(li).empty()
