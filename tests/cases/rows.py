from common import cells, db, drawn, geom, layer_index, template, tie, write

from kw import batch

SHIFT_UP = 0.005  # the VPW pin's shift off its track
GAP = 1.0  # width of the gap cut across the tap's NWell band
BLOCK_SITES = 10  # the stand-in macro's width
BLOCK_PIN = 0.5  # side of its square VPW pin


def _shift(layout, cell, keys, dy):
    t = db.Trans(0, geom.to_dbu(dy))
    for key in keys:
        cell.shapes(layer_index(layout, key)).transform(t)


def _pair(layout, cell_map, run, path, t):
    """run between two kw_tap_iso, in two flipped rows sharing VDD."""
    top = layout.create_cell("rows")
    batch.rows_pair(layout, top, [cell_map[n] for n in run], cell_map[cells.TAP], t, 0.0, 0.0)
    return write(layout, path)


def inverter_row(path, change=None):
    """kw_inv_1 between taps in two flipped rows, the inverter first changed by change(layout, cell)."""
    t = template.load()
    layout, cell_map = drawn(["kw_inv_1", cells.TAP], t)
    if change:
        change(layout, cell_map["kw_inv_1"])
    return _pair(layout, cell_map, ["kw_inv_1"], path, t)


def vpw_pin_up(layout, cell):
    """The VPW pin's Metal2, its pin shape and label moved up off the body track."""
    _shift(layout, cell, ("Metal2", "Metal2.pin", "Metal2.text"), SHIFT_UP)


def vpw_metal_up(layout, cell):
    """The VPW pin's drawn Metal2 and its Via1 moved up off the body track, the pin shape and the
    label left on it."""
    _shift(layout, cell, ("Metal2", "Via1"), SHIFT_UP)


def vpw_metal_taller(layout, cell):
    """The VPW pin's drawn Metal2 one dbu taller at its top, so that its centre lies half a dbu
    above the body track."""
    li = layer_index(layout, "Metal2")
    shapes = list(cell.shapes(li).each())
    assert len(shapes) == 1 and shapes[0].polygon.is_box(), \
        "kw_inv_1 should hold exactly one Metal2 rectangle, its VPW pin"
    b = shapes[0].bbox()
    cell.shapes(li).clear()
    cell.shapes(li).insert(db.Box(b.left, b.bottom, b.right, b.top + 1))


def vpw_label_on_metal1(layout, cell):
    """The VPW label moved from Metal2.text to Metal1.text, where it stands."""
    metal2 = cell.shapes(layer_index(layout, "Metal2.text"))
    texts = [s.text for s in metal2.each() if s.is_text()]
    assert "VPW" in [x.string for x in texts], "kw_inv_1 has no VPW label on Metal2.text"
    metal2.clear()
    for x in texts:
        target = "Metal1.text" if x.string == "VPW" else "Metal2.text"
        cell.shapes(layer_index(layout, target)).insert(x)


def vpw_to_vss(layout, cell):
    """A Metal1 strap from the body tie's Metal1 column (under the VPW via) down to the VSS rail."""
    vias = db.Region(cell.shapes(layer_index(layout, "Via1")))
    assert vias.count() == 1, "kw_inv_1 should hold exactly one Via1, on its body tie"
    centre = vias.bbox().center()
    half = geom.to_dbu(geom.cont_size() / 2)
    strap = db.Box(centre.x - half, 0, centre.x + half, centre.y)
    cell.shapes(layer_index(layout, "Metal1")).insert(strap)


def _erase_at(layout, cell, keys, x):
    """Shapes of the given layers centred on x (dbu) taken out of cell."""
    for key in keys:
        shapes = cell.shapes(layer_index(layout, key))
        for s in [s for s in shapes.each() if s.bbox().center().x == x]:
            shapes.erase(s)


def untied_inverter(layout, cell):
    """The inverter's body tie without its contacts, so that its Metal1 column and the VPW pin on
    it reach no P+ tie."""
    vias = db.Region(cell.shapes(layer_index(layout, "Via1")))
    assert vias.count() == 1, "kw_inv_1 should hold exactly one Via1, on its body tie"
    _erase_at(layout, cell, ("Cont",), vias.bbox().center().x)


