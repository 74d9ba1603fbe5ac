from common import cells, db, geom, kit, new_layout, template, tie, write

WELL_X, WELL_Y = 2.0, 1.5  # inside of one p-well
TOP_WALL = 1.0  # wide enough for the ring's N+ tie
BLOCK_SITES = 10  # width of the layout without a well


def iso_wells(path, bodies, wall, shared=None, gap=None, ring_net="VDD", open_left=False, extra=None):
    """One ring holding a p-well for each name in bodies, side by side. The outer walls are `wall`
    wide and the walls between wells `shared` wide. With `gap`, the NWell of each wall between
    wells is cut across its middle by a gap that many um tall. Every well has a P+ tie labelled
    with its body name (None: a well with Activ but no tie), the ring an N+ tie labelled ring_net
    (None: no ring tie). With open_left the left wall is left out, so that the first well reaches
    the nBuLay's edge."""
    shared = wall if shared is None else shared
    layout = new_layout()
    cell = layout.create_cell("iso_wells")
    d = geom.Drawer(layout, cell)
    n = len(bodies)
    width = 2 * wall + n * WELL_X + (n - 1) * shared
    height = wall + WELL_Y + TOP_WALL
    d.box("nBuLay", 0, 0, width, height)

    # RING
    if not open_left:
        d.box("NWell", 0, 0, wall, height)
    d.box("NWell", width - wall, 0, width, height)
    d.box("NWell", 0, 0, width, wall)
    d.box("NWell", 0, wall + WELL_Y, width, height)
    y_mid = wall + WELL_Y / 2
    x = wall
    for _ in range(n - 1):
        x += WELL_X
        if gap:
            d.box("NWell", x, wall, x + shared, y_mid - gap / 2)
            d.box("NWell", x, y_mid + gap / 2, x + shared, wall + WELL_Y)
        else:
            d.box("NWell", x, wall, x + shared, wall + WELL_Y)
        x += shared
    if ring_net is not None:
        tie(d, width / 2, wall + WELL_Y + TOP_WALL / 2, ring_net, p_plus=False)

    # WELLS
    x = wall
    for name in bodies:
        if name is not None:
            tie(d, x + WELL_X / 2, y_mid, name, p_plus=True)
        else:
            d.box("Activ", x + WELL_X / 2 - 0.2, y_mid - 0.2, x + WELL_X / 2 + 0.2, y_mid + 0.2)
        x += WELL_X + shared
    cells.merge(layout, cell)
    if extra:
        extra(layout, cell, width)
    return write(layout, path)


# NMOS AND TIES AROUND ONE WELL

NMOS_W, NMOS_L = 0.4, 0.3  # Activ height and gate length of a stand-in NMOS


def nmos(d, x1, y0):
    """A stand-in NMOS: Activ NMOS_W tall ending at x1, crossed by GatPoly NMOS_L wide that ends at
    x1 too, so that the gate's right edge is the Activ's."""
    d.box("Activ", x1 - 3 * NMOS_L, y0, x1, y0 + NMOS_W)
    d.box("GatPoly", x1 - NMOS_L, y0 - 0.2, x1, y0 + NMOS_W + 0.2)


def nmos_in_well(path, step, wall):
    """One tied well holding an NMOS at its right wall: the gate ends at the wall's inner edge
    and then `step` um into the wall."""
    def add(layout, cell, width):
        nmos(geom.Drawer(layout, cell), wall + WELL_X + step, wall + 0.1)
    return iso_wells(path, ["VPW"], wall, extra=add)


def nmos_outside(path, wall, own_cell=False, label_in_child=False, outline=False):
    """One tied well and an NMOS on the substrate to its right, in the same cell as the well's
    VPW label or (own_cell) in a cell of its own without a body pin beside it. With label_in_child
    the VPW label moves into a small cell placed inside the well's cell, which sits in a top cell.
    With outline the well's cell gets a prBoundary around its ring alone, which leaves the NMOS
    outside it."""
    def add(layout, cell, width):
        if outline:
            d = geom.Drawer(layout, cell)
            d.box("prBoundary", 0, 0, width, wall + WELL_Y + TOP_WALL)
            nmos(d, width + 2.0, wall + 0.1)
            return
        if label_in_child:
            nmos(geom.Drawer(layout, cell), width + 2.0, wall + 0.1)
            texts = cell.shapes(layout.layer(*kit.layer("Metal1.text")))
            label = [s for s in texts.each() if s.is_text() and s.text_string == "VPW"][0]
            pin = layout.create_cell("vpw_label")
            pin.shapes(layout.layer(*kit.layer("Metal1.text"))).insert(label.text)
            texts.erase(label)
            cell.insert(db.CellInstArray(pin.cell_index(), db.Trans()))
            top = layout.create_cell("case")
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
            return
        if not own_cell:
            nmos(geom.Drawer(layout, cell), width + 2.0, wall + 0.1)
            return
        loose = layout.create_cell("loose_nmos")
        nmos(geom.Drawer(layout, loose), 1.0, 0.2)
        top = layout.create_cell("case")
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
        top.insert(db.CellInstArray(loose.cell_index(), db.Trans(geom.to_dbu(width + 1.0), 0)))
    return iso_wells(path, ["VPW"], wall, extra=add)


def tie_on_substrate(path, wall):
    """One tied well and a P+ tie on the substrate to its right, labelled VPW_C."""
    def add(layout, cell, width):
        tie(geom.Drawer(layout, cell), width + 2.0, wall + 0.5, "VPW_C", p_plus=True)
    return iso_wells(path, ["VPW"], wall, extra=add)


def no_well(path):
    """Rails and an NWell band, but no p-region over nBuLay that holds Activ."""
    t = template.load()
    layout = new_layout()
    cell = layout.create_cell("no_well")
    d = geom.Drawer(layout, cell)
    width = t.width(BLOCK_SITES)
    d.box("NWell", 0, t.bands.nwell_bottom, width, t.bands.nwell_top)
    tie(d, width / 2, t.height, "VDD", p_plus=False)
    r = t.rails.width / 2
    d.box(t.rails.layer, 0, -r, width, r)
    d.label(f"{t.rails.layer}.text", "VSS", width / 2, 0)
    return write(layout, path)
