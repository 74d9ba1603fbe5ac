import argparse
import collections
import concurrent.futures
import glob
import os
import re
import shutil
import subprocess
import sys

import klayout.db as db

from kw import cells, cores, files, kit, kit_drc

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Sections every report of an own deck must hold, even when empty
DECKS = {
    "iso_ring": ("KW.ring.a", "KW.ring.b", "KW.ring.c", "KW.ring.d", "KW.body.a", "KW.body.b",
                 "KW.body.c"),
    "body_pin": ("KW.pin.a", "KW.pin.b"),
    "template": ("KW.tpl.a", "KW.tpl.b", "KW.tpl.c", "KW.tpl.d"),
}
BATCH_DECKS = ("iso_ring", "body_pin")
CELL_DECKS = ("template",)

# The kit's LVS exits 0 on a mismatch, so its verdict is read from its output and log.
LVS_MATCH = "Congratulations! Netlists match."
LVS_MISMATCH = "Netlists don't match"

# Port check conductors bottom to top, by the kit's layer names
STACK = ["Activ.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing", "Metal2.drawing",
         "Via2.drawing", "Metal3.drawing", "Via3.drawing", "Metal4.drawing", "Via4.drawing",
         "Metal5.drawing"]


class ReportError(RuntimeError):
    """An own deck's report is missing or cannot be read."""


class Row:
    """One line of the summary, with the failures behind it as (rule or reason, detail)."""

    def __init__(self, step, name, result="PASS", detail=""):
        self.step = step
        self.name = name
        self.result = result
        self.detail = detail
        self.failures = []

    def fail(self, reason, detail):
        self.failures.append((reason, detail))
        self.result = "FAIL"
        return self

    def fail_lines(self):
        return [f"FAIL {self.step} {self.name} {reason}: {detail}" for reason, detail in self.failures]


def plural(n, word, many=None):
    return f"{n} {word}" if n == 1 else f"{n} {many or word + 's'}"


def fresh(run_dir):
    """An empty run folder, so that no report of an earlier run can be read as this run's."""
    if os.path.isdir(run_dir):
        shutil.rmtree(run_dir)
    os.makedirs(run_dir)


def run_logged(cmd, log_path, cwd=None):
    proc = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, encoding="utf-8", errors="replace")
    with open(log_path, "w", encoding="utf-8") as f:
        f.write(proc.stdout)
    return proc.returncode, proc.stdout


# OWN DECK REPORTS

def read_report(path):
    """Items per category of a KLayout report database, every category listed even when empty."""
    import klayout.rdb as rdb
    if not os.path.isfile(path):
        raise ReportError(f"report {path} was not written")
    r = rdb.ReportDatabase("")
    try:
        r.load(path)
    except RuntimeError as e:
        raise ReportError(f"report {path} cannot be read: {e}") from None
    counts = {c.name(): 0 for c in r.each_category()}
    for item in r.each_item():
        name = r.category_by_id(item.category_id()).name()
        counts[name] = counts.get(name, 0) + 1
    return counts


def judge_report(path, sections, notes=()):
    """Failures of one report (unreadable, a section missing, or any item). The notes are the
    deck's printed explanations ("KW.xxx: text"), and the first one of a rule goes with its count."""
    try:
        counts = read_report(path)
    except ReportError as e:
        return [("report", str(e))]
    failures = [(s, f"report {path} lacks section {s}") for s in sections if s not in counts]
    first = {}
    for line in notes:
        rule, _, text = line.partition(": ")
        first.setdefault(rule.strip(), text.strip())
    for rule, n in counts.items():
        if n:
            note = f" ({first[rule]})" if rule in first else ""
            failures.append((rule, plural(n, "marker") + note))
    return failures


def deck_error(output, code):
    """The deck's ERROR line, or its last line when it printed none."""
    lines = [ln.strip() for ln in output.splitlines() if ln.strip()]
    for pattern in (r"^ERROR: In ", r"^ERROR"):
        for ln in lines:
            if re.match(pattern, ln):
                return ln
    return lines[-1] if lines else f"exited {code} without a message"


