import argparse
import concurrent.futures
import datetime
import json
import math
import os
import subprocess
import sys

import klayout.db as db

from kw import batch, cells, geom, kit, kit_drc, prims, stack, study, template
from kw.geom import cont_column, cont_row, snap

# Gates left to right, and the joint between two neighbours: "c" a contacted diffusion, "s" an
# uncontacted series diffusion, "b" a break in the Activ (two diffusion ends and Act.b).
# Terminals, for reading: NMOS and PMOS nets between the gates.
SKETCHES = {
    "kw_inv_1": {
        "n": (["A"], []), "p": (["A"], []),
        "nets_n": "VSS A Y", "nets_p": "VDD A Y",
    },
    "kw_nand2_1": {
        "n": (["A", "B"], ["s"]), "p": (["A", "B"], ["c"]),
        "nets_n": "VSS A (n1) B Y", "nets_p": "VDD A Y B VDD",
    },
    # Y = NOR(A&B, NOR(A, B)): NOR2 giving N1, then AOI21 with C = N1.
    "kw_xor2_1": {
        "n": (["A", "B", "C", "A", "B"], ["c", "c", "c", "s"]),
        "p": (["A", "B", "C", "A", "B"], ["s", "b", "c", "c"]),
        "nets_n": "VSS A N1 B VSS C Y A (m) B VSS",
        "nets_p": "VDD A (p1) B N1 | Y C q A VDD B q",
    },
    # Four fingers in parallel, sources and drains shared: one poly column per NMOS/PMOS finger pair.
    "kw_inv_4": {
        "n": (["A", "A", "A", "A"], ["c", "c", "c"]),
        "p": (["A", "A", "A", "A"], ["c", "c", "c"]),
        "nets_n": "VSS A Y A VSS A Y A VSS", "nets_p": "VDD A Y A VDD A Y A VDD",
    },
    # An inverter of one finger (A to X) driving one of two fingers (X to Y), the rail diffusion
    # between the two shared: a chain of three gates with contacted joints.
    "kw_buf_2": {
        "n": (["A", "X", "X"], ["c", "c"]), "p": (["A", "X", "X"], ["c", "c"]),
        "nets_n": "X A VSS X Y X VSS", "nets_p": "X A VDD X Y X VDD",
    },
}
ORDER = ["kw_inv_1", "kw_nand2_1", "kw_xor2_1", "kw_inv_4", "kw_buf_2"]
# The sketches whose summed area decides the study. The architecture names kw_inv_1, kw_nand2_1
# and kw_xor2_1; over those three the strip tie is 1.3 % smaller, over all five (kw_inv_4 and
# kw_buf_2 added, two more row cells of the architecture's list) the tie beside the NMOS is 3.5 %
# smaller. The remaining row cells are all wider than the width where the two cross, so the study
# decides on every sketch (the template study, section "The choice").
CHOICE_SET = tuple(ORDER)
DRC_PARALLEL = 2   # DRC runs at once
DRC_MP = 2         # --mp of each run


def joint_min(kind):
    if kind == "c":
        return geom.diff_shared()
    if kind == "s":
        return geom.diff_series()
    if kind == "b":
        return 2 * geom.diff_end() + kit.rule("Act_b")
    raise ValueError(f"unknown joint {kind!r}")


def band_widths(t):
    return (round(t.bands.nmos_top - t.bands.nmos_bottom, 3),
            round(t.bands.pmos_top - t.bands.pmos_bottom, 3))


