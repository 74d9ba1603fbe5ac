import collections
import math
import os
import re

from kw.report import POINT_LOAD, POINT_TRANSITION

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
COMMAND = "python3 -m kw.char"


class CharError(RuntimeError):
    """A cell, corner, netlist or simulation that cannot give a sound Liberty."""


# INDEX GRID
# The kit's own 7 x 7 points, so that our tables and the kit's meet there, and more between them.
# Under about 23 fF these cells' delay bends sharply with the load (at a slow input the output
# first follows the input), so straight lines between the kit's loads ran far short of it.
# The added points keep every figure between two nodes within 5 % or 2 ps of ngspice
# (tests/test_interpolation.py).
KIT_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
SLEWS_NS = tuple(sorted(KIT_SLEWS_NS + (0.05, 0.95, 1.9)))
LOADS_PF = tuple(sorted(KIT_LOADS_PF + (0.002, 0.003, 0.005, 0.01, 0.014)))
# the point of the Verilog specify delays, the pin capacitance and reports/extraction.md, which is
# also reports/compare.md's
POINT = (POINT_TRANSITION, POINT_LOAD)

# THRESHOLDS (percent of the supply)
DELAY_PCT = 50
SLEW_LOW_PCT, SLEW_HIGH_PCT = 20, 80


# STIMULI
START_NS = 0.05           # the input edge starts here, after the operating point
SETTLE_NS = 1.0           # first guess of the settling time past the ramp ...
SETTLE_OHM = 40e3         # ... plus this resistance times the load
POINTS_PER_SESSION = 25   # transient runs in one ngspice session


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


def model(cell, path=None):
    """(inputs, outputs, text without comments, path) of the functional model cells/CELL/CELL.v."""
    path = path or os.path.join(ROOT, "cells", cell, f"{cell}.v")
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as e:
        raise CharError(f"cell {cell}: functional model {path} cannot be read: {e}") from None
    body = re.sub(r"//[^\n]*", "", text)
    inputs, outputs = [], []
    for kind, names in re.findall(r"\b(input|output)\s+([^;]+);", body):
        (inputs if kind == "input" else outputs).extend(n.strip() for n in names.split(","))
    return inputs, outputs, body, path


def logic(cell, path=None):
    """(inputs, outputs, {output: tree}) from the functional model cells/CELL/CELL.v."""
    inputs, outputs, body, path = model(cell, path)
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


# STIMULI OF EACH ARC

def window(slew_ns, load_pf, settle):
    ramp = slew_ns * 1e-9 * 100 / (SLEW_HIGH_PCT - SLEW_LOW_PCT)
    stop = START_NS * 1e-9 + ramp + settle * (SETTLE_NS * 1e-9 + SETTLE_OHM * load_pf * 1e-12)
    return ramp, stop


def pwl(rising, vdd, ramp):
    a, b = (0.0, vdd) if rising else (vdd, 0.0)
    t0 = START_NS * 1e-9
    return f"[ 0 {a} {t0:.6g} {a} {t0 + ramp:.6g} {b} 1 {b} ]"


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


# TABLES FROM THE MEASUREMENTS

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


def arc_keys(info):
    """(pin, output, output rising) of every arc of a cell, a latch's too."""
    if is_latch(info):
        return [(pin, y, rising) for pin, y, _, _, rising, _ in info.arcs]
    return [(arc[0], arc[1], rising) for arc in info[3] for rising in (True, False)]


def arc_values(info, found, field, point):
    """{(pin, output, output rising): value} of one field of every arc at point (slew, load): the
    worst side state of a combinational arc, the one run of a latch's."""
    if not is_latch(info):
        trees, cell_arcs = info[2], info[3]
        return {(arc[0], arc[1], rising): entry(trees, arc, found, field, rising, *point)
                for arc in cell_arcs for rising in (True, False)}
    out = {}
    for pin, y, rising in arc_keys(info):
        res = found.get((pin, y, 0, False, *point))
        value = None if res is None else res.get(field)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CharError(f"{field} of {pin} to {y} at {point[0]} ns, {point[1]} pF: no value")
        out[(pin, y, rising)] = value
    return out