def own_deck(deck, gds, top, run_dir, extra):
    row = Row(deck, top)
    fresh(run_dir)
    report = os.path.abspath(os.path.join(run_dir, f"{top}.lyrdb"))
    # Every path is given absolute because the decks resolve a relative report path against the
    # layout's folder. A deck that cannot save its report still exits 0, so the report is looked for.
    cmd = ["klayout", "-b", "-r", os.path.join("rules", f"{deck}.drc"),
           "-rd", f"input={os.path.abspath(gds)}", "-rd", f"report={report}",
           "-rd", f"topcell={top}"] + extra
    code, output = run_logged(cmd, os.path.join(run_dir, f"{deck}.log"), cwd=ROOT)
    if code != 0:
        row.detail = "the deck stopped on an error"
        return row.fail("error", f"{deck}.drc exited {code}: {deck_error(output, code)}")
    notes = [ln.strip() for ln in output.splitlines() if re.match(r"KW\.\S+: ", ln.strip())]
    for reason, detail in judge_report(os.path.join(run_dir, f"{top}.lyrdb"), DECKS[deck], notes):
        row.fail(reason, detail)
    if not row.failures:
        row.detail = f"{plural(len(DECKS[deck]), 'section')}, no markers"
    return row


# KIT DRC

def kit_drc_step(gds, top, run_dir, mp):
    row = Row("kit_drc", top)
    fresh(run_dir)
    code, log = kit_drc.run(os.path.abspath(gds), top, os.path.abspath(run_dir), mp)
    try:
        found = kit_drc.markers(run_dir)
        lost = kit_drc.dropped(log)
    except kit_drc.DrcError as e:
        return row.fail("results", f"{e} (run_drc.py exited {code}, log {log})")
    counts = collections.Counter(rule for rule, _, _ in found)
    for rule, n in sorted(counts.items()):
        row.fail(rule, plural(n, "marker"))
    for line in lost:
        row.fail("results", f"a rule table is missing from the results ({line})")
    if code != 0 and not counts:
        row.fail("exit", f"run_drc.py exited {code} with no markers, log {log}")
    if not row.failures:
        names = ", ".join(os.path.basename(f) for f in kit_drc.results(run_dir))
        row.detail = f"no markers, results {names}"
    else:
        row.detail = plural(sum(counts.values()), "marker") + f" in {plural(len(counts), 'rule')}"
    return row


# KIT LVS

def lvs_verdict(text):
    """'match', 'mismatch' or None. A mismatch anywhere wins over a match."""
    if LVS_MISMATCH in text:
        return "mismatch"
    if LVS_MATCH in text:
        return "match"
    return None


def lvs_script():
    return os.path.join(kit.klayout_tech(), "lvs", "run_lvs.py")


def kit_lvs(cell, gds, spice, run_dir):
    """Runs the kit's KLayout LVS and returns the verdict (or None), the exit code and the log."""
    fresh(run_dir)
    cmd = [sys.executable, lvs_script(), f"--layout={os.path.abspath(gds)}",
           f"--netlist={os.path.abspath(spice)}", f"--run_dir={os.path.abspath(run_dir)}",
           f"--topcell={cell}", "--run_mode=deep"]
    log = os.path.join(run_dir, "run_lvs.out")
    code, output = run_logged(cmd, log, cwd=run_dir)
    text = output
    cell_log = os.path.join(run_dir, f"{cell}.log")
    if os.path.isfile(cell_log):
        with open(cell_log, encoding="utf-8", errors="replace") as f:
            text += f.read()
    return lvs_verdict(text), code, log


def lvs_row(cell, verdict, code, log):
    row = Row("kit_lvs", cell)
    if code != 0:
        return row.fail("crash", f"run_lvs.py exited {code}, log {log}")
    if verdict == "match":
        row.detail = "netlists match"
    elif verdict == "mismatch":
        row.fail("mismatch", f"netlists don't match, log {log}")
    else:
        row.fail("no verdict", f"neither a match nor a mismatch reported, log {log}")
    return row


# PORT CHECK

