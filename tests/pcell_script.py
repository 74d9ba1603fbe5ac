import argparse
import os
import sys

# Values given by `klayout -rd NAME=VALUE` arrive as globals; keep them before any import below
# reuses a name.
_RD = {k: globals().get(k) for k in ("out", "case")}
_RD = {k: v for k, v in _RD.items() if isinstance(v, str)}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from kw import kit, pcells, template  # noqa: E402
from kw.geom import to_dbu  # noqa: E402
from kw.pcells.library import LIB_NAME, register  # noqa: E402

class ScriptError(Exception):
    pass


RING = {"w": "4u", "h": "3u"}
TAP_ISO = {"kind": "iso", "length": "1u"}

DEVICES = ("kw_iso_nmos", "kw_hv_pmos")

# further cases of the 'all' set: (pcell, params), each placed alone, far from the others.
# A PMOS with tie false has no NWell tie beside it, so the kit's DRC reports LU.a on it.
VARIANTS = [
    ("kw_iso_nmos", {}),
    ("kw_iso_nmos", {"l": "0.45u", "nf": "4", "ring": "full"}),
    ("kw_hv_pmos", {}),
    ("kw_hv_pmos", {"tie": "false"}),
    ("kw_hv_pmos", {"l": "0.4u", "nf": "3", "stack": "series"}),
    ("kw_iso_ring", {"w": "0.62u", "h": "0.62u"}),
    ("kw_iso_ring", {"w": "10u", "h": "2u"}),
    ("kw_tap", {"kind": "nwell", "length": "0.41u"}),
    ("kw_tap", {"kind": "nwell", "length": "2u"}),
    ("kw_tap", {"kind": "iso", "length": "0.41u"}),
    ("kw_tap", {"kind": "sub", "length": "0.41u"}),
    ("kw_tap", {"kind": "sub", "length": "3u"}),
]

# the 'limits' set: each device at a limit of its parameters, an NMOS without walls in a
# kw_iso_ring and a PMOS without its own tie under a kw_tap of kind nwell, as a row would place
# them, so that the kit's DRC judges the device and not a fragment
LIMIT_NMOS = [
    {"w": "0.3u"},
    {"w": "0.4u"},
    {"w": "0.41u"},
    {"w": "0.68u"},
    {"l": "0.45u", "w": "0.3u", "nf": "2"},
    {"l": "0.45u", "w": "0.3u", "nf": "3", "stack": "series"},
    {"l": "0.45u", "w": "0.3u", "nf": "64"},
]
# no kw_iso_ring is wide enough for the longest gate, so it stands alone in the substrate
LIMIT_NMOS_ALONE = {"l": "100u", "w": "0.3u"}
LIMIT_PMOS = [
    {"w": "0.3u"},
    {"w": "1.02u"},
    {"l": "0.4u", "w": "0.3u", "nf": "2"},
    {"l": "0.4u", "w": "0.3u", "nf": "3", "stack": "series"},
    {"l": "0.4u", "w": "0.3u", "nf": "64"},
    {"l": "100u", "w": "0.3u"},
]


def place(ly, top, name, params, x, y):
    c = ly.create_cell(name, LIB_NAME, params)
    if c is None:
        raise ScriptError(f"library {LIB_NAME} has no PCell {name}")
    if c.bbox().empty():
        raise ScriptError(f"{name} {params} came out empty")
    top.insert(db.CellInstArray(c.cell_index(), db.Trans(to_dbu(x), to_dbu(y))))
    return c


def ring_tap(ly, top, x, y):
    """The ring with its inner lower-left corner at (x, y), the iso tap centred in its hole."""
    place(ly, top, "kw_iso_ring", RING, x, y)
    w, h = 4.0, 3.0
    length = 1.0
    place(ly, top, "kw_tap", TAP_ISO, x + (w - length) / 2, y + h / 2)


def under_digibnd(ly, top, c, x, y):
    """The devices are sized for the template's DigiBnd choice. A row cell's frame draws DigiBnd
    over them, so this stands in for it."""
    if template.load().cell.digibnd:
        digibnd = ly.layer(*kit.layer("DigiBnd.drawing"))
        top.shapes(digibnd).insert(c.bbox().moved(to_dbu(x), to_dbu(y)).enlarged(to_dbu(1.0)))


