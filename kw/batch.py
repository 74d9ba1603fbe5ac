import os

import klayout.db as db

from kw.geom import to_dbu


class BatchError(ValueError):
    """A batch cannot be made, or a built batch is missing, unreadable or lacks a structure."""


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
    widths = cell_widths(layout, run + [tap])
    h = t.height
    x_end = row(top, [tap] + run + [tap], x, y, widths)
    row(top, [tap] + list(reversed(run)) + [tap], x, y + 2 * h, widths, flip=True)
    return x_end - x


def lone_row(layout, top, run, tap, t, x, y, flip=False):
    """One row, tap + run + tap, from y to y + height with its VDD edge facing nothing: at the top
    when upright (a block's top row), at the bottom when flipped. Returns the width used."""
    widths = cell_widths(layout, run + [tap])
    y_place = y + t.height if flip else y
    return row(top, [tap] + run + [tap], x, y_place, widths, flip) - x


def stagger_pair(layout, top, run, tap, t, x, y):
    """Two rows sharing VDD as in rows_pair, the upper one moved right by a tap's width. The lower
    row's right tap then lies under the upper row's cells and the upper row's left tap over the
    lower row's cells, so neither meets its own mirror. The other two taps face nothing.
    Returns the width used."""
    widths = cell_widths(layout, run + [tap])
    tap_width = widths[tap.name]
    run_width = sum(widths[c.name] for c in run)
    if run_width < tap_width - 1e-9:
        raise BatchError(f"a staggered pair needs a run at least as wide as {tap.name} "
                         f"({tap_width} um), not {round(run_width, 3)} um")
    row(top, [tap] + run + [tap], x, y, widths)
    x_end = row(top, [tap] + list(reversed(run)) + [tap], x + tap_width, y + 2 * t.height, widths,
                flip=True)
    return x_end - x


def structure_pitch(t):
    """y step between two structures of a batch, so that two row pairs never meet and their rings
    stay apart."""
    return 4 * t.height + 6.0


def cell_widths(layout, cells):
    # prBoundary width, not the bbox (shapes may stick out of the cell)
    return {c.name: boundary_width(layout, c) for c in cells}


def boundary_width(layout, cell):
    from kw import kit
    lay, dt = kit.layer("prBoundary.boundary")
    li = layout.find_layer(lay, dt)
    if li is None:
        raise ValueError(f"cell {cell.name} has no prBoundary")
    r = db.Region(cell.begin_shapes_rec(li))
    return round(r.bbox().width() * layout.dbu, 3)


def with_fill(row_cells, fill):
    """The row cells with the fill between each two of them."""
    out = []
    for c in row_cells:
        if out:
            out.append(fill)
        out.append(c)
    return out


def make(layout, name, row_cells, tap, t, fill=None):
    """The batch top cell: every row cell in one run of two flipped rows, each row cell alone in a
    run of its own, and the first two cells abutted and apart (the shared-ring pair). With a fill
    cell, also the fill alone between two taps and the row cells with the fill between them.

    A row cell is never checked on its own because its ring closes only with its neighbours, so
    every run here ends in a kw_tap_iso on each side."""
    top = layout.create_cell(name)
    y = 0.0
    pitch = structure_pitch(t)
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
        y += 2 * pitch
    if fill is not None:
        rows_pair(layout, top, [fill], tap, t, 0.0, y)
        rows_pair(layout, top, with_fill(row_cells, fill), tap, t, 0.0, y + pitch)
    return top


def edges(layout, name, row_cells, tap, t, fill=None):
    """The batch top cell of runs whose VDD edge meets something other than their own mirror: a
    lone upright row, a lone flipped row and a staggered pair, each holding every row cell. With
    a fill cell, also the fill alone between two taps in a lone upright and a lone flipped row."""
    top = layout.create_cell(name)
    pitch = structure_pitch(t)
    lone_row(layout, top, row_cells, tap, t, 0.0, 0.0)
    lone_row(layout, top, row_cells, tap, t, 0.0, pitch, flip=True)
    stagger_pair(layout, top, row_cells, tap, t, 0.0, 2 * pitch)
    if fill is not None:
        lone_row(layout, top, [fill], tap, t, 0.0, 3 * pitch)
        lone_row(layout, top, [fill], tap, t, 0.0, 4 * pitch, flip=True)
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
    widths = cell_widths(layout, row_cells + run_b + [tap])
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