def subckt_ports(spice, cell):
    """Ports of the schematic's .subckt line for cell, continuation lines joined."""
    with open(spice, encoding="utf-8") as f:
        text = re.sub(r"\n\+", " ", f.read())
    for line in text.splitlines():
        m = re.match(r"\s*\.subckt\s+(\S+)(.*)$", line, re.I)
        if m and m.group(1) == cell:
            return [p for p in m.group(2).split() if "=" not in p]
    raise ReportError(f"schematic {spice} has no .subckt line for {cell}")


def layout_nets(gds, cell, layers=None):
    """Names on each net of the cell, from klayout.db's LayoutToNetlist over Activ, Cont and the
    metal stack, the MetalN.text labels attached to their metal."""
    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        raise ReportError(f"layout {gds} cannot be read: {e}") from None
    top = ly.cell(cell)
    if top is None:
        raise ReportError(f"layout {gds} holds no cell {cell}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regions = {n: l2n.make_layer(ly.layer(*kit.layer(n, layers)), n) for n in STACK}
    for r in regions.values():
        l2n.connect(r)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower], regions[upper])
    for i in range(1, 6):
        label = l2n.make_text_layer(ly.layer(*kit.layer(f"Metal{i}.text", layers)), f"Metal{i}.text")
        l2n.connect(regions[f"Metal{i}.drawing"], label)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell)
    if circuit is None:
        raise ReportError(f"no circuit extracted from {gds}")
    # KLayout joins the labels of one net with commas
    return [[n for n in net.name.split(",") if n] for net in circuit.each_net() if net.name]


def port_failures(ports, nets):
    """Every port on exactly one net, and no net with two ports."""
    if not ports:
        return [("ports", "the schematic's .subckt line names no port")]
    failures = []
    for port in ports:
        k = sum(port in names for names in nets)
        if k == 0:
            failures.append((port, "no net carries this port's label"))
        elif k > 1:
            failures.append((port, f"{k} nets carry this port's label"))
    for names in nets:
        both = sorted(set(names) & set(ports))
        if len(both) > 1:
            failures.append((",".join(both), f"one net carries {', '.join(both)}"))
    return failures


def port_check(cell, gds, spice, layers=None):
    row = Row("port_check", cell)
    try:
        ports = subckt_ports(spice, cell)
        nets = layout_nets(gds, cell, layers)
    except (ReportError, kit.KitError, OSError) as e:
        return row.fail("error", str(e))
    for reason, detail in port_failures(ports, nets):
        row.fail(reason, detail)
    if not row.failures:
        row.detail = f"{', '.join(ports)} each name one net of their own"
    return row


def lvs_step(cell, gds, spice, run_dir, layers):
    try:
        deviceless = cells.devices(cell) == {}
    except cells.CellError as e:
        return [Row("kit_lvs", cell).fail("schematic", str(e))]
    verdict, code, log = kit_lvs(cell, gds, spice, run_dir)
    if not deviceless:
        return [lvs_row(cell, verdict, code, log)]
    said = {"match": "netlists match", "mismatch": "netlists don't match"}.get(
        verdict, f"no verdict, exit {code}")
    note = Row("kit_lvs", cell, "not judged",
               f"the kit's LVS cannot judge a cell without devices (it said: {said}), "
               "so the own port check stood in")
    return [note, port_check(cell, gds, spice, layers)]


# INPUTS AND TOOLS

def tool_failures(a):
    row = Row("setup", a.build)
    if shutil.which("klayout") is None:
        row.fail("klayout", "klayout is not on PATH")
    try:
        tech = kit.klayout_tech()
    except kit.KitError as e:
        row.fail("PDK_ROOT", str(e))
    else:
        scripts = [("run_lvs.py", os.path.join(tech, "lvs", "run_lvs.py"))]
        if not a.skip_kit_drc:
            scripts.insert(0, ("run_drc.py", os.path.join(tech, "drc", "run_drc.py")))
        for name, path in scripts:
            if not os.path.isfile(path):
                row.fail(name, f"the kit's script {path} is missing")
    for deck in DECKS:
        path = os.path.join(ROOT, "rules", f"{deck}.drc")
        if not os.path.isfile(path):
            row.fail(f"{deck}.drc", f"deck {path} is missing")
    if a.layers and not os.path.isfile(a.layers):
        row.fail("layers", f"layer map {a.layers} not found")
    if a.template and not os.path.isfile(a.template):
        row.fail("template", f"template {a.template} not found")
    return row