def untied_tap(layout, cell):
    """The tap's P+ tie without its Activ and contacts; its pSD, Metal1 column and VPW pin stay."""
    vias = db.Region(cell.shapes(layer_index(layout, "Via1")))
    assert vias.count() == 1, "kw_tap_iso should hold exactly one Via1, on its body tie"
    _erase_at(layout, cell, ("Activ", "Cont"), vias.bbox().center().x)


def inverter_off_nbulay(layout, cell):
    """The inverter's nBuLay cut back to its NWell band, so that its NMOS and body tie lie on the
    global substrate."""
    t = template.load()
    li = layer_index(layout, "nBuLay")
    box = db.Region(cell.shapes(li)).bbox()
    cell.shapes(li).clear()
    cell.shapes(li).insert(db.Box(box.left, geom.to_dbu(t.bands.nwell_bottom), box.right, box.top))


def pair_row(path, change):
    """kw_inv_1 and kw_nand2_1 between taps in two flipped rows, the inverter first changed, so
    that its p-well runs on into the NAND's."""
    t = template.load()
    layout, cell_map = drawn(["kw_inv_1", "kw_nand2_1", cells.TAP], t)
    change(layout, cell_map["kw_inv_1"])
    return _pair(layout, cell_map, ["kw_inv_1", "kw_nand2_1"], path, t)


def tap_untied(path):
    """kw_inv_1 between taps whose P+ tie is taken out (untied_tap)."""
    t = template.load()
    layout, cell_map = drawn(["kw_inv_1", cells.TAP], t)
    untied_tap(layout, cell_map[cells.TAP])
    return _pair(layout, cell_map, ["kw_inv_1"], path, t)


def row_end(path):
    """Tap against tap at a row end: tap, tap, kw_inv_1, kw_nand2_1, tap (and its mirror above)."""
    t = template.load()
    layout, cell_map = drawn(cells.ROW_CELLS + [cells.TAP], t)
    return _pair(layout, cell_map, [cells.TAP] + cells.ROW_CELLS, path, t)


def tap_fill_tap(path):
    """The fill alone between two taps: tap, kw_fill_1, tap (and its mirror above). The p-region
    between the taps' walls holds no Activ."""
    t = template.load()
    layout, cell_map = drawn([cells.TAP, cells.FILL], t)
    return _pair(layout, cell_map, [cells.FILL], path, t)


def fill_between(path):
    """The fill between two row cells, so that their p-well runs on across it: tap, kw_inv_1,
    kw_fill_1, kw_nand2_1, tap (and its mirror above)."""
    t = template.load()
    layout, cell_map = drawn(cells.ROW_CELLS + [cells.TAP, cells.FILL], t)
    run = batch.with_fill(cells.ROW_CELLS, cells.FILL)
    return _pair(layout, cell_map, run, path, t)


def block(layout, t):
    """A stand-in macro two rows high: its own full ring tied to VDD and its own p-well tied to VPW
    on Metal2, the ring's NWell flush with its outline."""
    cell = layout.create_cell("block")
    d = geom.Drawer(layout, cell)
    width, height, wall = t.width(BLOCK_SITES), 2 * t.height, t.ring.wall
    d.box("prBoundary", 0, 0, width, height)
    d.box("nBuLay", 0, 0, width, height)
    d.box("NWell", 0, 0, wall, height)
    d.box("NWell", width - wall, 0, width, height)
    d.box("NWell", 0, 0, width, wall)
    d.box("NWell", 0, height - wall, width, height)
    tie(d, width / 2, wall / 2, "VDD", p_plus=False)

    # P+ tie up to a VPW pin on Metal2
    xc, yc = width / 2, height / 2
    tie(d, xc, yc, None, p_plus=True)
    geom.via1(d, xc, yc)
    half = BLOCK_PIN / 2
    d.pin("Metal2", "VPW", xc - half, yc - half, xc + half, yc + half)
    cells.merge(layout, cell)
    return cell


