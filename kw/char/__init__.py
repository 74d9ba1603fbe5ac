import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from kw import cells, cores, kit, kpex
from kw.char.liberty import library, liberty_text
from kw.char.sessions import GDS, corners, extract, leakage, pick_corners, simulate, subckt_ports
from kw.char.latch import boundary, latch_width
from kw.char.timing import (COMMAND, LATCHES, POINT, ROOT, CharError, arc_values, arcs, capacitances, is_latch,
                            latch_capacitances, latch_leak_states, latch_logic, latch_tables, logic, plan,
                            plan_latch, release_energy, tables)
from kw.char.verilog import verilog_text
from kw.files import folder_problem, write_texts

# the names that the tests and the other modules use
from kw.char.liberty import liberty_function, table_value
from kw.char.sessions import SETTLE_TRIES, crossing, measure, read_figures, read_table, settled
from kw.char.timing import (LOADS_PF, SLEWS_NS, LatchInfo, arc_keys, latch_arcs, midpoints, parse_expr,
                            states, table_problem, worst)

# COMMAND

CHARACTERISED = cells.ROW_CELLS + [cells.TAP, cells.FILL]


def pick_cells(names):
    names = names or list(CHARACTERISED)
    for n in names:
        if n in cells.BLOCKS:
            raise CharError(f"{n} is a block, judged by its benches; kw.char characterises the row "
                            f"cells and the tap ({', '.join(CHARACTERISED)})")
        if n not in CHARACTERISED:
            raise CharError(f"unknown cell {n!r}; cells: {', '.join(CHARACTERISED)}")
    return names


def lef_area(path, cell):
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as e:
        raise CharError(f"cell {cell}: LEF {path} cannot be read: {e}") from None
    m = re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text)
    if not m:
        raise CharError(f"cell {cell}: {path} has no SIZE")
    return float(m.group(1)) * float(m.group(2))


def cell_logic(name):
    """A cell's info for kw.char: a LatchInfo for a latch, (inputs, outputs, trees, arcs) for a
    combinational cell, None for a cell without logic."""
    if name in LATCHES:
        return latch_logic(name)
    inputs, outputs, trees = logic(name)
    return (inputs, outputs, trees, arcs(inputs, trees)) if outputs else None


def plan_cell(corner, name, netlist, ports, info, workdir, only=None):
    if is_latch(info):
        return plan_latch(corner, name, netlist, ports, info, workdir, only=only)
    return plan(corner, name, netlist, ports, info, workdir, only=only)


def pulse_widths(chosen, names, infos, netlists, ports, jobs, work):
    """{(corner, cell, pin): (found boundaries, stated widths)} in ns for each latch input, one of
    each per input transition of SLEWS_NS; at each transition every input of a latch states the
    width of the worse one."""
    searches = [(corner, n, pin, slew) for corner in chosen for n in names if is_latch(infos[n])
                for pin in infos[n].inputs for slew in SLEWS_NS]

    def one(job):
        corner, n, pin, slew = job
        return boundary(corner, n, netlists[n], ports[n], infos[n].latch, pin, os.path.join(work, "pulse"),
                        slew)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(zip([(c["name"], n, pin, slew) for c, n, pin, slew in searches], pool.map(one, searches)))
    out = {}
    for corner in chosen:
        for n in names:
            if not is_latch(infos[n]):
                continue
            widths = [latch_width({pin: found[(corner["name"], n, pin, slew)] for pin in infos[n].inputs})
                      for slew in SLEWS_NS]
            for pin in infos[n].inputs:
                out[(corner["name"], n, pin)] = ([found[(corner["name"], n, pin, slew)] for slew in SLEWS_NS],
                                                 widths)
    return out


