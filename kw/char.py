import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

try:
    import tomllib
except ModuleNotFoundError:  # Python 3.10
    import tomli as tomllib

from kw import cells, kit, kpex
from kw.files import write_texts
from kw.report import POINT_LOAD, POINT_TRANSITION

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMMAND = "python3 -m kw.char"
CONFIG = os.path.join("signoff", "kw.toml")
LIMITS = os.path.join("signoff", "kw.limits.toml")
KIT = "ihp-sg13g2"
GDS = os.path.join(ROOT, "build", "gds")  # the layouts that signoff/kw.toml names

# INDEX GRID
# The kit's own 7 x 7 grid, so that our tables and the kit's meet at the same points.
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
# the point of the Verilog specify delays, the pin capacitance and reports/extraction.md, which is
# also reports/compare.md's
POINT = (POINT_TRANSITION, POINT_LOAD)

# THRESHOLDS (percent of the supply)
DELAY_PCT = 50
SLEW_LOW_PCT, SLEW_HIGH_PCT = 20, 80

# SIMULATION
START_NS = 0.05           # the input edge starts here, after the operating point
SETTLE_NS = 1.0           # first guess of the settling time past the ramp ...
SETTLE_OHM = 40e3         # ... plus this resistance times the load
SETTLE_TRIES = 3          # each retry doubles the window
SETTLED_PCT = 2           # the output must end this close to its rail
STEPS = 400               # the largest time step is the window over this
POINTS_PER_SESSION = 25   # transient runs in one ngspice session


class CharError(RuntimeError):
    """A cell, corner, netlist or simulation that cannot give a sound Liberty."""


# CORNERS

def corners(limits=None):
    """{name: corner} from the specification's [[corner]] entries; a corner is a dict with name,
    process, vdd, temp, res and cap. The kit must be ihp-sg13g2."""
    path = limits or os.path.join(ROOT, LIMITS)
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except OSError as e:
        raise CharError(f"cannot read the specification {path}: {e}") from None
    except tomllib.TOMLDecodeError as e:
        raise CharError(f"cannot parse the specification {path}: {e}") from None
    if data.get("kit") != KIT:
        raise CharError(f"{path}: kit {data.get('kit')!r} is not served; kw.char characterises "
                        f"cells of {KIT} only")
    out = {}
    for c in data.get("corner", []):
        try:
            corner = {"name": c["name"], "process": c["process"], "vdd": float(c["vdd"]),
                      "temp": float(c["temp"]), "res": c.get("res", "typ"), "cap": c.get("cap", "typ")}
        except (KeyError, TypeError, ValueError) as e:
            raise CharError(f"{path}: a [[corner]] lacks or garbles {e}") from None
        out[corner["name"]] = corner
    if not out:
        raise CharError(f"{path} has no [[corner]]")
    return out


def pick_corners(text, table):
    names = [n.strip() for n in text.split(",") if n.strip()]
    if not names:
        raise CharError("no corner given (--corners typ,slow)")
    for n in names:
        if n not in table:
            raise CharError(f"unknown corner {n!r}; the specification's corners are "
                            f"{', '.join(table)}")
    return [table[n] for n in names]


def model_lines(corner):
    models = os.path.join(kit.kit_root(), "libs.tech", "ngspice", "models")
    p = corner["process"]
    return [f".lib {models}/cornerMOSlv.lib mos_{p}",
            f".lib {models}/cornerMOShv.lib mos_{p}",
            f".lib {models}/cornerRES.lib res_{corner['res']}",
            f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
            f".lib {models}/cornerDIO.lib dio_{p}"]