def macro_edge(path):
    """A row pair cut by the block: each run ends in a kw_tap_iso against the block's edge."""
    t = template.load()
    layout, cell_map = drawn(cells.ROW_CELLS + [cells.TAP], t)
    top = layout.create_cell("rows")
    tap = cell_map[cells.TAP]
    run = [cell_map[n] for n in cells.ROW_CELLS]
    x = batch.rows_pair(layout, top, run, tap, t, 0.0, 0.0)
    macro = block(layout, t)
    batch.place(top, macro, x, 0.0)
    batch.rows_pair(layout, top, run, tap, t, x + t.width(BLOCK_SITES), 0.0)
    return write(layout, path)


def block_edge(path):
    """The same row pair cut by the real kw_icmp3: each run ends in a kw_tap_iso against the
    block's outline, where the block's own ring wall lies."""
    t = template.load()
    layout, cell_map = drawn(cells.ROW_CELLS + [cells.TAP, "kw_icmp3"], t)
    top = layout.create_cell("rows")
    tap = cell_map[cells.TAP]
    run = [cell_map[n] for n in cells.ROW_CELLS]
    macro = cell_map["kw_icmp3"]
    x = batch.rows_pair(layout, top, run, tap, t, 0.0, 0.0)
    batch.place(top, macro, x, 0.0)
    batch.rows_pair(layout, top, run, tap, t, x + macro.bbox().width() * layout.dbu, 0.0)
    return write(layout, path)


# NWELL BAND GAPS

def gapped_tap(layout, tap, t, depth=None):
    """A copy of the tap with a gap GAP wide cut across its NWell band at its centre, over the
    tap's own p-well: from the band's lower edge through its top, or only depth um into it."""
    copy = layout.create_cell(f"{tap.name}__gap")
    copy.copy_tree(tap)
    xc = batch.boundary_width(layout, tap) / 2
    y0 = t.bands.nwell_bottom
    y1 = t.bands.nwell_top if depth is None else y0 + depth
    cut = db.Box(geom.to_dbu(xc - GAP / 2), geom.to_dbu(y0), geom.to_dbu(xc + GAP / 2), geom.to_dbu(y1))
    li = layer_index(layout, "NWell")
    nwell = db.Region(copy.shapes(li)) - db.Region(cut)
    copy.shapes(li).clear()
    copy.shapes(li).insert(nwell)
    return copy


def _gap_layout(t, depth=None):
    layout, cell_map = drawn(cells.ROW_CELLS + [cells.TAP], t)
    run = [cell_map[n] for n in cells.ROW_CELLS]
    tap = cell_map[cells.TAP]
    return layout, layout.create_cell("rows"), run, tap, gapped_tap(layout, tap, t, depth)


def _write_without(layout, unused, path):
    # the decks read a layout of one top cell
    layout.delete_cell(unused.cell_index())
    return write(layout, path)


def gap_lone(path, flip=False):
    """A lone row (its VDD edge facing nothing) closed by the gapped tap at both ends."""
    t = template.load()
    layout, top, run, tap, gapped = _gap_layout(t)
    batch.lone_row(layout, top, run, gapped, t, 0.0, 0.0, flip)
    return _write_without(layout, tap, path)


def gap_mirrored(path, depth=None):
    """The batches' row pair with the gapped tap at every row end, so that each gap meets the
    gap of the tap's own mirror across VDD."""
    t = template.load()
    layout, top, run, tap, gapped = _gap_layout(t, depth)
    batch.rows_pair(layout, top, run, gapped, t, 0.0, 0.0)
    return _write_without(layout, tap, path)


def gap_staggered(path, flipped=False):
    """The staggered pair with one tap gapped: the lower row's right tap, under the upper row's
    cells, or (flipped) the upper row's left tap, over the lower row's cells."""
    t = template.load()
    layout, top, run, tap, gapped = _gap_layout(t)
    batch.stagger_pair(layout, top, run, tap, t, 0.0, 0.0)
    taps = [i for i in top.each_inst()
            if i.cell_index == tap.cell_index() and i.trans.is_mirror() == flipped]
    pick = min if flipped else max
    chosen = pick(taps, key=lambda i: i.trans.disp.x)
    chosen.cell_index = gapped.cell_index()
    return write(layout, path)