def plan(t, name):
    """Positions and width of one sketch, without drawing: gate column centres, the NMOS and PMOS
    Activ ends, and the width in whole sites."""
    spec = SKETCHES[name]
    (gn, jn), (gp, jp) = spec["n"], spec["p"]
    if len(gn) != len(gp):
        raise ValueError(f"{name}: NMOS and PMOS rows need the same number of gate columns")
    ln, lp = t.devices.l_nmos, t.devices.l_pmos
    de = geom.diff_end()
    pitches = [snap(max(ln + joint_min(a), lp + joint_min(b)), "up") for a, b in zip(jn, jp)]
    rel = [0.0]
    for p in pitches:
        rel.append(round(rel[-1] + p, 6))
    if t.body.tie == "beside":
        n_left = prims.tie_beside_room(t)[3]
    else:
        n_left = t.devices.edge_n
    p_left = t.devices.edge_p
    c0 = snap(max(n_left + de + ln / 2, p_left + de + lp / 2), "up")
    centres = [round(c0 + r, 6) for r in rel]
    n_x = (round(centres[0] - ln / 2 - de, 6), round(centres[-1] + ln / 2 + de, 6))
    p_x = (round(centres[0] - lp / 2 - de, 6), round(centres[-1] + lp / 2 + de, 6))
    need = max(n_x[1] + t.devices.edge_n, p_x[1] + t.devices.edge_p)
    sites = int(math.ceil(need / t.grid.site - 1e-9))
    return {"centres": centres, "n_x": n_x, "p_x": p_x, "need": round(need, 3), "sites": sites,
            "width": t.width(sites)}


def _row(d, t, joints, centres, l, y0, y1):
    """One Activ row of gates at the given centres: Activ pieces, contact columns with Metal1.
    Returns the Activ pieces."""
    de = geom.diff_end()
    a = geom.cont_size()
    cc, cf = kit.rule("Cnt_c"), kit.rule("Cnt_f")
    pieces, conts = [], []
    xs = centres[0] - l / 2 - de
    conts.append(xs + cc + a / 2)
    for i, j in enumerate(joints):
        gr, gl = centres[i] + l / 2, centres[i + 1] - l / 2
        if j == "c":
            conts.append(snap((gr + gl) / 2))
        elif j == "b":
            pieces.append((xs, gr + de))
            conts += [gr + cf + a / 2, gl - cf - a / 2]
            xs = gl - de
    xe = centres[-1] + l / 2 + de
    conts.append(xe - cc - a / 2)
    pieces.append((xs, xe))
    for x0, x1 in pieces:
        d.box("Activ", x0, y0, x1, y1)
    for xc in conts:
        cont_column(d, xc, y0, y1)
        prims.sd_metal(d, xc, y0, y1)
    return pieces


def strip_tie(d, t, width):
    """The strip body tie: P+ Activ from edge_n to width - edge_n, contacts in one row with Metal1
    over them, pSD over it across the whole cell (pSD.c1 above and below) so that abutted cells
    merge it."""
    yc = t.body.track_y
    hw = t.body.tie_width / 2
    e = t.devices.edge_n
    d.box("Activ", e, yc - hw, width - e, yc + hw)
    c1 = kit.rule("pSD_c1")
    d.box("pSD", 0, yc - hw - c1, width, yc + hw + c1)
    x0, x1 = cont_row(d, yc, e, width - e)
    m = kit.rule("M1_c1")
    a = geom.cont_size() / 2
    d.box("Metal1", x0 - m, yc - a, x1 + m, yc + a)


