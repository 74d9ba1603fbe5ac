import math

import klayout.db as db

from kw import kit

LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "nSD": "nSD.drawing",
    "pSD": "pSD.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal2.pin": "Metal2.pin",
    "Metal2.text": "Metal2.text",
    "NWell": "NWell.drawing",
    "nBuLay": "nBuLay.drawing",
    "ThickGateOx": "ThickGateOx.drawing",
    "DigiBnd": "DigiBnd.drawing",
    "prBoundary": "prBoundary.boundary",
}

DBU = 0.001


def grid():
    return kit.rule("grid")


def snap(v, mode="near"):
    """Snap a length in um to the manufacturing grid; mode near, up or down."""
    g = grid()
    q = v / g
    if mode == "up":
        n = math.ceil(q - 1e-6)
    elif mode == "down":
        n = math.floor(q + 1e-6)
    else:
        n = round(q)
    return round(n * g, 6)


def to_dbu(v):
    return int(round(v / DBU))


class Drawer:
    """Draws into one cell of one layout. Coordinates are in um and every one is snapped to the
    kit's grid (5 nm) before it is drawn."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.li = {}
        for key, name in LAYER_NAMES.items():
            lay, dt = kit.layer(name)
            self.li[key] = layout.layer(lay, dt)

    def box(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        b = db.Box(to_dbu(snap(x0)), to_dbu(snap(y0)), to_dbu(snap(x1)), to_dbu(snap(y1)))
        if b.width() > 0 and b.height() > 0:
            self.cell.shapes(self.li[layer]).insert(b)
        return b

    def label(self, layer, text, x, y):
        self.cell.shapes(self.li[layer]).insert(db.Text(text, to_dbu(snap(x)), to_dbu(snap(y))))

    def pin(self, metal, net, x0, y0, x1, y1):
        """A pin: drawing, pin purpose and a label at its centre."""
        self.box(metal, x0, y0, x1, y1)
        self.box(metal + ".pin", x0, y0, x1, y1)
        self.label(metal + ".text", net, (x0 + x1) / 2, (y0 + y1) / 2)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.li[layer]))


def cont_size():
    return kit.rule("Cnt_a")


def cont_span(lo, hi, enclosure=None):
    """Where a line of contacts goes between lo and hi (the Activ or GatPoly extent along the
    line): (first contact's low edge, count, length covered), as many as fit, centred."""
    a = cont_size()
    s = kit.rule("Cnt_b")
    enc = kit.rule("Cnt_c") if enclosure is None else enclosure
    n = max(1, int(math.floor(((hi - lo) - 2 * enc + s) / (a + s) + 1e-9)))
    span = n * a + (n - 1) * s
    return snap(lo + ((hi - lo) - span) / 2, "down"), n, span


def cont_column(d, xc, y0, y1, enclosure=None):
    """Contacts centred at xc between y0 and y1. Returns the (y0, y1) span covered by them."""
    a = cont_size()
    ys, n, span = cont_span(y0, y1, enclosure)
    for i in range(n):
        yb = ys + i * (a + kit.rule("Cnt_b"))
        d.box("Cont", xc - a / 2, yb, xc + a / 2, yb + a)
    return ys, ys + span


def cont_row(d, yc, x0, x1, enclosure=None):
    """Contacts centred at yc between x0 and x1. Returns the (x0, x1) span covered by them."""
    a = cont_size()
    xs, n, span = cont_span(x0, x1, enclosure)
    for i in range(n):
        xb = xs + i * (a + kit.rule("Cnt_b"))
        d.box("Cont", xb, yc - a / 2, xb + a, yc + a / 2)
    return xs, xs + span


def via1(d, xc, yc, along="x"):
    """One Via1 with Metal1 and Metal2 landing pads that meet the endcap rules. The Metal1 pad's
    end caps lie along y (a contact column runs on through it), the Metal2 pad's along `along`."""
    a = kit.rule("V1_a")
    e1 = kit.rule("V1_c1")  # Metal1 endcap enclosure of Via1
    e1s = kit.rule("V1_c")
    d.box("Via1", xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)
    d.box("Metal1", xc - a / 2 - e1s, yc - a / 2 - e1, xc + a / 2 + e1s, yc + a / 2 + e1)
    m2e = kit.deck_value("M2.c1")  # Metal2 endcap enclosure of Via1
    m2s = kit.rule("Mn_c")
    ex, ey = (m2e, m2s) if along == "x" else (m2s, m2e)
    d.box("Metal2", xc - a / 2 - ex, yc - a / 2 - ey, xc + a / 2 + ex, yc + a / 2 + ey)


def diff_end():
    """Activ from its end to the gate, with one contact column: enclosure, contact, contact-to-gate."""
    return kit.rule("Cnt_c") + cont_size() + kit.rule("Cnt_f")


def diff_shared():
    """Contacted Activ between two gates."""
    return 2 * kit.rule("Cnt_f") + cont_size()


def diff_series():
    """Uncontacted Activ between two gates of a series stack (3.3 V gates: Gat.b1)."""
    return kit.rule("Gat_b1")


def finger_row(d, x0, y0, w, gates, kind):
    """A row of gates on one Activ strip from x0, of width (height) w from y0.

    gates: list of (l, contacted_after) for each gate, left to right; the last entry's flag is ignored
    (the row always ends with a contacted diffusion). The first diffusion is contacted.
    Returns dict with 'diff' (list of contact x centres, one per contacted diffusion, in order with None
    for uncontacted ones), 'gates' (list of (xl, xr)), 'x1' (right end of Activ).
    """
    ce = diff_end()
    x = x0
    diffs = []
    gate_spans = []
    # first diffusion
    diffs.append(x + kit.rule("Cnt_c") + cont_size() / 2)
    x += ce
    for i, (l, contacted_after) in enumerate(gates):
        gate_spans.append((x, x + l))
        x += l
        last = i == len(gates) - 1
        if last:
            diffs.append(x + kit.rule("Cnt_f") + cont_size() / 2)
            x += ce
        elif contacted_after:
            diffs.append(x + kit.rule("Cnt_f") + cont_size() / 2)
            x += diff_shared()
        else:
            diffs.append(None)
            x += diff_series()
    d.box("Activ", x0, y0, x, y0 + w)
    for xc in diffs:
        if xc is not None:
            cont_column(d, xc, y0, y0 + w)
    return {"diff": diffs, "gates": gate_spans, "x1": x}


def finger_row_width(gates):
    """Activ length of finger_row for the same gates list, without drawing."""
    x = diff_end()
    for i, (l, contacted_after) in enumerate(gates):
        x += l
        if i == len(gates) - 1:
            x += diff_end()
        elif contacted_after:
            x += diff_shared()
        else:
            x += diff_series()
    return x