def gds_folder(build):
    """True for a BUILD that is a build's gds folder: GDS files in it and no gds/ inside."""
    return (not os.path.isdir(os.path.join(build, "gds"))
            and bool(glob.glob(os.path.join(build, "*.gds"))))


def inside(path, folder):
    path, folder = os.path.realpath(path), os.path.realpath(folder)
    return path == folder or path.startswith(folder + os.sep)


def out_problem(out, build):
    """Why the report folder cannot be used, or None. It must be a writable folder (or one that
    can be made), and hold none of what kw.check reads: the build's gds folder, the cells, the
    decks and the template."""
    if os.path.exists(out) and not os.path.isdir(out):
        return files.folder_problem(out, "report folder")
    read = [os.path.join(build, "gds")] + [os.path.join(ROOT, n) for n in ("cells", "rules", "template")]
    for folder in read:
        if inside(out, folder) or inside(folder, out):
            return (f"report folder {out} holds or lies inside {folder}, which kw.check reads: "
                    f"give a folder of its own (default {os.path.join(build, 'check')})")
    # the gds folder can be a link to elsewhere, so the build folder itself is asked for too
    if inside(build, out):
        return (f"report folder {out} holds the build folder {build}, which kw.check reads: "
                f"give a folder of its own (default {os.path.join(build, 'check')})")
    return files.folder_problem(out, "report folder")


# SUMMARY

def summary(rows):
    head = ("step", "input", "result", "detail")
    table = [head] + [(r.step, r.name, r.result,
                       r.detail or "failed on " + ", ".join(reason for reason, _ in r.failures))
                      for r in rows]
    widths = [max(len(t[i]) for t in table) for i in range(3)]
    lines = ["  ".join(t[i].ljust(widths[i]) for i in range(3)) + "  " + t[3] for t in table]
    lines = [ln.rstrip() for ln in lines]
    fails = [ln for r in rows for ln in r.fail_lines()]
    if fails:
        lines += [""] + fails
    lines.append("kw.check: PASS" if not fails else f"kw.check: FAIL ({plural(len(fails), 'failure')})")
    return lines


def finish(rows, out):
    lines = summary(rows)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if out:
        os.makedirs(out, exist_ok=True)
        with open(os.path.join(out, "summary.txt"), "w", encoding="utf-8") as f:
            f.write(text)
    return 1 if any(r.failures for r in rows) else 0


def jobs_count(text):
    n = int(text)
    if n < 1:
        raise argparse.ArgumentTypeError(f"--jobs must be 1 or more, not {n}")
    return n


def parse_args(argv=None):
    ap = argparse.ArgumentParser(
        prog="python -m kw.check",
        usage="python -m kw.check BUILD [--skip-kit-drc] [--out DIR] [--jobs N] [--template FILE] "
              "[--layers FILE]",
        description="Checks a build: the kit's DRC (run_drc.py --no_density --density_thr=1) and "
                    "the own decks iso_ring.drc and body_pin.drc on every DRC batch BUILD/gds/batch_*.gds, the "
                    "kit's KLayout LVS of every cell against cells/CELL/CELL.spice (a cell without "
                    "devices is judged by its ports instead) and template.drc on every row cell, "
                    "the tap and the fill (a block keeps no row template). "
                    "Writes DIR/summary.txt and exits 1 on any marker, mismatch or missing report.")
    ap.add_argument("build", metavar="BUILD", help="build folder holding gds/ (normally build/)")
    ap.add_argument("--skip-kit-drc", action="store_true", help="leave out the kit's DRC")
    ap.add_argument("--out", metavar="DIR", help="report folder (default BUILD/check)")
    ap.add_argument("--jobs", metavar="N", type=jobs_count, default=cores(),
                    help="steps run at once (default the CPUs this process may run on)")
    ap.add_argument("--template", metavar="FILE", help="template for the own decks")
    ap.add_argument("--layers", metavar="FILE",
                    help="layer map (.lyp) for the own decks and the port check")
    return ap.parse_args(argv)