# READING A BUILT BATCH

def placed(path):
    """The instances of a built batch's top cell, as (cell name, flipped, prBoundary box in um)."""
    if not os.path.isfile(path):
        raise BatchError(f"batch {path} not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise BatchError(f"batch {path} cannot be read: {e}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise BatchError(f"batch {path} holds {len(tops)} top cells, not one")
    from kw import kit
    li = layout.find_layer(*kit.layer("prBoundary.boundary"))
    out = []
    for inst in tops[0].each_inst():
        if inst.is_regular_array():
            raise BatchError(f"batch {path} places {inst.cell.name} as an array")
        outline = db.Region(inst.cell.begin_shapes_rec(li)) if li is not None else db.Region()
        if outline.is_empty():
            raise BatchError(f"cell {inst.cell.name} in {path} has no prBoundary")
        t = inst.cplx_trans
        out.append((inst.cell.name, t.is_mirror(), outline.bbox().transformed(t).to_dtype(layout.dbu)))
    if not out:
        raise BatchError(f"batch {path} places no cell")
    return out


def runs(placements):
    """Runs of placed cells: cells of one row in one flip whose prBoundaries abut, as (flipped,
    [(cell name, box)], box of the run), boxes in um, bottom to top and left to right."""
    rows = {}
    for name, flipped, box in placements:
        rows.setdefault((round(box.bottom, 3), round(box.top, 3), flipped), []).append((name, box))
    out = []
    for (_, _, flipped), members in sorted(rows.items()):
        members.sort(key=lambda m: m[1].left)
        run = []
        for name, box in members:
            if run and abs(box.left - run[-1][1].right) >= 5e-4:
                out.append(_run(flipped, run))
                run = []
            run.append((name, box))
        out.append(_run(flipped, run))
    return out


def _run(flipped, members):
    return flipped, members, db.DBox(members[0][1].left, members[0][1].bottom,
                                     members[-1][1].right, members[-1][1].top)


def pair_widths(found, a, b, tap):
    """Widths in um of the shared-ring pair (tap, a, b, tap as the one run of an upright row), of
    the same cells apart (tap, a, tap and tap, b, tap as the two runs of one upright row), and of
    the taps that the pair saves, each from the cells' prBoundaries. found is what runs() returns."""
    by_row = {}
    for flipped, members, box in found:
        if not flipped:
            by_row.setdefault(round(box.bottom, 3), []).append((members, box))

    def names(members):
        return [n for n, _ in members]

    def taps_width(row):
        return sum(box.width() for members, _ in row for n, box in members if n == tap)

    shared = [row for row in by_row.values()
              if len(row) == 1 and names(row[0][0]) == [tap, a, b, tap]]
    apart = [row for row in by_row.values() if len(row) == 2
             and sorted(names(m) for m, _ in row) == sorted([[tap, a, tap], [tap, b, tap]])]
    if not shared:
        raise BatchError(f"no upright row holds the shared-ring pair {tap}, {a}, {b}, {tap} alone")
    if len(apart) != 1:
        raise BatchError(f"{len(apart)} upright rows hold {a} and {b} apart between taps, not one")
    shared_widths = {round(row[0][1].width(), 3) for row in shared}
    if len(shared_widths) > 1:
        raise BatchError(f"the shared-ring pairs differ in width: {sorted(shared_widths)} um")
    apart_width = sum(box.width() for _, box in apart[0])
    saved = taps_width(apart[0]) - taps_width(shared[0])
    return shared_widths.pop(), round(apart_width, 3), round(saved, 3)
