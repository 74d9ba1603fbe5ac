import importlib
import sys

import klayout.db as db

from kw import geom, kit, limits, prims, template
from kw.geom import cont_row, snap, to_dbu
from kw.pcells import ring as ring_draw
from kw.stack import wall_gap

LIB_NAME = "KW"
DESCRIPTION = "kauri-wells primitives: isolated hv NMOS, hv PMOS, isolation ring, ties"

_LIB = None


def _logger():
    """KLayout's Logger: in klayout.db if it is there, else klayout.tl (the Python package) or pya
    (inside KLayout)."""
    for name in ("klayout.db", "klayout.tl", "pya"):
        try:
            mod = importlib.import_module(name)
        except ImportError:
            continue
        lg = getattr(mod, "Logger", None)
        if lg is not None and hasattr(lg, "error"):
            return lg
    return None


_LAST_ERROR = []


def last_error():
    return _LAST_ERROR[-1] if _LAST_ERROR else None


def clear_last_error():
    _LAST_ERROR.clear()


def log_error(message):
    """The message of a refused PCell, to stderr and to KLayout's Logger. The last one is kept for
    kw.pcells.create."""
    _LAST_ERROR.append(message)
    del _LAST_ERROR[:-1]
    print(f"error: {message}", file=sys.stderr, flush=True)
    lg = _logger()
    if lg is not None:
        try:
            lg.error(message)
        except Exception:  # a logger that cannot log must not hide the message printed above
            pass


def _box_um(box):
    return (box.left * geom.DBU, box.bottom * geom.DBU, box.right * geom.DBU, box.top * geom.DBU)


def _tgo(d, x0, y0, x1, y1):
    """ThickGateOx over (x0, y0, x1, y1), grown about its centre to TGO.f (its minimum width)."""
    f = kit.rule("TGO_f")
    if x1 - x0 < f:
        g = snap((f - (x1 - x0)) / 2, "up")
        x0, x1 = x0 - g, x1 + g
    if y1 - y0 < f:
        g = snap((f - (y1 - y0)) / 2, "up")
        y0, y1 = y0 - g, y1 + g
    d.box("ThickGateOx", x0, y0, x1, y1)


def _cover_tgo(d, enclosure):
    """ThickGateOx over the bounding box of Activ and GatPoly, by `enclosure`."""
    r = d.region("Activ") + d.region("GatPoly")
    if r.is_empty():
        return
    x0, y0, x1, y1 = _box_um(r.bbox())
    _tgo(d, x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)


class _Primitive(db.PCellDeclarationHelper):
    """One primitive: NAME, its parameters declared from kw.limits.TABLE, which check() reads too.

    The drawing is kw.prims's, in a cell's coordinates, so a device lies at its template band above
    the VSS edge (y = 0), not at the origin. A PCell adds what a primitive needs when it stands
    alone: ThickGateOx over it, for kw_tap the Metal1 and, for kind nwell, the NWell, and the
    closed ring of kw_iso_nmos (ring full) and the N+ tie of kw_hv_pmos (tie true)."""

    NAME = None

    def __init__(self):
        super().__init__()
        self._names = []
        for name, desc, default, choices in limits.declarations(self.NAME):
            kw = {"default": default}
            if choices:
                kw["choices"] = [(c, c) for c in choices]
            self.param(name, self.TypeString, desc, **kw)
            self._names.append(name)

    def values(self):
        return {n: getattr(self, n) for n in self._names}

    def display_text_impl(self):
        return f"{self.NAME}(" + ",".join(f"{n}={getattr(self, n)}" for n in self._names) + ")"

    def produce_impl(self):
        try:
            t = template.load()
            p = limits.check(self.NAME, self.values(), t)
            d = geom.Drawer(self.layout, self.cell)
            self.draw(d, t, p)
        except Exception as e:  # noqa: BLE001 - KLayout would swallow it, so log it and draw nothing
            self.cell.clear_shapes()
            msg = str(e)
            if not msg.startswith(self.NAME):
                msg = f"{self.NAME}: {msg}"
            log_error(msg)

    def draw(self, d, t, p):
        raise NotImplementedError


class IsoNmos(_Primitive):
    NAME = "kw_iso_nmos"

    def draw(self, d, t, p):
        if p["ring"] == "full":
            lone_nmos(d, t, p)
        else:
            prims.iso_nmos(d, t, 0.0, p["l"], p["w"], p["nf"], ring=p["ring"], stack=p["stack"])
        _cover_tgo(d, kit.rule("TGO_c"))


class HvPmos(_Primitive):
    NAME = "kw_hv_pmos"

    def draw(self, d, t, p):
        prims.hv_pmos(d, t, 0.0, p["l"], p["w"], p["nf"], stack=p["stack"])
        if p["tie"] == "true":
            pmos_tie(d, t)
        _cover_tgo(d, kit.rule("TGO_c"))


class IsoRing(_Primitive):
    NAME = "kw_iso_ring"

    def draw(self, d, t, p):
        ring_draw.draw_ring(d, t, p["w"], p["h"])


