from common import db, drawn, geom, layer_index, template, write

CELL = "kw_inv_1"
STEP = 0.005  # one grid step past the template's number
RAIL_STEP = 0.01
BAND_LENGTH = 0.24  # how far along the side a band edge is moved


def cell_gds(path, change=None, name=CELL):
    """One cell alone in its GDS, first changed by change(layout, cell, t)."""
    t = template.load()
    layout, cell_map = drawn([name], t)
    if change:
        change(layout, cell_map[name], t)
    return write(layout, path)


def _region(layout, cell, key):
    return db.Region(cell.shapes(layer_index(layout, key)))


def _width(layout, cell, t):
    """The cell's width in whole sites, as drawn."""
    width = _region(layout, cell, "prBoundary").bbox().width() * geom.DBU
    return t.width(round(width / t.grid.site))


def _replace(layout, cell, key, region):
    shapes = cell.shapes(layer_index(layout, key))
    shapes.clear()
    shapes.insert(region)


def _box(x0, y0, x1, y1):
    return db.Region(db.Box(*(geom.to_dbu(v) for v in (x0, y0, x1, y1))))


def _edit(layout, cell, key, add=None, cut=None):
    region = _region(layout, cell, key)
    if add:
        region += _box(*add)
    if cut:
        region -= _box(*cut)
    _replace(layout, cell, key, region.merged())


# OUTLINE

def taller(layout, cell, t):
    w = _width(layout, cell, t)
    _replace(layout, cell, "prBoundary", _box(0, 0, w, t.height + STEP))


def wider(layout, cell, t):
    w = _width(layout, cell, t)
    _replace(layout, cell, "prBoundary", _box(0, 0, w + STEP, t.height))


# RAILS

def vss_narrower(layout, cell, t):
    """The VSS rail narrower by RAIL_STEP, at its outer edge below the cell."""
    w = _width(layout, cell, t)
    r = t.rails.width / 2
    _edit(layout, cell, t.rails.layer, cut=(0, -r, w, -r + RAIL_STEP))


def vdd_wider(layout, cell, t):
    """The VDD rail wider by RAIL_STEP, at its outer edge above the cell."""
    w = _width(layout, cell, t)
    top = t.height + t.rails.width / 2
    _edit(layout, cell, t.rails.layer, add=(0, top, w, top + RAIL_STEP))


def vss_unlabelled(layout, cell, t):
    """The VSS rail's label removed (the rail's metal stays)."""
    shapes = cell.shapes(layer_index(layout, f"{t.rails.layer}.text"))
    for s in list(shapes.each()):
        if s.is_text() and s.text_string == "VSS":
            shapes.erase(s)


def metal_out_of_outline(layout, cell, t):
    """A Metal1 stub leaving the cell through its upper edge, away from the cell's sides."""
    w = _width(layout, cell, t)
    top = t.height + t.rails.width / 2
    _edit(layout, cell, t.rails.layer, add=(w / 2 - 0.1, top - 0.1, w / 2 + 0.1, top + 0.2))


# PIN GRID

def pin_box(layout, cell, t, net):
    pins = _region(layout, cell, f"{t.pins.layer}.pin")
    texts = db.Texts(cell.shapes(layer_index(layout, f"{t.pins.layer}.text"))).with_text(net, False)
    found = pins.interacting(texts)
    assert found.count() == 1, f"{CELL} has no single {net} pin"
    return found.bbox()


def pin_end(dx):
    """Pin A's left end (where its Via1 landing sits on the grid) moved by dx um, drawing and pin
    shape alike: positive shortens it, negative lengthens it."""
    def change(layout, cell, t):
        b = pin_box(layout, cell, t, "A")
        x, y0, y1 = b.left * geom.DBU, b.bottom * geom.DBU, b.top * geom.DBU
        for key in (t.pins.layer, f"{t.pins.layer}.pin"):
            if dx > 0:
                _edit(layout, cell, key, cut=(x, y0, x + dx, y1))
            else:
                _edit(layout, cell, key, add=(x + dx, y0, x, y1))
    return change


# BANDS AT THE SIDES

def band_edge(key, edge, side, outward):
    """The band's lower edge, at y = edge(t), moved by STEP over BAND_LENGTH at the cell's left
    or right side: down out of the band (outward) or up into it."""
    def change(layout, cell, t):
        y = edge(t)
        w = _width(layout, cell, t)
        x0, x1 = (0, BAND_LENGTH) if side == "left" else (w - BAND_LENGTH, w)
        if outward:
            _edit(layout, cell, key, add=(x0, y - STEP, x1, y))
        else:
            _edit(layout, cell, key, cut=(x0, y, x1, y + STEP))
    return change