# TABLES BETWEEN THEIR NODES
# OpenSTA reads a table bilinearly between its nodes, so the specification's "within 5 % or 2 ps"
# must hold there too, not only at the nodes that signoff simulates again.
TABLE_PCT = 5
TABLE_PS = 2


def midpoints(index):
    """The point halfway along each interval of an index."""
    return [0.5 * (a + b) for a, b in zip(index, index[1:])]


def table_problem(simulated_ns, table_ns, what):
    """None where the table's figure lies within TABLE_PCT of ngspice's or TABLE_PS of it, else the
    reason. A missing or garbled figure is a problem too."""
    for name, v in (("ngspice", simulated_ns), ("the table", table_ns)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            return f"{what}: {name} gave {v!r}, not a time"
    # rounded to 1e-9 ns, so that a figure on a limit is not lost to the binary fraction
    miss = round(abs(table_ns - simulated_ns), 9)
    if miss <= TABLE_PS / 1e3 or miss <= round(abs(simulated_ns) * TABLE_PCT / 100, 9):
        return None
    share = f"{table_ns / simulated_ns - 1:+.1%}" if simulated_ns else "from 0"
    return (f"{what}: table {table_ns * 1e3:.1f} ps, ngspice {simulated_ns * 1e3:.1f} ps ({share}; "
            f"limit {TABLE_PCT} % or {TABLE_PS} ps)")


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


# SEQUENTIAL CELLS
# A set-reset latch: the preset and clear inputs, each active low, flip it on their falling edge. q
# follows the preset and qn the clear; both inputs low give q = qn = 1 (clear_preset_var H in
# Liberty), a state that the decoder never drives and that signoff's legal keeps out.
LATCHES = {"kw_srlatch": {"preset": "S_N", "clear": "R_N", "q": "Q", "qn": "Q_N"}}


# (inputs, outputs, latch, arcs) of a latch; arcs are (pin, output, sense, timing type, output
# rising, direct), direct being the output that the pin drives in one gate.
LatchInfo = collections.namedtuple("LatchInfo", "inputs outputs latch arcs")


def is_latch(info):
    return isinstance(info, LatchInfo)


def latch_logic(cell, path=None):
    """The latch's LatchInfo, from LATCHES and the pins that its functional model declares, which
    must be the same."""
    if cell not in LATCHES:
        raise CharError(f"cell {cell} is not a latch of kw.char ({', '.join(LATCHES)})")
    inputs, outputs, _, path = model(cell, path)
    latch = LATCHES[cell]
    if sorted(inputs) != sorted([latch["preset"], latch["clear"]]) or \
            sorted(outputs) != sorted([latch["q"], latch["qn"]]):
        raise CharError(f"cell {cell}: {path} declares inputs {', '.join(inputs) or 'none'} and "
                        f"outputs {', '.join(outputs) or 'none'}; the latch has inputs "
                        f"{latch['preset']}, {latch['clear']} and outputs {latch['q']}, {latch['qn']}")
    return LatchInfo(inputs, outputs, latch, latch_arcs(latch))


def latch_arcs(latch):
    """Each input falling flips both outputs: the output that it drives directly in one gate, the
    other through the second gate."""
    p, c, q, qn = latch["preset"], latch["clear"], latch["q"], latch["qn"]
    return [(p, q, "negative_unate", "preset", True, True),
            (p, qn, "positive_unate", "clear", False, False),
            (c, qn, "negative_unate", "preset", True, True),
            (c, q, "positive_unate", "clear", False, False)]


def latch_state(latch, low):
    """The outputs once the input low has fallen (the other input high): {output: level}."""
    q = 1 if low == latch["preset"] else 0
    return {latch["q"]: q, latch["qn"]: 1 - q}


def other_input(latch, pin):
    return latch["clear"] if pin == latch["preset"] else latch["preset"]


def plan_latch(corner, cell, netlist, ports, info, workdir, settle=1.0, only=None):
    """The sessions of a latch at one corner. Each arc's runs start from the state that its input's
    fall flips, the other input high, and load only the arc's output; a release run per input (the
    input rising at POINT, no output moving) gives its rising capacitance and energy. Keys as
    plan()'s, the release run's output being None."""
    points = only or [(s, c) for s in SLEWS_NS for c in LOADS_PF]
    latch = info.latch
    sessions = []
    for pin, y, _, _, out_rising, _ in info.arcs:
        other = other_input(latch, pin)
        start = latch_state(latch, other)
        runs = [{"slew": s, "load": c, "in_rising": False, "out_rising": out_rising, "settle": settle}
                for s, c in points]
        keys = [((corner["name"], cell), pin, y, 0, False, s, c) for s, c in points]
        for part in range(0, len(runs), POINTS_PER_SESSION):
            folder = os.path.join(workdir, corner["name"], cell, f"{pin}-{y}-{part // POINTS_PER_SESSION}")
            sessions.append(((corner, cell, netlist, ports, pin, y, {other: 1},
                              runs[part:part + POINTS_PER_SESSION], folder, start),
                             keys[part:part + POINTS_PER_SESSION]))
    for pin in info.inputs:
        other = other_input(latch, pin)
        direct = next(a[1] for a in info.arcs if a[0] == pin and a[5])
        start = latch_state(latch, pin)
        run = {"slew": POINT[0], "load": POINT[1], "in_rising": True, "out_rising": bool(start[direct]),
               "settle": settle, "release": True}
        folder = os.path.join(workdir, corner["name"], cell, f"{pin}-release")
        sessions.append(((corner, cell, netlist, ports, pin, direct, {other: 1}, [run], folder, start),
                         [((corner["name"], cell), pin, None, 0, True, *POINT)]))
    return sessions


LATCH_TABLES = {True: ("cell_rise", "rise_transition", "rise_power"),
                False: ("cell_fall", "fall_transition", "fall_power")}


def latch_tables(info, found):
    """{(pin, output): {table name: rows}} in ns and pJ: the delay and transition of each arc, and
    the energy of the whole flip in the table of the output that the input drives directly, so that
    a flip is counted once."""
    out = {}
    for pin, y, _, _, rising, direct in info.arcs:
        names = LATCH_TABLES[rising]
        fields = (("delay", 1e9), ("slew", 1e9)) + ((("energy", 1e12),) if direct else ())
        tabs = {}
        for name, (field, scale) in zip(names, fields):
            rows = []
            for slew in SLEWS_NS:
                row = []
                for load in LOADS_PF:
                    res = found.get((pin, y, 0, False, slew, load))
                    if res is None or not isinstance(res.get(field), (int, float)) or \
                            not math.isfinite(res[field]):
                        raise CharError(f"{field} of {pin} to {y} at {slew} ns, {load} pF: no value")
                    row.append(res[field] * scale)
                rows.append(row)
            tabs[name] = rows
        out[(pin, y)] = tabs
    return out


def latch_capacitances(info, found):
    """{pin: (rise, fall)} in pF at POINT: the fall the larger of its two arcs' runs, the rise from
    the release run."""
    caps = {}
    for pin in info.inputs:
        falls = [found.get((pin, y, 0, False, *POINT)) for p, y, *_ in info.arcs if p == pin]
        fall = worst([None if f is None else f["cap"] * 1e12 for f in falls], f"falling capacitance of {pin}")
        rel = found.get((pin, None, 0, True, *POINT))
        rise = worst([None if rel is None else rel["cap"] * 1e12], f"rising capacitance of {pin}")
        caps[pin] = (rise, fall)
    return caps


def release_energy(info, found):
    """{pin: energy in pJ} of each input's rising edge, which moves no output."""
    out = {}
    for pin in info.inputs:
        rel = found.get((pin, None, 0, True, *POINT))
        if rel is None or not math.isfinite(rel.get("energy", float("nan"))):
            raise CharError(f"release energy of {pin}: no value")
        out[pin] = rel["energy"] * 1e12
    return out


def latch_leak_states(info):
    """The latch's leakage states: both inputs high with each stored value, then each input low."""
    p, c, q = info.latch["preset"], info.latch["clear"], info.latch["q"]
    return [{p: 1, c: 1, q: 1}, {p: 1, c: 1, q: 0}, {p: 0, c: 1}, {p: 1, c: 0}]