def characterise(names, chosen, jobs, work, lef_dir):
    """({corner: {cell: library group}}, the cells' logic, {(corner, cell): seconds of ngspice's
    transient runs}, every measurement, {cell: netlist}, the latches' pulse widths) for every cell
    at every chosen corner."""
    netlists = extract(names, os.path.join(ROOT, "build", "extracted"), os.path.join(work, "extract"), jobs)
    infos, ports = {}, {}
    for n in names:
        infos[n] = cell_logic(n)
        inputs, outputs = (infos[n][0], infos[n][1]) if infos[n] else ([], [])
        ports[n] = subckt_ports(netlists[n], n)
        for p in inputs + outputs:
            if p not in ports[n]:
                raise CharError(f"cell {n}: pin {p} of the functional model is not a port of {netlists[n]}")
    sessions, leak_jobs = [], []
    for corner in chosen:
        for n in names:
            if infos[n] is None:
                continue
            sessions += plan_cell(corner, n, netlists[n], ports[n], infos[n], work)
            leak_jobs.append((corner, n))
    leak_keys = [(corner["name"], n) for corner, n in leak_jobs]
    seconds = {}
    found = simulate(sessions, jobs, seconds)
    pulses = pulse_widths(chosen, names, infos, netlists, ports, jobs, work)

    def leak(job):
        corner, n = job
        info = infos[n]
        return leakage(corner, n, netlists[n], ports[n], info[0],
                       os.path.join(work, corner["name"], n, "leakage"),
                       latch_leak_states(info) if is_latch(info) else None)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        leaks = dict(zip(leak_keys, pool.map(leak, leak_jobs)))
    out = {}
    for corner in chosen:
        out[corner["name"]] = {}
        for n in names:
            area = lef_area(os.path.join(lef_dir, f"{n}.lef"), n)
            info = infos[n]
            if info is None:
                out[corner["name"]][n] = library(corner, n, area)
                continue
            mine = {k[1:]: v for k, v in found.items() if k[0] == (corner["name"], n)}
            if is_latch(info):
                latch = {"release": release_energy(info, mine),
                         "pulse": {pin: pulses[(corner["name"], n, pin)][1] for pin in info.inputs}}
                out[corner["name"]][n] = library(corner, n, area, info, latch_tables(info, mine),
                                                latch_capacitances(info, mine), leaks[(corner["name"], n)],
                                                latch)
                continue
            out[corner["name"]][n] = library(corner, n, area, info, tables(info, mine),
                                            capacitances(info, mine), leaks[(corner["name"], n)])
    return out, infos, seconds, found, netlists, pulses


# SECOND EXTRACTION

def second_extraction(names, chosen, jobs, work, infos, found, netlists):
    """klayout-pex's netlist of every cell, checked against its schematic, and the arcs at POINT on
    it. Returns rows (corner, cell, pin, output, output rising, Magic's delay, klayout-pex's delay)
    in seconds, and {cell: (Magic's wiring capacitance, klayout-pex's)} in fF."""
    def one(name):
        try:
            return kpex.netlist(name, os.path.join(GDS, f"{name}.gds"),
                                os.path.join(cells.CELLS_DIR, name, f"{name}.spice"),
                                os.path.join(work, "kpex", name))
        except kpex.KpexError as e:
            raise CharError(f"klayout-pex: {e}") from None

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        paths = dict(zip(names, pool.map(one, names)))
    wiring = {n: (kpex.wiring_capacitance(netlists[n]), kpex.wiring_capacitance(paths[n])) for n in names}
    sessions = []
    for corner in chosen:
        for n in names:
            if infos[n] is not None:
                sessions += plan_cell(corner, n, paths[n], subckt_ports(paths[n], n), infos[n],
                                      os.path.join(work, "kpex-arcs"), only=[POINT])
    second = simulate(sessions, jobs)
    rows = []
    for corner in chosen:
        for n in names:
            if infos[n] is None:
                continue
            key = (corner["name"], n)
            magic = arc_values(infos[n], {k[1:]: v for k, v in found.items() if k[0] == key}, "delay", POINT)
            other = arc_values(infos[n], {k[1:]: v for k, v in second.items() if k[0] == key}, "delay", POINT)
            rows += [(corner["name"], n, *arc, delay, other[arc]) for arc, delay in magic.items()]
    return rows, wiring


# FIGURES BETWEEN THE NODES