def main(argv=None):
    a = parse_args(argv)
    out = a.out or os.path.join(a.build, "check")
    gds_dir = os.path.join(a.build, "gds")

    setup = tool_failures(a)
    if os.path.isfile(a.build):
        setup.fail("BUILD", f"build folder {a.build} is a file, not a folder")
        out = None
    elif not os.path.isdir(a.build):
        setup.fail("BUILD", f"build folder {a.build} not found")
        out = None
    elif gds_folder(a.build):
        setup.fail("BUILD", f"{a.build} holds GDS files and no gds/ folder: give the build folder "
                            f"(build), not its gds folder")
        out = a.out if a.out and not out_problem(a.out, a.build) else None
    else:
        problem = out_problem(out, a.build)
        if problem:
            setup.fail("out", problem)
            out = None
    if setup.failures:
        setup.detail = "cannot run"
        return finish([setup], out)
    os.makedirs(out, exist_ok=True)
    stale = os.path.join(out, "summary.txt")
    if os.path.exists(stale):
        os.remove(stale)

    inputs = Row("inputs", a.build)
    batches = sorted(glob.glob(os.path.join(gds_dir, "batch_*.gds")))
    if not batches:
        inputs.fail("batches", f"no DRC batch {os.path.join(gds_dir, 'batch_*.gds')}")
    found = []
    for cell in cells.ALL:
        gds = os.path.join(gds_dir, f"{cell}.gds")
        spice = os.path.join(cells.CELLS_DIR, cell, f"{cell}.spice")
        if not os.path.isfile(gds):
            inputs.fail(cell, f"layout {gds} not found")
        elif not os.path.isfile(spice):
            inputs.fail(cell, f"schematic {spice} not found")
        else:
            found.append((cell, gds, spice))
    inputs.detail = f"{plural(len(batches), 'batch', 'batches')}, {plural(len(found), 'cell')}"

    extra = []
    if a.template:
        extra += ["-rd", f"template={os.path.abspath(a.template)}"]
    if a.layers:
        extra += ["-rd", f"layers={os.path.abspath(a.layers)}"]
    tops = [(os.path.splitext(os.path.basename(b))[0], b) for b in batches]
    mp = max(1, a.jobs // max(1, len(tops)))

    # STEPS, longest first
    work = []
    if not a.skip_kit_drc:
        for top, gds in tops:
            work.append(("kit_drc", top, kit_drc_step,
                         (gds, top, os.path.join(out, "kit_drc", top), mp)))
    for cell, gds, spice in found:
        work.append(("kit_lvs", cell, lvs_step,
                     (cell, gds, spice, os.path.join(out, "kit_lvs", cell), a.layers)))
    for deck in BATCH_DECKS:
        for top, gds in tops:
            work.append((deck, top, own_deck, (deck, gds, top, os.path.join(out, deck, top), extra)))
    for deck in CELL_DECKS:
        for cell, gds, _ in found:
            if cell in cells.BLOCKS:
                continue  # a block keeps no row template
            work.append((deck, cell, own_deck, (deck, gds, cell, os.path.join(out, deck, cell), extra)))

    rows = [inputs]
    if a.skip_kit_drc:
        rows.append(Row("kit_drc", "batches", "skipped", "--skip-kit-drc given"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futures = [ex.submit(step, *args) for _, _, step, args in work]
        for (step, name, _, _), fut in zip(work, futures):
            try:
                done = fut.result()
            except Exception as e:  # a step that cannot run fails
                done = Row(step, name).fail("crash", f"{type(e).__name__}: {e}")
            rows += done if isinstance(done, list) else [done]
    return finish(rows, out)


if __name__ == "__main__":
    sys.exit(main())