def draw_sketch(layout, name, t, cell_name=None):
    """Draws the sketch of one cell as a new top cell (flat, merged); returns (cell, plan).

    A sketch holds only what sets a cell's size (devices filling the template's bands, their
    contacts and Metal1, gate contacts, the body tie and the row's frame) and no signal wiring."""
    pl = plan(t, name)
    spec = SKETCHES[name]
    cell = layout.create_cell(cell_name or f"{name}_sketch")
    d = geom.Drawer(layout, cell)
    width = pl["width"]
    prims.frame(d, t, width)
    wn, wp = band_widths(t)
    ln, lp = t.devices.l_nmos, t.devices.l_pmos
    nb, nt = t.bands.nmos_bottom, t.bands.nmos_top
    pb, pt = t.bands.pmos_bottom, t.bands.pmos_top
    if t.body.tie == "beside":
        a0, a1, _, _ = prims.tie_beside_room(t)
        prims.draw_body_tie(d, t, a0, a1, nb, nb + max(wn, t.body.tie_width))
    else:
        strip_tie(d, t, width)
    _row(d, t, spec["n"][1], pl["centres"], ln, nb, nt)
    pieces = _row(d, t, spec["p"][1], pl["centres"], lp, pb, pt)
    endcap = kit.rule("Gat_c")
    gy = t.bands.gate_y
    for xc in pl["centres"]:
        d.box("GatPoly", xc - ln / 2, nb - endcap, xc + ln / 2, max(gy, nt + endcap))
        d.box("GatPoly", xc - lp / 2, min(gy, pb - endcap), xc + lp / 2, pt + endcap)
        prims.gate_contact(d, t, xc)
    # pSD and NWell over the PMOS row as prims.hv_pmos draws them: pSD past the Activ's ends by
    # pSD.i1, NWell by NW.c1 (or its DigiBnd value) and at least as far as the pSD
    ps = kit.rule("pSD_i1")
    nwc = max(ps, stack.rules_for(t.cell.digibnd)["nw_c"][0])
    x0, x1 = pieces[0][0], pieces[-1][1]
    d.box("pSD", x0 - ps, t.bands.psd_bottom, x1 + ps, t.bands.psd_top)
    d.box("NWell", x0 - nwc, t.bands.nwell_bottom, x1 + nwc, t.bands.nwell_top)
    prims.ntie(d, t, 0.0, width)
    prims.rail_pins(d, t, width)
    cells.merge(layout, cell)
    return cell, pl


def build_batch(t, path):
    """OUT/VARIANT/batch.gds: top cell `batch`, all sketches in one run of two flipped rows,
    then each sketch alone between two kw_tap_iso in two flipped rows. Returns the plans."""
    ly = db.Layout()
    ly.dbu = 0.001
    tap = cells.draw_cell(ly, cells.TAP, t)
    drawn, plans = [], {}
    for name in ORDER:
        c, pl = draw_sketch(ly, name, t)
        drawn.append(c)
        plans[name] = pl
    top = ly.create_cell("batch")
    pitch = 4 * t.height + 6.0
    y = 0.0
    batch.rows_pair(ly, top, drawn, tap, t, 0.0, y)
    for c in drawn:
        y += pitch
        batch.rows_pair(ly, top, [c], tap, t, 0.0, y)
    ly.write(path)
    return plans


def placements(gds):
    """(cell name, prBoundary box in um) of every instance in the batch's top cell."""
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell("batch")
    out = []
    for inst in top.each_inst():
        c = inst.cell
        lay, dt = kit.layer("prBoundary.boundary")
        b = db.Region(c.begin_shapes_rec(ly.find_layer(lay, dt))).bbox().to_dtype(ly.dbu)
        out.append((c.name, b.transformed(inst.dcplx_trans)))
    return out


def read_markers(run_dir, gds=None):
    """Markers per rule, and per rule and cell, from the run's results (kw.kit_drc.markers). A
    marker that the deck reports in the top cell is given to the cells whose outline holds its
    centre. Raises if there is no database."""
    found = kit_drc.markers(run_dir)
    where = placements(gds) if gds else []
    counts, by_cell = {}, {}
    for name, cell, b in found:
        counts[name] = counts.get(name, 0) + 1
        cell = cell.split(":")[0]
        if cell == "batch" and b is not None:
            c = b.center()
            hit = sorted({n for n, box in where if box.enlarged(0.001, 0.001).contains(c)})
            cell = "/".join(hit) or "batch"
        key = f"{name} in {cell}"
        by_cell[key] = by_cell.get(key, 0) + 1
    return dict(sorted(counts.items())), dict(sorted(by_cell.items()))


