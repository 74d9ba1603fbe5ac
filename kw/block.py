import argparse
import os
import re
import shutil
import sys

from kw import cells, kit, template
from kw.char.timing import LATCHES
from kw.files import write_texts
from kw.report import KIT_EQUIVALENT

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCK_DIR = os.path.join(ROOT, "block")
DESIGN = "kw_demo"
COPIES = 6  # chain copies, enough for several rows under the endcaps


class BlockError(ValueError):
    pass


# PINS
def pin_directions(name, path=None):
    """(inputs, outputs) of a cell's functional model, in their declared order."""
    path = path or os.path.join(cells.CELLS_DIR, name, f"{name}.v")
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as e:
        raise BlockError(f"cell {name}: functional model {path} cannot be read: {e}") from None
    found = {"input": [], "output": []}
    for kind, names in re.findall(r"^\s*(input|output)\s+([^;]+);", text, re.M):
        found[kind] += [n.strip() for n in names.split(",") if n.strip()]
    if not found["output"]:
        raise BlockError(f"cell {name}: {path} declares no output")
    return found["input"], found["output"]


# DESIGN
def check_cells(names):
    known = cells.ROW_CELLS
    for n in names:
        if n not in known:
            raise BlockError(f"unknown row cell {n!r}; row cells: {', '.join(known)}")
    if not names:
        raise BlockError("the cell list holds no row cell; row cells: " + ", ".join(known))
    return list(names)


# CELLS BESIDE THE CHAIN
# A latch's arcs start only from an input's fall (preset and clear), so it cannot pass the chain's
# edges in both senses, and OpenSTA does not time preset and clear arcs by default: each copy places
# it beside the chain, its inputs on input ports and its outputs on output ports of their own.
BESIDE = set(LATCHES)
# The kit has no SR latch, and Yosys's check (in the flow's synthesis) refuses the loop of two
# cross-coupled NAND2. So the kit's netlist holds two sg13g2_nand2_1 per latch with the loop opened:
# the set gate's second input takes the clear port where the latch closes it on Q_N.
KIT_STAND_IN = {"kw_srlatch": [("sg13g2_nand2_1", "s", {"A": "S_N", "B": "R_N", "Y": "Q"}),
                               ("sg13g2_nand2_1", "r", {"A": "R_N", "B": "Q", "Y": "Q_N"})]}


def design(names, copies=COPIES, kit_cells=False, name=DESIGN):
    """Verilog of the demonstrator: the row cells chained copies times, each cell's first input
    on the previous stage's first output, its other inputs on ports of their own and its other
    outputs on ports, so that every input is driven and every output read. The last stage's
    first output is the port out. A latch sits beside the chain in each copy, on ports of its own.
    With kit_cells the same netlist on the kit's cells of the same functions (a latch on its
    stand-in, KIT_STAND_IN)."""
    names = check_cells(names)
    if copies < 1:
        raise BlockError(f"copies = {copies}: at least one chain is needed")
    chained = [n for n in names if n not in BESIDE]
    if not chained:
        raise BlockError("the cell list holds no cell for the chain, only " + ", ".join(names))
    masters = {}
    for n in names:
        if not kit_cells:
            masters[n] = n
        elif n in KIT_STAND_IN:
            masters[n] = KIT_STAND_IN[n]
        else:
            masters[n] = KIT_EQUIVALENT.get(n)
            if masters[n] is None:
                raise BlockError(f"cell {n} has no kit cell of the same function")
    pins = {n: pin_directions(n) for n in names}

    inputs, outputs, wires, body = ["in0"], [], [], []
    prev = "in0"
    last_stage = len(names) * (copies - 1) + max(k for k, n in enumerate(names) if n not in BESIDE)
    stage = -1
    for _ in range(copies):
        for n in names:
            stage += 1
            ins, outs = pins[n]
            conns = []
            if n in BESIDE:
                for p in ins:
                    inputs.append(f"in{len(inputs)}")
                    conns.append((p, inputs[-1]))
                for p in outs:
                    outputs.append(f"n{stage}_{p.lower()}")
                    conns.append((p, outputs[-1]))
            else:
                for i, p in enumerate(ins):
                    if i > 0:
                        inputs.append(f"in{len(inputs)}")
                    conns.append((p, prev if i == 0 else inputs[-1]))
                for i, p in enumerate(outs):
                    last = stage == last_stage and i == 0
                    net = "out" if last else f"n{stage}_{p.lower()}"
                    conns.append((p, net))
                    if i == 0:
                        prev = net
                        if not last:
                            wires.append(net)
                    else:
                        outputs.append(net)
            if isinstance(masters[n], list):
                nets = dict(conns)
                for master, suffix, pin_map in masters[n]:
                    body.append(f"  (* keep *) {master} u{stage}_{n}_{suffix} "
                                f"({', '.join(f'.{p}({nets[ours]})' for p, ours in pin_map.items())});")
            else:
                body.append(f"  (* keep *) {masters[n]} u{stage}_{n} "
                            f"({', '.join(f'.{p}({net})' for p, net in conns)});")
    outputs.insert(0, "out")

    lines = ["// Generated by `python3 -m kw.block design` from the row-cell list (kw.cells.ROW_CELLS).",
             f"// Cells: {', '.join(names)}; {copies} chained copies."]
    if any(n in BESIDE for n in names):
        lines.append(f"// Beside the chain: {', '.join(n for n in names if n in BESIDE)}.")
    lines += [f"module {name} ({', '.join(inputs + outputs)});",
              f"  input {', '.join(inputs)};",
              f"  output {', '.join(outputs)};"]
    if wires:
        lines.append(f"  wire {', '.join(wires)};")
    lines += [""] + body + ["endmodule"]
    return "\n".join(lines) + "\n"