def nmos_in_ring(ly, top, params, x, y):
    """kw_iso_nmos without walls at (x, y), in a kw_iso_ring whose hole clears its cell box by
    MARGIN. Returns the hole's width."""
    c = place(ly, top, "kw_iso_nmos", {**params, "ring": "shared_both"}, x, y)
    under_digibnd(ly, top, c, x, y)
    box = c.dbbox()
    w, h = round(box.width() + 2 * MARGIN, 3), round(box.height() + 2 * MARGIN, 3)
    place(ly, top, "kw_iso_ring", {"w": f"{w}u", "h": f"{h}u"},
          x + box.left - MARGIN, y + box.bottom - MARGIN)
    return w


def pmos_with_tie(ly, top, params, x, y):
    """kw_hv_pmos with tie false at (x, y) under a kw_tap of kind nwell as long as the device, on
    its VDD edge as in a row (LU.a). Returns the device's width."""
    c = place(ly, top, "kw_hv_pmos", {**params, "tie": "false"}, x, y)
    under_digibnd(ly, top, c, x, y)
    box = c.dbbox()
    tx, ty = x + box.left, y + template.load().height
    length = min(round(box.width(), 3), pcells.LENGTH_MAX)
    tie = place(ly, top, "kw_tap", {"kind": "nwell", "length": f"{length}u"}, tx, ty)
    # one ThickGateOx over both, as a row's frame draws it, to avoid a notch (TGO.f) between them
    both = c.bbox().moved(to_dbu(x), to_dbu(y)) + tie.bbox().moved(to_dbu(tx), to_dbu(ty))
    top.shapes(ly.layer(*kit.layer("ThickGateOx.drawing"))).insert(both)
    return box.width()


MARGIN = 1.5  # um from a device's cell box to its ring's hole
GAP = 8.0  # um between two rings, more than NBL.c


def make(case):
    register()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    ring_tap(ly, top, 0.0, 0.0)
    if case == "all":
        x = 12.0
        for name, params in VARIANTS:
            c = place(ly, top, name, params, x, 0.0)
            if name in DEVICES:
                under_digibnd(ly, top, c, x, 0.0)
            x += 16.0
    elif case == "limits":
        x = 12.0
        for params in LIMIT_NMOS:
            x += nmos_in_ring(ly, top, params, x, 0.0) + GAP
        c = place(ly, top, "kw_iso_nmos", LIMIT_NMOS_ALONE, x, 0.0)
        under_digibnd(ly, top, c, x, 0.0)
        x = 12.0
        for params in LIMIT_PMOS:
            x += pmos_with_tie(ly, top, params, x, 10.0) + GAP
    elif case != "ring_tap":
        raise ScriptError(f"unknown case {case!r}; cases: ring_tap, all, limits")
    return ly


def main(argv=None, out=None, case=None):
    ap = argparse.ArgumentParser(
        prog="tests/pcell_script.py",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Writes a GDS of PCells from the library KW (top cell TOP) for the kit's DRC.\n"
                    "Exits 1 if a PCell comes out empty (a refused parameter or a broken drawing).",
        epilog="Under KLayout:\n"
               "  klayout -zz -r tests/pcell_script.py -rd out=FILE.gds [-rd case=all]\n"
               "Then, for instance:\n"
               "  python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py "
               "--path=FILE.gds --topcell=TOP --run_dir=DIR --no_density --mp=2")
    ap.add_argument("--out", default=out, help="GDS file to write")
    ap.add_argument("--case", default=case or "ring_tap",
                    help="ring_tap (the default) is one kw_iso_ring of inner 4u x 3u with a kw_tap "
                         "of kind iso in its hole. all adds each primitive with its defaults and a "
                         "few variants, the devices under DigiBnd when the template's rows carry it. "
                         "limits adds the devices at the limits of w, l and nf, each NMOS in its "
                         "own ring and each PMOS beside an N+ tie, which the kit's DRC passes.")
    a = ap.parse_args(argv)
    if not a.out:
        print("error: no output file given (-rd out=FILE.gds or --out FILE.gds)", file=sys.stderr)
        return 1
    try:
        ly = make(a.case)
    except ScriptError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    ly.write(a.out)
    print(f"wrote {a.out}")
    return 0


if "out" in _RD or "case" in _RD:
    rc = main([], out=_RD.get("out"), case=_RD.get("case"))
    sys.stdout.flush()
    if rc:
        os._exit(rc)
elif __name__ == "__main__":
    sys.exit(main())