def run_drc(variant, gds, run_dir):
    returncode, log = kit_drc.run(gds, "batch", run_dir, DRC_MP)
    lost = kit_drc.dropped(log)
    if lost:
        raise RuntimeError(f"{variant}: a rule table is missing from the kit's DRC results ({lost[0]})")
    markers, by_cell = read_markers(run_dir, gds)
    if returncode != 0 and not markers:
        raise RuntimeError(f"{variant}: the kit's DRC exited {returncode} with no markers; see {log}")
    return markers, by_cell


def source_state(path):
    """The committed state of a source file: 'COMMIT' when it matches HEAD, 'COMMIT + changes'
    when the work tree differs, or 'unknown' outside git."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        head = subprocess.run(["git", "-C", root, "log", "-1", "--format=%h", "--", path],
                              capture_output=True, text=True, encoding="utf-8",
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", root, "diff", "--quiet", "HEAD", "--", path]).returncode
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head}{' + changes' if dirty else ''}" if head else "not committed"


def area_sums(areas):
    """The two sums of a variant's sketch areas (name: um2): over CHOICE_SET, and over all."""
    missing = [n for n in CHOICE_SET if n not in areas]
    if missing:
        raise ValueError(f"CHOICE_SET names sketches that were not drawn: {', '.join(missing)}")
    return (round(sum(areas[n] for n in CHOICE_SET), 4), round(sum(areas.values()), 4))


def least(variants, key, clean_only):
    """The variant with the least value of `key` (among those with no DRC markers if clean_only);
    None if there is none. Ties go to the first in kw.study's order."""
    pool = [v for v, s in variants.items() if not clean_only or s["drc"] == {}]
    return min(pool, key=lambda v: variants[v][key]) if pool else None


