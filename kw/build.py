import argparse
import os
import sys

# Values given by `klayout -rd NAME=VALUE` arrive as globals; keep them before any import below
# reuses a name.
_RD = {k: globals().get(k) for k in ("cells", "out", "template")}
_RD = {k: v for k, v in _RD.items() if isinstance(v, str)}

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from kw import batch, cells, kit, template  # noqa: E402
from kw.files import Staged, folder_problem  # noqa: E402
from kw.pcells import ParamError  # noqa: E402


class BuildError(RuntimeError):
    pass


def parse_cells(text):
    if text is None or text.strip() == "":
        raise BuildError("no cells named: give cells=all or a comma-separated list")
    if text.strip() == "all":
        return list(cells.ALL)
    names = [n.strip() for n in text.split(",") if n.strip()]
    for n in names:
        if n not in cells.ALL:
            raise BuildError(f"unknown cell {n!r}; cells: {', '.join(cells.ALL)}")
    return names


def out_problem(out):
    """Why the output folder cannot take a build, or None."""
    return folder_problem(out, "output folder")


def new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def build(names, out_dir, tpl_path=None):
    t = template.load(tpl_path)
    os.makedirs(out_dir, exist_ok=True)
    with Staged() as st:
        for name in names:
            ly = new_layout()
            try:
                cell = cells.draw_cell(ly, name, t)
            except (ParamError, ValueError) as e:
                raise BuildError(f"cell {name}: {e}") from None
            missing = cells.missing_layers(ly, cell, name)
            if missing:
                raise BuildError(f"cell {name} came out without layers {', '.join(missing)}")
            ly.write(st.add(os.path.join(out_dir, f"{name}.gds")))
        # the batches hold every cell by name, rebuilt together
        row_set = cells.ROW_CELLS + [cells.TAP, cells.FILL]
        ly = new_layout()
        drawn = {n: cells.draw_cell(ly, n, t) for n in row_set}
        row = [drawn[n] for n in cells.ROW_CELLS]
        batch.make(ly, "batch_rows", row, drawn[cells.TAP], t, drawn[cells.FILL])
        ly.write(st.add(os.path.join(out_dir, "batch_rows.gds")))
        ly = new_layout()
        drawn = {n: cells.draw_cell(ly, n, t) for n in cells.ROW_CELLS + [cells.TAP]}
        batch.bodies(ly, "batch_bodies", [drawn[n] for n in cells.ROW_CELLS], drawn[cells.TAP], t)
        ly.write(st.add(os.path.join(out_dir, "batch_bodies.gds")))
        ly = new_layout()
        drawn = {n: cells.draw_cell(ly, n, t) for n in row_set}
        try:
            batch.edges(ly, "batch_edges", [drawn[n] for n in cells.ROW_CELLS], drawn[cells.TAP], t,
                        drawn[cells.FILL])
        except ValueError as e:
            raise BuildError(f"batch_edges: {e}") from None
        ly.write(st.add(os.path.join(out_dir, "batch_edges.gds")))
        ly = new_layout()
        try:
            drawn = [cells.draw_cell(ly, n, t) for n in cells.BLOCKS]
        except (ParamError, ValueError) as e:
            raise BuildError(f"batch_blocks: {e}") from None
        batch.blocks(ly, "batch_blocks", drawn)
        ly.write(st.add(os.path.join(out_dir, "batch_blocks.gds")))
    for path in st.paths:
        print(f"wrote {os.path.relpath(path, ROOT)}")


def main(argv=None, cells_arg=None):
    ap = argparse.ArgumentParser(
        prog="python -m kw.build",
        description="Builds the cells into OUT/CELL.gds and the DRC batches OUT/batch_rows.gds, "
                    "OUT/batch_bodies.gds (two runs on different body nets), OUT/batch_edges.gds "
                    "(runs whose VDD edge meets no mirror) and OUT/batch_blocks.gds "
                    "(the blocks, each standing alone). "
                    "Nothing in OUT is replaced unless every cell passes.",
        epilog="Under KLayout: klayout -zz -r kw/build.py -rd cells=all [-rd out=DIR] "
               "[-rd template=FILE]")
    ap.add_argument("--cells", default=cells_arg,
                    help="all, or cell names separated by commas (kw_inv_1,kw_tap_iso)")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "gds"),
                    help="output folder (default build/gds)")
    ap.add_argument("--template", default=None,
                    help="template file (default $KW_TEMPLATE, else template/kw_template.toml)")
    a = ap.parse_args(argv)
    try:
        names = parse_cells(a.cells)
        kit.kit_root()
        problem = out_problem(a.out)
        if problem:
            raise BuildError(problem)
        build(names, a.out, a.template)
    except (BuildError, template.TemplateError, cells.CellError, kit.KitError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    except OSError as e:
        print(f"error: cannot write the build: {e}", file=sys.stderr)
        return 1
    return 0


def _klayout_entry():
    """Under `klayout -zz -r kw/build.py -rd cells=...`, KLayout sets the global `cells`."""
    argv = ["--out", _RD["out"]] if "out" in _RD else []
    if "template" in _RD:
        argv += ["--template", _RD["template"]]
    rc = main(argv, cells_arg=_RD.get("cells", ""))
    sys.stdout.flush()
    sys.stderr.flush()
    if rc:
        os._exit(rc)


if "cells" in _RD:
    _klayout_entry()
elif __name__ == "__main__":
    sys.exit(main())