def spiceinit():
    osdi = os.path.join(kit.kit_root(), "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            raise CharError(f"the kit's compiled model {path} is missing")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


# LOGIC, FROM THE FUNCTIONAL MODEL

def _tokens(text):
    pos = 0
    out = []
    for m in re.finditer(r"\s*(?:([A-Za-z_]\w*)|(1'b[01])|([~&|^()]))", text):
        if m.start() != pos:
            break
        out.append(m.group(1) or m.group(2) or m.group(3))
        pos = m.end()
    if text[pos:].strip():
        raise CharError(f"expression {text!r}: cannot read {text[pos:].strip()!r}")
    return out


def parse_expr(text):
    """A Verilog expression of ~ & ^ | and parentheses as a tree of tuples: ("var", name),
    ("const", bit), ("not", x), (op, a, b) with op in and, xor, or."""
    toks = _tokens(text)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def atom():
        t = peek()
        if t is None:
            raise CharError(f"expression {text!r} ends too early")
        take()
        if t == "~":
            return ("not", atom())
        if t == "(":
            e = binary(0)
            if peek() != ")":
                raise CharError(f"expression {text!r}: a parenthesis is not closed")
            take()
            return e
        if t.startswith("1'b"):
            return ("const", int(t[-1]))
        if re.match(r"[A-Za-z_]", t):
            return ("var", t)
        raise CharError(f"expression {text!r}: unexpected {t!r}")

    levels = (("|", "or"), ("^", "xor"), ("&", "and"))

    def binary(level):
        if level == len(levels):
            return atom()
        sym, op = levels[level]
        e = binary(level + 1)
        while peek() == sym:
            take()
            e = (op, e, binary(level + 1))
        return e

    tree = binary(0)
    if pos[0] != len(toks):
        raise CharError(f"expression {text!r}: unexpected {toks[pos[0]]!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "var":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


def liberty_function(tree, top=True):
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return str(tree[1])
    if kind == "not":
        return "!" + liberty_function(tree[1], top=False)
    sym = {"and": "&", "or": "|", "xor": "^"}[kind]
    text = f"{liberty_function(tree[1], False)}{sym}{liberty_function(tree[2], False)}"
    return text if top else f"({text})"


def logic(cell, path=None):
    """(inputs, outputs, {output: tree}) from the functional model cells/CELL/CELL.v."""
    path = path or os.path.join(ROOT, "cells", cell, f"{cell}.v")
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as e:
        raise CharError(f"cell {cell}: functional model {path} cannot be read: {e}") from None
    body = re.sub(r"//[^\n]*", "", text)
    inputs, outputs = [], []
    for kind, names in re.findall(r"\b(input|output)\s+([^;]+);", body):
        (inputs if kind == "input" else outputs).extend(n.strip() for n in names.split(","))
    trees = {}
    for name, expr in re.findall(r"\bassign\s+(\w+)\s*=\s*([^;]+);", body):
        try:
            trees[name] = parse_expr(expr)
        except CharError as e:
            raise CharError(f"cell {cell}: {path}: {e}") from None
    for out in outputs:
        if out not in trees:
            raise CharError(f"cell {cell}: {path} gives output {out} no assign")
    for tree in trees.values():
        for var in _vars(tree):
            if var not in inputs:
                raise CharError(f"cell {cell}: {path} uses {var}, which is not an input")
    return inputs, outputs, trees


def _vars(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(_vars(t) for t in tree[1:]))


def states(names):
    """Every assignment of 0 and 1 to the names, the first name the most significant."""
    return [dict(zip(names, ((k >> (len(names) - 1 - i)) & 1 for i in range(len(names)))))
            for k in range(2 ** len(names))]


def arcs(inputs, trees):
    """[(pin, output, sense, sides)], sides being the states of the other inputs under which the
    output follows pin."""
    out = []
    for y, tree in trees.items():
        for pin in inputs:
            others = [p for p in inputs if p != pin]
            sides, senses = [], set()
            for side in states(others):
                low = evaluate(tree, {**side, pin: 0})
                high = evaluate(tree, {**side, pin: 1})
                if low != high:
                    sides.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            if sides:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                out.append((pin, y, sense, sides))
    return out


def when(state):
    return "&".join(n if v else f"!{n}" for n, v in state.items())


def worst(values, what="figure"):
    """The greatest of the values; a missing or non-finite value is an error, never ignored."""
    values = list(values)
    if not values:
        raise CharError(f"no value of {what} to pick the worst from")
    for v in values:
        if v is None or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise CharError(f"{what}: a side state gave no value ({v!r})")
    return max(values)


# NGSPICE OUTPUT

def read_table(path, names):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames: {name: [values]}.
    A missing file, a header other than ['time'] + names, or a line that is not a row of numbers is
    an error."""
    try:
        lines = open(path, encoding="utf-8").read().splitlines()
    except OSError as e:
        raise CharError(f"ngspice wrote no data {path}: {e}") from None
    if not lines:
        raise CharError(f"{path} is empty")
    header = lines[0].split()
    want = ["time"] + list(names)
    if header != want:
        raise CharError(f"{path}: columns {header}, expected {want}")
    cols = {n: [] for n in want}
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if not parts:
            continue
        if len(parts) != len(want):
            raise CharError(f"{path} line {k}: {len(parts)} fields, expected {len(want)}: {ln.strip()!r}")
        try:
            row = [float(p) for p in parts]
        except ValueError:
            raise CharError(f"{path} line {k}: not a number in {ln.strip()!r}") from None
        if not all(math.isfinite(v) for v in row):
            raise CharError(f"{path} line {k}: a value is not finite: {ln.strip()!r}")
        for n, v in zip(want, row):
            cols[n].append(v)
    if len(cols["time"]) < 3:
        raise CharError(f"{path} holds {len(cols['time'])} time points")
    return cols


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text, names, where):
    """{name: value} for lines 'name = value' of ngspice's output; each name must be printed once
    with a number."""
    found = {}
    for ln in text.splitlines():
        m = FIGURE.match(ln)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise CharError(f"{where}: {m.group(1)} printed twice")
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise CharError(f"{where}: {m.group(1)} = {m.group(2)} is not a number") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise CharError(f"{where}: ngspice printed no {', '.join(missing)} (a failed measure)")
    return found


def crossing(time, wave, level, rising, what):
    """The first time the wave crosses level in the given sense, by linear interpolation."""
    for k in range(1, len(time)):
        a, b = wave[k - 1], wave[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1])
    raise CharError(f"{what}: the wave never {'rises' if rising else 'falls'} through "
                    f"{level:.4g} V (a failed measure)")


def integral(time, wave):
    return sum(0.5 * (wave[k] + wave[k - 1]) * (time[k] - time[k - 1]) for k in range(1, len(time)))


def measure(cols, vdd, load_f, in_rising, out_rising, what):
    """Delay, output slew (s), internal energy (J) and input charge over swing (F) of one edge.
    The energy is VDD's less the leakage and, on a rising output, the load's C V^2."""
    t = cols["time"]
    vin, vout = cols["v(in)"], cols["v(out)"]
    t_in = crossing(t, vin, vdd * DELAY_PCT / 100, in_rising, f"{what}: input")
    t_out = crossing(t, vout, vdd * DELAY_PCT / 100, out_rising, f"{what}: output")
    lo = crossing(t, vout, vdd * (SLEW_LOW_PCT if out_rising else SLEW_HIGH_PCT) / 100, out_rising,
                  f"{what}: output")
    hi = crossing(t, vout, vdd * (SLEW_HIGH_PCT if out_rising else SLEW_LOW_PCT) / 100, out_rising,
                  f"{what}: output")
    power = [-vdd * i for i in cols["i(vvdd)"]]
    leak = 0.5 * (power[0] + power[-1]) * (t[-1] - t[0])
    energy = integral(t, power) - leak - (load_f * vdd * vdd if out_rising else 0.0)
    charge = abs(integral(t, [-i for i in cols["i(vin)"]]))
    return {"delay": t_out - t_in, "slew": hi - lo, "energy": energy, "cap": charge / vdd}


def settled(cols, vdd, out_rising):
    end = cols["v(out)"][-1]
    target = vdd if out_rising else 0.0
    return abs(end - target) <= vdd * SETTLED_PCT / 100


# NETLISTS

def extract(names, out, logs, jobs):
    """signoff's own extraction of each cell's GDS into out/CELL.spice, the netlist that signoff's
    arcs simulate again."""
    for name in names:
        gds = os.path.join(GDS, f"{name}.gds")
        if not os.path.isfile(gds):
            raise CharError(f"cell {name}: {os.path.relpath(gds, ROOT)} is missing (build it with "
                            f"`klayout -zz -r kw/build.py -rd cells=all`)")
    if shutil.which("signoff") is None:
        raise CharError("signoff is not on PATH, so the cells cannot be extracted")
    r = subprocess.run(["signoff", "extract", CONFIG, *names, "--to", out, "--out", logs, "-j", str(jobs)],
                       cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        raise CharError(f"signoff extract failed (exit {r.returncode}): "
                        f"{(r.stdout + r.stderr).strip()[-600:]}")
    paths = {}
    for name in names:
        path = os.path.join(out, f"{name}.spice")
        if not os.path.isfile(path):
            raise CharError(f"signoff extract wrote no netlist for {name} ({path})")
        paths[name] = path
    return paths


def subckt_ports(path, cell):
    try:
        return kpex.schematic_ports(cell, path, "netlist")
    except kpex.KpexError as e:
        raise CharError(str(e)) from None


# SIMULATION

def window(slew_ns, load_pf, settle):
    ramp = slew_ns * 1e-9 * 100 / (SLEW_HIGH_PCT - SLEW_LOW_PCT)
    stop = START_NS * 1e-9 + ramp + settle * (SETTLE_NS * 1e-9 + SETTLE_OHM * load_pf * 1e-12)
    return ramp, stop


def pwl(rising, vdd, ramp):
    a, b = (0.0, vdd) if rising else (vdd, 0.0)
    t0 = START_NS * 1e-9
    return f"[ 0 {a} {t0:.6g} {a} {t0 + ramp:.6g} {b} 1 {b} ]"


def session_deck(corner, cell, netlist, ports, pin, output, side, runs):
    vdd = corner["vdd"]
    nodes = []
    for p in ports:
        if p == pin:
            nodes.append("in")
        elif p == output:
            nodes.append("out")
        else:
            nodes.append(p.lower())
    lines = [f"* {COMMAND}: {cell} at {corner['name']}, {pin} to {output}, "
             f"{when(side) or 'no side input'}", *model_lines(corner),
             f".temp {corner['temp']:g}", f".param vdd={vdd:g}", f'.include "{netlist}"',
             f"xdut {' '.join(nodes)} {cell}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vvpw vpw 0 0"]
    for name, level in side.items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {vdd if level else 0:g}")
    lines += ["vin in 0 pwl(0 0 1 0)", "cload out 0 1f",
              ".option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for k, run in enumerate(runs):
        ramp, stop = window(run["slew"], run["load"], run["settle"])
        lines += [f"alter @vin[pwl] = {pwl(run['in_rising'], vdd, ramp)}",
                  f"alter cload = {run['load'] * 1e-12:.6g}",
                  f"tran {stop / STEPS / 4:.4g} {stop:.6g} 0 {stop / STEPS:.4g}",
                  f"wrdata run{k}.txt v(in) v(out) i(vin) i(vvdd)",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


WRDATA = ("v(in)", "v(out)", "i(vin)", "i(vvdd)")


def ngspice(folder, deck, name):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as f:
        f.write(spiceinit())
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w", encoding="utf-8") as f:
        f.write(deck)
    r = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                       env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = r.stdout + r.stderr
    with open(os.path.join(folder, f"{name}.log"), "w", encoding="utf-8") as f:
        f.write(log)
    bad = [ln.strip() for ln in log.splitlines()
           if re.match(r"\s*(error|fatal)", ln, re.I) or "simulation interrupted" in ln.lower()]
    if r.returncode != 0 or bad:
        raise CharError(f"ngspice failed on {path} (exit {r.returncode}): "
                        f"{bad[0] if bad else log.strip()[-300:]}")
    return log


def run_session(job):
    """(measurements, seconds) of one session; a measurement is None where the output had not
    settled by the end of its window."""
    corner, cell, netlist, ports, pin, output, side, runs, folder = job
    start = time.monotonic()
    ngspice(folder, session_deck(corner, cell, netlist, ports, pin, output, side, runs), "arcs")
    seconds = time.monotonic() - start
    results = []
    for k, run in enumerate(runs):
        cols = read_table(os.path.join(folder, f"run{k}.txt"), WRDATA)
        what = f"{cell} {corner['name']} {pin} {'rise' if run['in_rising'] else 'fall'} " \
               f"{when(side) or ''} slew {run['slew']} ns load {run['load']} pF"
        if not settled(cols, corner["vdd"], run["out_rising"]):
            results.append(None)
            continue
        results.append(measure(cols, corner["vdd"], run["load"] * 1e-12, run["in_rising"],
                               run["out_rising"], what))
    return results, seconds


def leakage_deck(corner, cell, netlist, ports, inputs, vectors):
    vdd = corner["vdd"]
    lines = [f"* {COMMAND}: leakage of {cell} at {corner['name']}", *model_lines(corner),
             f".temp {corner['temp']:g}", f".param vdd={vdd:g}", f'.include "{netlist}"']
    for k, state in enumerate(vectors):
        nodes = [f"{p.lower()}_{k}" if p not in ("VSS", "VPW") else "0" for p in ports]
        lines.append(f"x{k} {' '.join(nodes)} {cell}")
        lines.append(f"vvdd_{k} vdd_{k} 0 {vdd:g}")
        for p in inputs:
            lines.append(f"v{p.lower()}_{k} {p.lower()}_{k} 0 {vdd if state[p] else 0:g}")
    lines += [".option klu", ".control", "op"]
    for k, state in enumerate(vectors):
        terms = [f"-{vdd:g}*i(vvdd_{k})"] + [f"-{vdd if state[p] else 0:g}*i(v{p.lower()}_{k})"
                                              for p in inputs]
        lines.append(f"let leak{k} = {' + '.join(terms)}")
        lines.append(f"print leak{k}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage(corner, cell, netlist, ports, inputs, folder):
    vectors = states(inputs)
    log = ngspice(folder, leakage_deck(corner, cell, netlist, ports, inputs, vectors), "leakage")
    figs = read_figures(log, [f"leak{k}" for k in range(len(vectors))], f"leakage of {cell}")
    return [(state, figs[f"leak{k}"]) for k, state in enumerate(vectors)]


# CHARACTERISATION

def plan(corner, cell, netlist, ports, info, workdir, settle=1.0, only=None):
    """The sessions of one cell at one corner: (job, keys), a key per run being ((corner, cell), pin,
    output, side index, input rising, slew, load). only limits the grid to the given (slew, load)
    points."""
    inputs, outputs, trees, cell_arcs = info
    points = only or [(s, c) for s in SLEWS_NS for c in LOADS_PF]
    sessions = []
    for pin, y, _, sides in cell_arcs:
        for si, side in enumerate(sides):
            runs, keys = [], []
            for slew, load in points:
                for in_rising in (True, False):
                    out_rising = bool(evaluate(trees[y], {**side, pin: int(in_rising)}))
                    runs.append({"slew": slew, "load": load, "in_rising": in_rising,
                                 "out_rising": out_rising, "settle": settle})
                    keys.append(((corner["name"], cell), pin, y, si, in_rising, slew, load))
            for part in range(0, len(runs), POINTS_PER_SESSION):
                folder = os.path.join(workdir, corner["name"], cell, f"{pin}-{y}-s{si}-{part // POINTS_PER_SESSION}")
                sessions.append(((corner, cell, netlist, ports, pin, y, side,
                                  runs[part:part + POINTS_PER_SESSION], folder),
                                 keys[part:part + POINTS_PER_SESSION]))
    return sessions


def simulate(sessions, jobs, seconds=None):
    """Runs every session on jobs workers; {key: measurement}. Runs whose output had not settled are
    run again with a window twice as long, at most SETTLE_TRIES times in all. seconds, a dict, gathers
    the time of ngspice per (corner, cell)."""
    found = {}
    seconds = {} if seconds is None else seconds
    for attempt in range(SETTLE_TRIES):
        if not sessions:
            break
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            outcomes = list(pool.map(run_session, [job for job, _ in sessions]))
        again = []
        for (job, keys), (results, spent) in zip(sessions, outcomes):
            seconds[(job[0]["name"], job[1])] = seconds.get((job[0]["name"], job[1]), 0.0) + spent
            late = []
            for key, run, res in zip(keys, job[7], results):
                if res is None:
                    late.append((key, run))
                else:
                    found[key] = res
            if late:
                runs = [{**run, "settle": run["settle"] * 2} for _, run in late]
                folder = f"{job[8]}-retry{attempt + 1}"
                again.append(((*job[:7], runs, folder), [key for key, _ in late]))
        sessions = again
    if sessions:
        key = sessions[0][1][0]
        raise CharError(f"{sessions[0][0][1]} at {sessions[0][0][0]['name']}: the output had not "
                        f"settled after {SETTLE_TRIES} windows ({key})")
    return found


TABLES = (("cell_rise", "delay", True, 1e9), ("cell_fall", "delay", False, 1e9),
          ("rise_transition", "slew", True, 1e9), ("fall_transition", "slew", False, 1e9),
          ("rise_power", "energy", True, 1e12), ("fall_power", "energy", False, 1e12))


def entry(trees, arc, found, field, out_rising, slew, load):
    """One table entry: the worst over the arc's side states (and, for a non-unate arc, over both
    input edges) of the runs whose output moves in the given sense."""
    pin, y, _, sides = arc
    values = []
    for si, side in enumerate(sides):
        for in_rising in (True, False):
            if bool(evaluate(trees[y], {**side, pin: int(in_rising)})) != out_rising:
                continue
            res = found.get((pin, y, si, in_rising, slew, load))
            values.append(None if res is None else res[field])
    return worst(values, f"{field} of {pin} to {y} ({'rise' if out_rising else 'fall'}) at {slew} ns, {load} pF")


def tables(info, found):
    """{(pin, output): {table name: rows over SLEWS_NS of values over LOADS_PF}} in ns and pJ."""
    inputs, outputs, trees, cell_arcs = info
    out = {}
    for arc in cell_arcs:
        out[arc[:2]] = {name: [[entry(trees, arc, found, field, rising, slew, load) * scale for load in LOADS_PF]
                               for slew in SLEWS_NS]
                        for name, field, rising, scale in TABLES}
    return out


def capacitances(info, found):
    """{pin: (rise, fall)} in pF at POINT, the charge that the input's source gives over the swing,
    the larger over side states."""
    inputs, outputs, trees, cell_arcs = info
    caps = {}
    for pin, y, sense, sides in cell_arcs:
        for in_rising in (True, False):
            values = [found[(pin, y, si, in_rising, *POINT)]["cap"] * 1e12
                      if (pin, y, si, in_rising, *POINT) in found else None for si in range(len(sides))]
            cap = worst(values, f"capacitance of {pin}")
            old = caps.get(pin, [0.0, 0.0])
            old[0 if in_rising else 1] = max(old[0 if in_rising else 1], cap)
            caps[pin] = old
    for pin in inputs:
        if pin not in caps:
            raise CharError(f"input {pin} drives no output, so it has no measured capacitance")
    return {p: tuple(v) for p, v in caps.items()}


# LIBERTY

def _q(text):
    from liberty.types import EscapedString
    return EscapedString(text)


def _row(values):
    return _q(", ".join(f"{v:.6g}" for v in values))


def _table(kind, template, rows):
    from liberty.types import Attribute, Group
    return Group(kind, [template], attributes=[
        Attribute("index_1", [_row(SLEWS_NS)]), Attribute("index_2", [_row(LOADS_PF)]),
        Attribute("values", [_row(r) for r in rows])])


DELAY_TEMPLATE = "delay_7x7"
ENERGY_TEMPLATE = "energy_7x7"


def library(corner, cell, area, info=None, tabs=None, caps=None, leaks=None):
    """The Liberty library of one cell at one corner, as a liberty-parser group."""
    from liberty.types import Attribute as A, Group as G
    vdd = corner["vdd"]
    # the fill ties no body, so it has no VPW pin to name
    body_pin = "VPW" in cells.module(cell).PINS
    lib = G("library", [f"kw_{corner['name']}_{cell}"], attributes=[
        A("delay_model", "table_lookup"), A("time_unit", _q("1ns")), A("voltage_unit", _q("1V")),
        A("current_unit", _q("1uA")), A("leakage_power_unit", _q("1pW")),
        A("pulling_resistance_unit", _q("1kohm")), A("capacitive_load_unit", [1, "pf"]),
        A("nom_process", 1), A("nom_voltage", vdd), A("nom_temperature", corner["temp"]),
        A("default_operating_conditions", corner["name"]),
        A("input_threshold_pct_rise", DELAY_PCT), A("input_threshold_pct_fall", DELAY_PCT),
        A("output_threshold_pct_rise", DELAY_PCT), A("output_threshold_pct_fall", DELAY_PCT),
        A("slew_lower_threshold_pct_rise", SLEW_LOW_PCT), A("slew_lower_threshold_pct_fall", SLEW_LOW_PCT),
        A("slew_upper_threshold_pct_rise", SLEW_HIGH_PCT), A("slew_upper_threshold_pct_fall", SLEW_HIGH_PCT),
        A("slew_derate_from_library", 1), A("default_max_transition", SLEWS_NS[-1]),
        A("voltage_map", ["VDD", vdd]), A("voltage_map", ["VSS", 0])])
    if body_pin:
        lib.attributes.append(A("voltage_map", ["VPW", 0]))
    lib.groups.append(G("operating_conditions", [corner["name"]], attributes=[
        A("process", 1), A("voltage", vdd), A("temperature", corner["temp"])]))
    for name, kind in ((DELAY_TEMPLATE, "lu_table_template"), (ENERGY_TEMPLATE, "power_lut_template")):
        lib.groups.append(G(kind, [name], attributes=[
            A("variable_1", "input_transition_time" if kind == "power_lut_template" else "input_net_transition"),
            A("variable_2", "total_output_net_capacitance"),
            A("index_1", [_row(SLEWS_NS)]), A("index_2", [_row(LOADS_PF)])]))

    body = G("cell", [cell], attributes=[A("area", round(area, 4))])
    if info is None:
        body.attributes += [A("dont_touch", "true"), A("dont_use", "true")]
    ground = [A("voltage_name", "VSS"), A("pg_type", "primary_ground")]
    if body_pin:
        ground.append(A("related_bias_pin", "VPW"))
    body.groups += [
        G("pg_pin", ["VDD"], attributes=[A("voltage_name", "VDD"), A("pg_type", "primary_power")]),
        G("pg_pin", ["VSS"], attributes=ground)]
    if body_pin:
        body.groups.append(G("pg_pin", ["VPW"], attributes=[
            A("voltage_name", "VPW"), A("pg_type", "pwell"), A("physical_connection", "device_layer")]))
    if info is not None:
        inputs, outputs, trees, cell_arcs = info
        mean = sum(w for _, w in leaks) / len(leaks)
        body.attributes.append(A("cell_leakage_power", float(f"{mean * 1e12:.6g}")))
        for state, watts in leaks:
            body.groups.append(G("leakage_power", [], attributes=[
                A("value", float(f"{watts * 1e12:.6g}")), A("when", _q(when(state)))]))
        for pin in inputs:
            rise, fall = caps[pin]
            body.groups.append(G("pin", [pin], attributes=[
                A("direction", "input"), A("related_power_pin", "VDD"), A("related_ground_pin", "VSS"),
                A("capacitance", float(f"{0.5 * (rise + fall):.6g}")),
                A("rise_capacitance", float(f"{rise:.6g}")), A("fall_capacitance", float(f"{fall:.6g}")),
                A("max_transition", SLEWS_NS[-1])]))
        for y in outputs:
            pin = G("pin", [y], attributes=[
                A("direction", "output"), A("related_power_pin", "VDD"), A("related_ground_pin", "VSS"),
                A("function", _q(liberty_function(trees[y]))), A("max_capacitance", LOADS_PF[-1])])
            for a, out, sense, _ in cell_arcs:
                if out != y:
                    continue
                t = tabs[(a, y)]
                pin.groups.append(G("timing", [], attributes=[
                    A("related_pin", _q(a)), A("timing_sense", sense), A("timing_type", "combinational")],
                    groups=[_table(k, DELAY_TEMPLATE, t[k])
                            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]))
                pin.groups.append(G("internal_power", [], attributes=[A("related_pin", _q(a))],
                                    groups=[_table(k, ENERGY_TEMPLATE, t[k]) for k in ("rise_power", "fall_power")]))
            body.groups.append(pin)
    lib.groups.append(body)
    return lib


def liberty_text(corner, cell, lib):
    return (f"/* Liberty of {cell} at corner {corner['name']} ({corner['process']}, {corner['vdd']:g} V, "
            f"{corner['temp']:g} C), generated by `{COMMAND}` from signoff's extraction of its layout. */\n"
            + str(lib) + "\n")


def table_value(lib, cell, pin, related, kind, point=POINT):
    """One entry of a table that library() wrote, at a grid point."""
    body = lib.get_group("cell", cell)
    for timing in body.get_group("pin", pin).get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == related:
            rows = [[float(x) for x in str(r).strip('"').split(",")] for r in timing.get_group(kind)["values"]]
            return rows[SLEWS_NS.index(point[0])][LOADS_PF.index(point[1])]
    raise CharError(f"{cell}: no {kind} from {related} to {pin}")


# VERILOG WITH SPECIFY

def verilog_text(cell, info, typ_lib, source=None):
    """The functional model with a specify block whose delays are the typ Liberty's at POINT."""
    source = source or os.path.join(ROOT, "cells", cell, f"{cell}.v")
    try:
        text = open(source, encoding="utf-8").read()
    except OSError as e:
        raise CharError(f"cell {cell}: functional model {source} cannot be read: {e}") from None
    lines = text.splitlines()
    if lines and lines[0].startswith("//"):
        lines = lines[1:]
    body = "\n".join(lines) + "\n"
    if info is not None and info[3]:
        specify = ["  specify"]
        for pin, y, _, _ in info[3]:
            rise = table_value(typ_lib, cell, y, pin, "cell_rise")
            fall = table_value(typ_lib, cell, y, pin, "cell_fall")
            specify.append(f"    ({pin} => {y}) = ({rise:.3f}, {fall:.3f});")
        specify.append("  endspecify")
        if body.count("endmodule") != 1:
            raise CharError(f"cell {cell}: {source} must hold exactly one endmodule")
        body = body.replace("endmodule", "\n".join(specify) + "\nendmodule")
        head = (f"// {cell}, generated by `{COMMAND}` from cells/{cell}/{cell}.v; specify delays (ns) "
                f"from lib/typ/{cell}.lib at {POINT[0]} ns input transition and {POINT[1]} pF load.\n")
    else:
        head = f"// {cell}, generated by `{COMMAND}` from cells/{cell}/{cell}.v; it has no timing arc.\n"
    return head + body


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


def characterise(names, chosen, jobs, work, lef_dir):
    """({corner: {cell: library group}}, the cells' logic, {(corner, cell): seconds of ngspice's
    transient runs}, every measurement, {cell: netlist}) for every cell at every chosen corner."""
    netlists = extract(names, os.path.join(ROOT, "build", "extracted"), os.path.join(work, "extract"), jobs)
    infos, ports = {}, {}
    for n in names:
        inputs, outputs, trees = logic(n)
        infos[n] = (inputs, outputs, trees, arcs(inputs, trees)) if outputs else None
        ports[n] = subckt_ports(netlists[n], n)
        for p in inputs + outputs:
            if p not in ports[n]:
                raise CharError(f"cell {n}: pin {p} of the functional model is not a port of {netlists[n]}")
    sessions, leak_jobs = [], []
    for corner in chosen:
        for n in names:
            if infos[n] is None:
                continue
            sessions += plan(corner, n, netlists[n], ports[n], infos[n], work)
            leak_jobs.append((corner, n))
    leak_keys = [(corner["name"], n) for corner, n in leak_jobs]
    seconds = {}
    found = simulate(sessions, jobs, seconds)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        leaks = dict(zip(leak_keys, pool.map(
            lambda job: leakage(job[0], job[1], netlists[job[1]], ports[job[1]], infos[job[1]][0],
                                os.path.join(work, job[0]["name"], job[1], "leakage")), leak_jobs)))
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
            out[corner["name"]][n] = library(corner, n, area, info, tables(info, mine),
                                            capacitances(info, mine), leaks[(corner["name"], n)])
    return out, infos, seconds, found, netlists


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
                sessions += plan(corner, n, paths[n], subckt_ports(paths[n], n), infos[n],
                                 os.path.join(work, "kpex-arcs"), only=[POINT])
    second = simulate(sessions, jobs)
    rows = []
    for corner in chosen:
        for n in names:
            if infos[n] is None:
                continue
            key = (corner["name"], n)
            magic = {k[1:]: v for k, v in found.items() if k[0] == key}
            other = {k[1:]: v for k, v in second.items() if k[0] == key}
            for arc in infos[n][3]:
                for rising in (True, False):
                    rows.append((corner["name"], n, arc[0], arc[1], rising,
                                 entry(infos[n][2], arc, magic, "delay", rising, *POINT),
                                 entry(infos[n][2], arc, other, "delay", rising, *POINT)))
    return rows, wiring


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


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python -m kw.char",
        description="Characterises the row cells and the tap on signoff's extraction of their layout "
                    "and writes OUT/lib/CORNER/CELL.lib (NLDM delay, transition and energy tables on "
                    "the kit's 7 x 7 grid, pin capacitance, leakage per input state), OUT/verilog/CELL.v "
                    "(the functional model with specify delays from the typ Liberty), through kw.lef "
                    "OUT/lef, and OUT/reports/extraction.md (the arcs at one grid point on klayout-pex's "
                    "netlists beside Magic's; klayout-pex from `make kpex`). Corners and their models "
                    "come from the specification, the layouts from build/gds. On any error nothing "
                    "is written.")
    ap.add_argument("--corners", default="typ,slow", help="corners of the specification (default typ,slow)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                    help="ngspice sessions at once, one thread each (default: every core)")
    ap.add_argument("--out", default=ROOT,
                    help="folder for lib/, verilog/, lef/ and reports/ (default: the repository)")
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "char"),
                    help="run folders, one per ngspice session (default build/char)")
    ap.add_argument("cells", nargs="*", help=f"cells (default: {', '.join(CHARACTERISED)})")
    a = ap.parse_args(argv)
    from kw import lef, template
    try:
        if a.jobs < 1:
            raise CharError(f"--jobs {a.jobs}: at least one session must run")
        names = pick_cells(a.cells)
        chosen = pick_corners(a.corners, corners())
        lef_dir = os.path.join(a.work, "lef")
        lef_paths = lef.generate(list(cells.ALL), GDS, lef_dir)
        start = time.monotonic()
        libs, infos, seconds, found, netlists = characterise(names, chosen, a.jobs, a.work, lef_dir)
        rows, wiring = second_extraction(names, chosen, a.jobs, a.work, infos, found, netlists)
        paths = write_views(libs, infos, chosen, a.out, lef_paths, extraction_text(rows, wiring, chosen))
    except (CharError, lef.LefError, template.TemplateError, kit.KitError, cells.CellError) as e:
        for line in str(e).splitlines():
            print(f"error: {line}", file=sys.stderr)
        print("error: no Liberty or Verilog written", file=sys.stderr)
        return 1
    for p in paths:
        print(f"wrote {os.path.relpath(p)}")
    for (corner, n), spent in sorted(seconds.items()):
        print(f"{n} at {corner}: {spent:.1f} s of ngspice")
    print(f"characterised in {time.monotonic() - start:.1f} s on {a.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