def _override(path, sets):
    """Rewrites KEY = VALUE lines of a written template (diagnostic runs only: --set)."""
    with open(path, encoding="utf-8") as f:
        lines = f.read().split("\n")
    for item in sets:
        key, val = item.split("=", 1)
        sec, name = key.strip().split(".")
        cur, done = None, False
        for i, line in enumerate(lines):
            if line.startswith("["):
                cur = line.strip("[] ")
            elif cur == sec and line.split("=")[0].strip() == name:
                lines[i] = f"{name} = {val.strip()}"
                done = True
        if not done:
            raise ValueError(f"--set: key {key} is not in {path}")
    lines.insert(3, "# DIAGNOSTIC COPY, not kw.study's output: " + ", ".join(sets))
    with open(path, "w", encoding="utf-8") as f:
        f.write("\n".join(lines))


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python -m kw.sketch",
        description="Draws the template study's sketches (kw_inv_1, kw_nand2_1, kw_xor2_1, "
                    "kw_inv_4 and kw_buf_2) with each variant's template, places them in two "
                    "flipped rows between kw_tap_iso and checks them with the kit's DRC. Writes "
                    "OUT/VARIANT/kw_template.toml, OUT/VARIANT/batch.gds and OUT/summary.json.")
    ap.add_argument("--out", default=os.path.join("build", "study"),
                    help="output folder (default build/study)")
    ap.add_argument("--no-drc", dest="drc", action="store_false",
                    help="skip the kit's DRC (summary.json then records no markers)")
    ap.add_argument("--variants", default=",".join(study.VARIANTS),
                    help="variants separated by commas (default %(default)s)")
    ap.add_argument("--report", default=os.path.join("reports", "template_study.json"),
                    help="the committed copy of the summary (written only by a whole run with the DRC)")
    ap.add_argument("--set", action="append", default=[], metavar="SECTION.KEY=VALUE",
                    help="diagnostic: change a key of the written templates (marked in the file)")
    a = ap.parse_args(argv)
    if not a.drc:
        a.report = None  # the committed study holds DRC results; a run without them does not replace it
    names = [v.strip() for v in a.variants.split(",") if v.strip()]
    for v in names:
        if v not in study.VARIANTS:
            print(f"error: variant {v!r} is not one of {', '.join(study.VARIANTS)}", file=sys.stderr)
            return 1
    summary = {
        "generated_by": "python -m kw.sketch " + " ".join(argv if argv is not None else sys.argv[1:]),
        "date": datetime.date.today().isoformat(),
        "tap_source": "cells/kw_tap_iso/kw_tap_iso.py at "
                      + source_state("cells/kw_tap_iso/kw_tap_iso.py"),
        "stack_source": "kw/stack.py at " + source_state("kw/stack.py"),
        "prims_source": "kw/prims.py at " + source_state("kw/prims.py"),
        "sketch_source": "kw/sketch.py at " + source_state("kw/sketch.py"),
        "overrides": a.set,
        "choice_set": list(CHOICE_SET),
        "variants": {},
    }
    gds = {}
    for v in names:
        vdir = os.path.join(a.out, v)
        os.makedirs(vdir, exist_ok=True)
        tpath = os.path.join(vdir, "kw_template.toml")
        if study.main(["--variant", v, "--out", tpath]) != 0:
            return 1
        if a.set:
            _override(tpath, a.set)
        t = template.load(tpath)
        gds[v] = os.path.join(vdir, "batch.gds")
        plans = build_batch(t, gds[v])
        sk = {n: {"sites": p["sites"], "width": p["width"],
                  "area": round(p["width"] * t.height, 4), "need": p["need"]}
              for n, p in plans.items()}
        choice_sum, all_sum = area_sums({n: s["area"] for n, s in sk.items()})
        summary["variants"][v] = {
            "digibnd": t.cell.digibnd, "tie": t.body.tie, "tracks": t.cell.height_tracks,
            "height": t.height, "sketches": sk,
            "area_sum_choice_set": choice_sum, "area_sum_all": all_sum, "drc": None,
            "drc_by_cell": None,
        }
        print(f"{v}: {t.cell.height_tracks} tracks ({t.height} um); "
              + ", ".join(f"{n} {s['sites']} sites {s['area']} um2" for n, s in sk.items())
              + f"; sum over {'+'.join(CHOICE_SET)} {choice_sum} um2, over all {all_sum} um2; "
              f"wrote {gds[v]}")
    if a.drc:
        with concurrent.futures.ThreadPoolExecutor(max_workers=DRC_PARALLEL) as ex:
            futs = {v: ex.submit(run_drc, v, os.path.abspath(gds[v]),
                                 os.path.abspath(os.path.join(a.out, v, "drc"))) for v in names}
            for v in names:
                m, by_cell = futs[v].result()
                summary["variants"][v]["drc"] = m
                summary["variants"][v]["drc_by_cell"] = by_cell
                print(f"{v}: kit DRC " + (", ".join(f"{k} {n}" for k, n in by_cell.items())
                                          or "no markers"))
        var = summary["variants"]
        # least_area_clean is the study's answer: the sum over CHOICE_SET, clean variants only
        summary["least_area_clean"] = least(var, "area_sum_choice_set", True)
        summary["least_area"] = least(var, "area_sum_choice_set", False)
        summary["least_area_clean_all"] = least(var, "area_sum_all", True)
        summary["least_area_all"] = least(var, "area_sum_all", False)
        print(f"over {', '.join(CHOICE_SET)}: least summed area {summary['least_area']}, among "
              f"DRC-clean variants {summary['least_area_clean']}; over all {len(ORDER)} sketches: "
              f"{summary['least_area_all']}, among DRC-clean {summary['least_area_clean_all']}; "
              f"kw.study.CHOSEN = {study.CHOSEN}")
    paths = [os.path.join(a.out, "summary.json")]
    if a.report and not summary.get("overrides") and set(names) == set(study.VARIANTS):
        paths.append(a.report)  # the committed copy, read by tests/test_stack.py
    for path in paths:
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        with open(path, "w", encoding="utf-8") as f:
            json.dump(summary, f, indent=1)
            f.write("\n")
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