# PLATFORM
def platform_files(gds_dir):
    """{destination under the platform folder: source} for the platform copy: the kit's technology
    LEF, the project's site, LEF, Liberty and GDS, and the flow files under block/platform/."""
    kit_lef = os.path.join(kit.kit_root(), "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    if not os.environ.get("FLOW_HOME"):
        raise BlockError("FLOW_HOME is not set: the platform copy takes the flow's KLayout technology, "
                         "layer map and extraction rules from its ihp-sg13g2 platform")
    flow_platform = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2")
    row = cells.ROW_CELLS + [cells.TAP, cells.FILL]
    files = {"lef/sg13g2_tech.lef": kit_lef,
             "lef/kw_site.lef": os.path.join(ROOT, "lef", "kw_site.lef")}
    for n in row:
        files[f"lef/{n}.lef"] = os.path.join(ROOT, "lef", f"{n}.lef")
        files[f"gds/{n}.gds"] = os.path.join(gds_dir, f"{n}.gds")
        for corner in ("typ", "slow"):
            files[f"lib/{corner}/{n}.lib"] = os.path.join(ROOT, "lib", corner, f"{n}.lib")
    for f in sorted(os.listdir(os.path.join(BLOCK_DIR, "platform"))):
        files[f] = os.path.join(BLOCK_DIR, "platform", f)
    # the flow's own KLayout technology, layer map and extraction rules for the same metal stack
    for f in ("sg13g2.lyt", "sg13g2.lyp", "sg13g2.map", "rcx_patterns.rules", "setRC.tcl"):
        files[f] = os.path.join(flow_platform, f)
    return files


def tracks_text(t):
    """make_tracks.tcl from the template: every routing layer's x tracks on the cells' pin grid,
    y tracks on the row's track. The core's corner lies on a whole number of sites and tracks
    (CORE_MARGIN in block/common.mk), so the grid holds in the core too."""
    lines = ["# Generated by `python3 -m kw.block platform` from the cell template (kw_template.toml).",
             "# Routing tracks on the cells' pin grid (template rule KW.tpl.c) and the row's track."]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        lines.append(f"make_tracks {layer} -x_offset {t.pins.x_offset} -x_pitch {t.pins.x_grid} "
                     f"-y_offset 0.0 -y_pitch {t.grid.track}")
    return "\n".join(lines) + "\n"


def make_platform(out, gds_dir, tpl_path=None):
    tracks = tracks_text(template.load(tpl_path))
    files = platform_files(gds_dir)
    missing = [src for src in files.values() if not os.path.isfile(src)]
    if missing:
        raise BlockError("the platform copy needs files that are missing: " + ", ".join(
            os.path.relpath(m, ROOT) if m.startswith(ROOT) else m for m in missing))
    if os.path.isdir(out):
        shutil.rmtree(out)
    for dst, src in files.items():
        path = os.path.join(out, dst)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        shutil.copyfile(src, path)
    with open(os.path.join(out, "make_tracks.tcl"), "w", encoding="utf-8") as f:
        f.write(tracks)
    return sorted(files) + ["make_tracks.tcl"]


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python -m kw.block",
        description="The demonstrator block: its generated Verilog (every row cell, chained) and the "
                    "platform copy that OpenROAD-flow-scripts runs on (make block).")
    ap.add_argument("what", choices=["design", "platform"])
    ap.add_argument("--out", required=True, help="folder to write")
    ap.add_argument("--cells", default=",".join(cells.ROW_CELLS),
                    help="design: row cells separated by commas (default every row cell)")
    ap.add_argument("--copies", type=int, default=COPIES, help=f"design: chained copies (default {COPIES})")
    ap.add_argument("--gds", default=os.path.join(ROOT, "build", "gds"),
                    help="platform: folder of the built CELL.gds (default build/gds)")
    a = ap.parse_args(argv)
    if os.path.exists(a.out) and not os.path.isdir(a.out):
        print(f"error: --out {a.out} is a file, not a folder", file=sys.stderr)
        return 1
    try:
        if a.what == "design":
            names = [n for n in a.cells.split(",") if n]
            texts = {os.path.join(a.out, f"{DESIGN}.v"): design(names, a.copies),
                     os.path.join(a.out, f"{DESIGN}_kit.v"): design(names, a.copies, kit_cells=True,
                                                                    name=f"{DESIGN}_kit")}
            for p in write_texts(texts):
                print(f"wrote {p}")
        else:
            make_platform(a.out, a.gds)
            print(f"wrote the platform copy in {a.out}")
    except (BlockError, kit.KitError, cells.CellError, template.TemplateError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