def arc_figures(chosen, name, points, jobs, work):
    """{(corner, pin, output, output rising, slew, load): (delay, output slew)} in ns of every arc of
    a cell at the given (slew ns, load pF) points, with kw.char's own stimulus on the netlist that
    it characterised (build/extracted)."""
    info = cell_logic(name)
    if info is None:
        raise CharError(f"cell {name} has no arc")
    netlist = os.path.join(ROOT, "build", "extracted", f"{name}.spice")
    if not os.path.isfile(netlist):
        raise CharError(f"cell {name}: {netlist} is missing (python3 -m kw.char writes it)")
    ports = subckt_ports(netlist, name)
    sessions = [s for corner in chosen for s in plan_cell(corner, name, netlist, ports, info, work, only=points)]
    found = simulate(sessions, jobs)
    out = {}
    for corner in chosen:
        mine = {k[1:]: v for k, v in found.items() if k[0] == (corner["name"], name)}
        for point in points:
            delays = arc_values(info, mine, "delay", point)
            slews = arc_values(info, mine, "slew", point)
            for arc, delay in delays.items():
                out[(corner["name"], *arc, *point)] = (delay * 1e9, slews[arc] * 1e9)
    return out


def extraction_text(rows, wiring, chosen):
    lines = [f"Generated by `{COMMAND}` from the cells' layouts. Do not edit.", "",
             "# Two extractions of the same cells", "",
             "The Liberty of lib/ is characterised on the netlist of `signoff extract` (Magic, "
             "capacitance only), because that is the netlist which signoff's arcs check simulates "
             "again. klayout-pex (`kpex --pdk ihp-sg13g2 --2.5D --mode CC`) extracts the same layouts a "
             "second time, and the same arcs are run on its netlists at one point of the grid, "
             f"{POINT[0]} ns input transition and {POINT[1]} pF load, each the slowest side state. "
             "Each klayout-pex netlist was checked against the schematic (devices, sizes and ports) "
             "before it was simulated.", "",
             "## Wiring capacitance", "",
             "| cell | Magic (fF) | klayout-pex (fF) | ratio |", "|---|---|---|---|"]
    for n, (magic, other) in wiring.items():
        lines.append(f"| {n} | {magic:.3f} | {other:.3f} | {other / magic:.3f} |" if magic else
                     f"| {n} | {magic:.3f} | {other:.3f} | - |")
    lines += ["", "## Delays at the point", "",
              "| cell | arc | corner | output | Magic (ps) | klayout-pex (ps) | ratio |",
              "|---|---|---|---|---|---|---|"]
    for corner, n, pin, y, rising, magic, other in rows:
        lines.append(f"| {n} | {pin} to {y} | {corner} | {'rise' if rising else 'fall'} | "
                     f"{magic * 1e12:.1f} | {other * 1e12:.1f} | {other / magic:.3f} |")
    lines += ["", "The ratio is klayout-pex's over Magic's. Corners: " +
              "; ".join(f"{c['name']} ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C)" for c in chosen) + ".", ""]
    return "\n".join(lines)


def write_views(libs, infos, chosen, out, lef_paths=(), extraction=None):
    """lib/CORNER/CELL.lib, verilog/CELL.v, the LEF files and reports/extraction.md under out, all
    or nothing."""
    texts = {}
    if extraction is not None:
        texts[os.path.join(out, "reports", "extraction.md")] = extraction
    for path in lef_paths:
        with open(path, encoding="utf-8") as f:
            texts[os.path.join(out, "lef", os.path.basename(path))] = f.read()
    for corner in chosen:
        for n, lib in libs[corner["name"]].items():
            texts[os.path.join(out, "lib", corner["name"], f"{n}.lib")] = liberty_text(corner, n, lib)
    typ = libs.get("typ")
    if typ is not None:
        for n in typ:
            texts[os.path.join(out, "verilog", f"{n}.v")] = verilog_text(n, infos[n], typ[n])
    return write_texts(texts)


def folders(out, work, chosen, every):
    """(what, folder) of every folder that a run writes, each before the folders inside it."""
    names = [c["name"] for c in chosen]
    written = [("output folder", out)]
    written += [("output folder", os.path.join(out, "lib", n)) for n in names]
    if "typ" in names:
        written.append(("output folder", os.path.join(out, "verilog")))
    written.append(("output folder", os.path.join(out, "lef")))
    if every:
        written.append(("output folder", os.path.join(out, "reports")))
    written.append(("work folder", work))
    written += [("work folder", os.path.join(work, n)) for n in ["lef", "extract"] + names]
    if every:
        written += [("work folder", os.path.join(work, n)) for n in ("kpex", "kpex-arcs")]
    written.append(("extraction folder", os.path.join(ROOT, "build", "extracted")))
    return written


