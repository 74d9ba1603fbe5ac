import klayout.db as db

from kw.geom import to_dbu


def place(top, cell, x, y, flip=False):
    """Instance at (x, y) um; flip mirrors about the x axis (a row flipped to share its VDD rail
    with the row below it), the instance then occupying y - height .. y."""
    t = db.Trans(db.Trans.M0 if flip else db.Trans.R0, to_dbu(x), to_dbu(y))
    top.insert(db.CellInstArray(cell.cell_index(), t))


def row(top, cells, x, y, widths, flip=False):
    """Cells side by side from x; returns the x after the last."""
    for c in cells:
        place(top, c, x, y, flip)
        x += widths[c.name]
    return x


def rows_pair(layout, top, run, tap, t, x, y):
    """Two rows sharing VDD: the lower one upright at y, the upper one flipped, each
    tap + run + tap. The upper row holds the run reversed, so that every cell meets a different
    neighbour across the shared rail. Returns the width used."""
    # prBoundary width, not the bbox (shapes may stick out of the cell)
    widths = {c.name: boundary_width(layout, c) for c in run + [tap]}
    h = t.height
    x_end = row(top, [tap] + run + [tap], x, y, widths)
    row(top, [tap] + list(reversed(run)) + [tap], x, y + 2 * h, widths, flip=True)
    return x_end - x


def boundary_width(layout, cell):
    from kw import kit
    lay, dt = kit.layer("prBoundary.boundary")
    li = layout.find_layer(lay, dt)
    if li is None:
        raise ValueError(f"cell {cell.name} has no prBoundary")
    r = db.Region(cell.begin_shapes_rec(li))
    return round(r.bbox().width() * layout.dbu, 3)


def make(layout, name, row_cells, tap, t):
    """The batch top cell: every row cell in one run of two flipped rows, each row cell alone in a
    run of its own, and the first two cells abutted and apart (the shared-ring pair).

    A row cell is never checked on its own because its ring closes only with its neighbours, so
    every run here ends in a kw_tap_iso on each side."""
    top = layout.create_cell(name)
    y = 0.0
    pitch = 4 * t.height + 6.0  # two row pairs never meet: their rings are apart
    rows_pair(layout, top, row_cells, tap, t, 0.0, y)
    y += pitch
    for c in row_cells:
        rows_pair(layout, top, [c], tap, t, 0.0, y)
        y += pitch
    if len(row_cells) >= 2:
        a, b = row_cells[0], row_cells[1]
        rows_pair(layout, top, [a, b], tap, t, 0.0, y)
        w = rows_pair(layout, top, [a], tap, t, 0.0, y + pitch)
        rows_pair(layout, top, [b], tap, t, w + 6.0, y + pitch)
    return top


def relabelled(layout, cell, old, new):
    """A copy of cell whose labels old read new (a run on a body net of its own)."""
    copy = layout.create_cell(f"{cell.name}__{new}")
    copy.copy_tree(cell)
    for li in layout.layer_indexes():
        for s in copy.shapes(li).each():
            if s.is_text() and s.text_string == old:
                s.text_string = new
    return copy


def bodies(layout, name, row_cells, tap, t, body="VPW", other="VPW_B"):
    """Two runs on different body nets in one row: tap, the row cells, tap, the same cells with
    their body pins named `other`, tap; in two flipped rows. Each tap's right wall then parts a
    p-well on `body` (the tap's own) from one on `other`."""
    top = layout.create_cell(name)
    run_b = [relabelled(layout, c, body, other) for c in row_cells]
    widths = {c.name: boundary_width(layout, c) for c in row_cells + run_b + [tap]}
    h = t.height
    cells = [tap] + row_cells + [tap] + run_b + [tap]
    row(top, cells, 0.0, 0.0, widths)
    row(top, cells, 0.0, 2 * h, widths, flip=True)
    return top


def blocks(layout, name, block_cells, space=6.0):
    """The blocks side by side, far enough apart that their rings never meet."""
    top = layout.create_cell(name)
    x = 0.0
    for c in block_cells:
        place(top, c, x, 0.0)
        x += c.bbox().width() * layout.dbu + space
    return top
