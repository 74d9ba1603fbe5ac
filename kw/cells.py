import importlib.util
import os

import klayout.db as db

from kw import geom, prims

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS_DIR = os.path.join(ROOT, "cells")

# Row cells built so far, in the order the batches place them; the tap closes every run.
ROW_CELLS = ["kw_inv_1", "kw_nand2_1", "kw_srlatch"]
TAP = "kw_tap_iso"
# The block's only filler: one site of the row's frame, so that a run stays one p-well across a gap.
FILL = "kw_fill_1"
# Blocks: LEF CLASS BLOCK, their own ring, no DigiBnd; each is a DRC batch of its own.
BLOCKS = ["kw_icmp3", "kw_isteer"]
ALL = ROW_CELLS + [TAP, FILL] + BLOCKS

BASE_LAYERS = ("Activ", "Cont", "Metal1", "NWell", "nBuLay", "ThickGateOx", "prBoundary")


class CellError(ValueError):
    """A cell name or a cell's source is wrong."""


def module(name):
    """Loads cells/CELL/CELL.py. It defines SITES (a count, or a function of the template), PINS
    (the LEF's port order, also the schematic's) and draw(d, t, width); LAYERS (kit layers the
    layout must hold beyond BASE_LAYERS) and FRAME (arguments of prims.frame) are optional.
    A block defines BANDS (its NMOS and PMOS band heights) in place of SITES, and draw(d, t),
    which draws the frame too and returns the width."""
    if name not in ALL:
        raise CellError(f"unknown cell {name!r}; cells: {', '.join(ALL)}")
    path = os.path.join(CELLS_DIR, name, f"{name}.py")
    if not os.path.isfile(path):
        raise CellError(f"cell {name}: source {path} is missing")
    spec = importlib.util.spec_from_file_location(f"kw_cell_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    for attr in ("BANDS" if name in BLOCKS else "SITES", "PINS", "draw"):
        if not hasattr(mod, attr):
            raise CellError(f"cell {name}: {path} defines no {attr}")
    return mod


def _device_lines(name, path=None):
    """(instance, (drain, gate, source), model, parameters) for every device line of the schematic,
    cells/CELL/CELL.spice unless path is given; an unreadable file or line is an error."""
    import re
    path = path or os.path.join(CELLS_DIR, name, f"{name}.spice")
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as e:
        raise CellError(f"cell {name}: schematic {path} cannot be read: {e}") from None
    for ln in text.splitlines():
        if not ln.strip() or ln.lstrip()[0] in "*.":
            continue
        m = re.match(r"\s*(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_hv_[np]mos)\s+(.*)$", ln)
        if not m:
            raise CellError(f"cell {name}: schematic line not read: {ln.strip()}")
        yield m.group(1), (m.group(2), m.group(3), m.group(4)), m.group(5), dict(re.findall(r"(\w+)=(\S+)", m.group(6)))


def devices(name, path=None):
    """The schematic's devices, cells/CELL/CELL.spice unless path is given: {instance: (model, w,
    l, ng)}, w and l in um, w the total width over ng fingers. The layout takes its device sizes
    from here, the source of truth; an unreadable line is an error."""
    out = {}
    for inst, _, model, kv in _device_lines(name, path):
        try:
            w, l = (float(kv[k].rstrip("u")) for k in ("w", "l"))
        except (KeyError, ValueError):
            raise CellError(f"cell {name}: schematic device {inst} has no w and l in um") from None
        try:
            ng = int(kv.get("ng", "1"))
        except ValueError:
            raise CellError(f"cell {name}: schematic device {inst} has ng = {kv['ng']!r}, "
                            f"not a whole number") from None
        if ng < 1:
            raise CellError(f"cell {name}: schematic device {inst} has ng = {ng}")
        out[inst] = (model, w, l, ng)
    return out


def terminals(name, path=None):
    """Drain, gate and source of every device of the schematic: {instance: (d, g, s)}."""
    return {inst: nodes for inst, nodes, _, _ in _device_lines(name, path)}


def draw_cell(layout, name, t):
    """Draws one cell into layout (a new top cell of that name) and returns it, flat and merged."""
    mod = module(name)
    cell = layout.create_cell(name)
    d = geom.Drawer(layout, cell)
    if name in BLOCKS:
        return _draw_block(layout, cell, d, mod, t)
    width = t.width(mod.SITES(t) if callable(mod.SITES) else mod.SITES)
    prims.frame(d, t, width, **getattr(mod, "FRAME", {}))
    mod.draw(d, t, width)
    prims.rail_pins(d, t, width)
    merge(layout, cell)
    return cell


def _draw_block(layout, cell, d, mod, t):
    """A block sits wholly inside its prBoundary: the drawing is moved so that its bounding box
    starts at (0, 0), and the prBoundary is that box."""
    from kw import stack, template
    tb = template.block(t, stack.derive(False, t.body.tie, bands=mod.BANDS))
    width = mod.draw(d, tb)
    prims.rail_pins(d, tb, width)
    merge(layout, cell)
    bnd = d.li["prBoundary"]
    cell.shapes(bnd).clear()
    box = cell.bbox()
    cell.transform(db.Trans(-box.left, -box.bottom))
    cell.shapes(bnd).insert(db.Box(0, 0, box.width(), box.height()))
    return cell


def merge(layout, cell):
    """Flattens the cell and merges every drawing layer, so that overlapping pieces of the
    primitives become one shape each (labels are kept as they are)."""
    cell.flatten(True)
    for li in layout.layer_indexes():
        shapes = cell.shapes(li)
        if shapes.is_empty():
            continue
        texts = [s.text for s in shapes.each() if s.is_text()]
        r = db.Region(shapes)
        if r.is_empty():
            continue
        r.merge()
        shapes.clear()
        shapes.insert(r)
        for tx in texts:
            shapes.insert(tx)


def expected_layers(name):
    mod = module(name)
    return tuple(BASE_LAYERS) + tuple(getattr(mod, "LAYERS", ()))


def missing_layers(layout, cell, name):
    """Kit layers the cell should hold but does not (an empty or broken build)."""
    d = geom.Drawer(layout, cell)
    return [key for key in expected_layers(name) if d.region(key).is_empty()]