def parser():
    ap = argparse.ArgumentParser(
        prog="python -m kw.char",
        description="Characterises the row cells and the tap on signoff's extraction of their layout "
                    "and writes OUT/lib/CORNER/CELL.lib (NLDM delay, transition and energy tables on "
                    "a 10 x 12 grid that holds the kit's 7 x 7, pin capacitance, leakage per input "
                    "state; a latch's preset and clear arcs and its low pulse width), OUT/verilog/CELL.v "
                    "(the functional model with specify delays from the typ Liberty), through kw.lef "
                    "OUT/lef, and OUT/reports/extraction.md (the arcs at one grid point on klayout-pex's "
                    "netlists beside Magic's; klayout-pex from `make kpex`). Corners and their models "
                    "come from the specification, the layouts from build/gds. With cells named, only "
                    "their layouts are read and only their Liberty, Verilog and LEF are written. Every "
                    "folder to be written is checked first, and on any error nothing is written.")
    ap.add_argument("--corners", default="typ,slow", help="corners of the specification (default typ,slow)")
    ap.add_argument("--jobs", type=int, default=cores(),
                    help="ngspice sessions at once, one thread each (default: every core that this "
                         "process may run on)")
    ap.add_argument("--out", default=ROOT,
                    help="folder for lib/, verilog/, lef/ and reports/ (default: the repository)")
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "char"),
                    help="run folders, one per ngspice session (default build/char)")
    ap.add_argument("cells", nargs="*", help=f"cells (default: {', '.join(CHARACTERISED)})")
    return ap


def main(argv=None):
    a = parser().parse_args(argv)
    from kw import lef, template
    try:
        if a.jobs < 1:
            raise CharError(f"--jobs {a.jobs}: at least one session must run")
        names = pick_cells(a.cells)
        chosen = pick_corners(a.corners, corners())
        every = set(names) == set(CHARACTERISED)
        for what, folder in folders(a.out, a.work, chosen, every):
            problem = folder_problem(folder, what)
            if problem:
                print(f"error: {problem}", file=sys.stderr)
                return 1
        lef_dir = os.path.join(a.work, "lef")
        lef_paths = lef.generate(list(cells.ALL) if every else names, GDS, lef_dir)
        if not every:
            lef_paths = [p for p in lef_paths if os.path.basename(p)[:-len(".lef")] in names]
        start = time.monotonic()
        libs, infos, seconds, found, netlists, pulses = characterise(names, chosen, a.jobs, a.work, lef_dir)
        extraction = None
        if every:
            rows, wiring = second_extraction(names, chosen, a.jobs, a.work, infos, found, netlists)
            extraction = extraction_text(rows, wiring, chosen)
        paths = write_views(libs, infos, chosen, a.out, lef_paths, extraction)
    except (CharError, lef.LefError, template.TemplateError, kit.KitError, cells.CellError) as e:
        for line in str(e).splitlines():
            print(f"error: {line}", file=sys.stderr)
        print("error: no Liberty or Verilog written", file=sys.stderr)
        return 1
    except OSError as e:
        print(f"error: {e}", file=sys.stderr)
        print("error: no Liberty or Verilog written", file=sys.stderr)
        return 1
    for p in paths:
        print(f"wrote {os.path.relpath(p)}")
    for (corner, n), spent in sorted(seconds.items()):
        print(f"{n} at {corner}: {spent:.1f} s of ngspice")
    for (corner, n, pin), (found, widths) in sorted(pulses.items()):
        print(f"{n} at {corner}: the shortest low pulse on {pin} that flips it, at edges of "
              f"{', '.join(f'{t:g}' for t in SLEWS_NS)} ns: {', '.join(f'{b * 1000:.1f}' for b in found)} ps; "
              f"stated {', '.join(f'{w * 1000:.0f}' for w in widths)} ps")
    if not every:
        print("only a run on every cell writes reports/extraction.md and lef/kw_site.lef")
    print(f"characterised in {time.monotonic() - start:.1f} s on {a.jobs} workers")
    return 0
