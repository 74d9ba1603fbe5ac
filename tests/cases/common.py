import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from kw import cells, geom, kit, template  # noqa: E402


def new_layout():
    layout = db.Layout()
    layout.dbu = geom.DBU
    return layout


def write(layout, path):
    layout.write(str(path))
    return str(path)


def tie(d, xc, yc, net, p_plus):
    """A square tie with one contact and Metal1 over it, P+ (under pSD) or N+. Its Metal1 is
    labelled net when net is given."""
    half = template.load().body.tie_width / 2
    d.box("Activ", xc - half, yc - half, xc + half, yc + half)
    if p_plus:
        e = half + kit.rule("pSD_c1")
        d.box("pSD", xc - e, yc - e, xc + e, yc + e)
    a = geom.cont_size() / 2
    d.box("Cont", xc - a, yc - a, xc + a, yc + a)
    d.box("Metal1", xc - half, yc - half, xc + half, yc + half)
    if net:
        d.label("Metal1.text", net, xc, yc)


def drawn(names, t=None):
    """A layout with the named cells drawn by the project's own code: (layout, {name: cell})."""
    t = t or template.load()
    layout = new_layout()
    return layout, {n: cells.draw_cell(layout, n, t) for n in names}


def layer_index(layout, key):
    return layout.layer(*kit.layer(geom.LAYER_NAMES[key]))