class Tap(_Primitive):
    NAME = "kw_tap"

    def draw(self, d, t, p):
        draw_tap(d, t, p["kind"], p["length"])


def lone_nmos(d, t, p):
    """kw_iso_nmos with ring full: the device without side walls, in a closed ring of its own
    whose bottom wall holds the N+ tie to VDD.

    No DigiBnd covers a lone instance, so the ring keeps the space outside DigiBnd from the
    device's Activ (NW.d1, NW.f1, nmosi.c), which holds inside DigiBnd too. A row cell draws its
    full ring with kw.prims.iso_nmos instead, closed by the row's frame."""
    prims.iso_nmos(d, t, 0.0, p["l"], p["w"], p["nf"], ring="shared_both", stack=p["stack"])
    gap = to_dbu(wall_gap(False))
    hole = d.region("Activ").bbox().enlarged(gap, gap) + d.region("GatPoly").bbox()
    x0, y0, x1, y1 = _box_um(hole)
    ring_draw.draw_ring(d, t, round(x1 - x0, 6), round(y1 - y0, 6), x0, y0)


def pmos_tie(d, t):
    """The N+ tie of a lone kw_hv_pmos, where a row puts it: on the VDD edge along the device, with
    Metal1 as pin VDD. The NWell encloses the device's P+ Activ by NW.c1 and the tie by NW.e1,
    the values outside DigiBnd, which the row's NWell band keeps only under DigiBnd."""
    act = _box_um(d.region("Activ").bbox())
    hw = t.body.tie_width / 2
    h = t.height
    need = ring_draw.ring_rules(t)["act_min"]
    grow = snap(max(0.0, need - (act[2] - act[0])) / 2, "up")
    tx0, tx1 = act[0] - grow, act[2] + grow
    d.box("Activ", tx0, h - hw, tx1, h + hw)
    c0, c1 = cont_row(d, h, tx0, tx1)
    d.pin("Metal1", "VDD", *ring_draw._metal_over(d, c0, c1, h))
    nw_c, nw_e = kit.rule("NW_c1"), kit.rule("NW_e1")
    d.box("NWell", min(act[0] - nw_c, tx0 - nw_e), act[1] - nw_c, max(act[2] + nw_c, tx1 + nw_e),
          h + hw + nw_e)


def draw_tap(d, t, kind, length):
    """A tie of the template's tie width from x = 0 to length, centred on y = 0."""
    hw = t.body.tie_width / 2
    if kind == "nwell":
        # kw.prims.ntie centres it on the VDD edge and puts its contacts on site centres: start it
        # where the first site's contact just fits, then move it to the origin.
        s = snap(t.grid.site / 2 - geom.cont_size() / 2 - kit.rule("Cnt_c"))
        prims.ntie(d, t, s, s + length)
        d.cell.transform(db.Trans(-to_dbu(s), -to_dbu(t.height)))
    elif kind == "iso":
        prims.draw_body_tie(d, t, 0.0, length, -hw, hw)
    else:
        prims.ptie_sub(d, t, 0.0, length, 0.0)
    cont = d.region("Cont")
    if cont.is_empty():
        raise ValueError(f"kw_tap: no contact fits a tie of length {limits.um(length)}")
    # Metal1 over the contacts (ntie and ptie_sub draw none), M1.c1 at the ends, M1.d in area
    c0, cy0, c1, cy1 = _box_um(cont.bbox())
    x0, y0, x1, y1 = ring_draw._metal_over(d, c0, c1, (cy0 + cy1) / 2)
    d.box("Metal1", x0, y0, x1, y1)
    act = _box_um(d.region("Activ").bbox())
    if kind != "nwell":
        # pSD at least pSD.k in area (ptie_sub does not grow it), grown in y about the tie
        psd = _box_um(d.region("pSD").bbox())
        need = kit.rule("pSD_k")
        wx = psd[2] - psd[0]
        if wx * (psd[3] - psd[1]) < need:
            hy = snap(need / wx / 2, "up")
            d.box("pSD", psd[0], -hy, psd[2], hy)
    else:
        e1 = kit.rule("NW_e1")
        d.box("NWell", act[0] - e1, act[1] - e1, act[2] + e1, act[3] + e1)
    _cover_tgo(d, kit.rule("TGO_a"))


PCELLS = (IsoNmos, HvPmos, IsoRing, Tap)


class KWLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = DESCRIPTION
        self.layout().dbu = geom.DBU
        for cls in PCELLS:
            self.layout().register_pcell(cls.NAME, cls())
        self.register(LIB_NAME)


def register():
    """Creates and registers the library KW, once; later calls return the same library."""
    global _LIB
    if _LIB is None:
        existing = db.Library.library_by_name(LIB_NAME)
        if existing is not None and all(existing.layout().pcell_declaration(c.NAME) is not None
                                        for c in PCELLS):
            _LIB = existing
        else:
            _LIB = KWLibrary()
    return _LIB
