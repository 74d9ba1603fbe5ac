import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

try:
    import tomllib
except ModuleNotFoundError:  # Python 3.10
    import tomli as tomllib

from kw import kit, kpex
from kw.char.timing import (COMMAND, DELAY_PCT, ROOT, SLEW_HIGH_PCT, SLEW_LOW_PCT, CharError, pwl,
                            states, when, window)

CONFIG = os.path.join("signoff", "kw.toml")
LIMITS = os.path.join("signoff", "kw.limits.toml")
KIT = "ihp-sg13g2"
GDS = os.path.join(ROOT, "build", "gds")  # the layouts that signoff/kw.toml names

# SETTLING AND STEPS
SETTLE_TRIES = 3          # each retry doubles the window
SETTLED_PCT = 2           # the output must end this close to its rail
STEPS = 400               # the largest time step is the window over this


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


def measure_release(cols, vdd, what):
    """Internal energy (J) and input charge over swing (F) of an input edge that moves no output."""
    t = cols["time"]
    crossing(t, cols["v(in)"], vdd * DELAY_PCT / 100, True, f"{what}: input")
    power = [-vdd * i for i in cols["i(vvdd)"]]
    leak = 0.5 * (power[0] + power[-1]) * (t[-1] - t[0])
    charge = abs(integral(t, [-i for i in cols["i(vin)"]]))
    return {"energy": integral(t, power) - leak, "cap": charge / vdd}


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


# SESSIONS

def node(port, pin, output):
    return "in" if port == pin else "out" if port == output else port.lower()


def session_deck(corner, cell, netlist, ports, pin, output, side, runs, start=None):
    """One ngspice session of runs of pin to output, the other inputs held at side; start, a
    latch's {output: level}, sets its outputs where each run begins."""
    vdd = corner["vdd"]
    nodes = [node(p, pin, output) for p in ports]
    lines = [f"* {COMMAND}: {cell} at {corner['name']}, {pin} to {output}, "
             f"{when(side) or 'no side input'}", *model_lines(corner),
             f".temp {corner['temp']:g}", f".param vdd={vdd:g}", f'.include "{netlist}"',
             f"xdut {' '.join(nodes)} {cell}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", "vvpw vpw 0 0"]
    for name, level in side.items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {vdd if level else 0:g}")
    if start:
        lines.append(".ic " + " ".join(f"v({node(p, pin, output)})={vdd if level else 0:g}"
                                       for p, level in start.items()))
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
    corner, cell, netlist, ports, pin, output, side, runs, folder = job[:9]
    start_state = job[9] if len(job) > 9 else None
    start = time.monotonic()
    ngspice(folder, session_deck(corner, cell, netlist, ports, pin, output, side, runs, start_state), "arcs")
    seconds = time.monotonic() - start
    results = []
    for k, run in enumerate(runs):
        cols = read_table(os.path.join(folder, f"run{k}.txt"), WRDATA)
        what = f"{cell} {corner['name']} {pin} {'rise' if run['in_rising'] else 'fall'} " \
               f"{when(side) or ''} slew {run['slew']} ns load {run['load']} pF"
        if not settled(cols, corner["vdd"], run["out_rising"]):
            results.append(None)
            continue
        if run.get("release"):
            results.append(measure_release(cols, corner["vdd"], what))
            continue
        results.append(measure(cols, corner["vdd"], run["load"] * 1e-12, run["in_rising"],
                               run["out_rising"], what))
    return results, seconds


def leakage_deck(corner, cell, netlist, ports, inputs, vectors):
    """One operating point per state; a state may also give outputs, which a latch holds, as
    nodesets."""
    vdd = corner["vdd"]
    lines = [f"* {COMMAND}: leakage of {cell} at {corner['name']}", *model_lines(corner),
             f".temp {corner['temp']:g}", f".param vdd={vdd:g}", f'.include "{netlist}"']
    for k, state in enumerate(vectors):
        nodes = [f"{p.lower()}_{k}" if p not in ("VSS", "VPW") else "0" for p in ports]
        lines.append(f"x{k} {' '.join(nodes)} {cell}")
        lines.append(f"vvdd_{k} vdd_{k} 0 {vdd:g}")
        for p in inputs:
            lines.append(f"v{p.lower()}_{k} {p.lower()}_{k} 0 {vdd if state[p] else 0:g}")
        held = [p for p in state if p not in inputs]
        for p in held:
            if p not in ports:
                raise CharError(f"leakage of {cell}: state {when(state)} names {p}, not a port")
        if held:
            lines.append(".nodeset " + " ".join(f"v({p.lower()}_{k})={vdd if state[p] else 0:g}"
                                                for p in held))
    lines += [".option klu", ".control", "op"]
    for k, state in enumerate(vectors):
        terms = [f"-{vdd:g}*i(vvdd_{k})"] + [f"-{vdd if state[p] else 0:g}*i(v{p.lower()}_{k})"
                                              for p in inputs]
        lines.append(f"let leak{k} = {' + '.join(terms)}")
        lines.append(f"print leak{k}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage(corner, cell, netlist, ports, inputs, folder, vectors=None):
    vectors = vectors or states(inputs)
    log = ngspice(folder, leakage_deck(corner, cell, netlist, ports, inputs, vectors), "leakage")
    figs = read_figures(log, [f"leak{k}" for k in range(len(vectors))], f"leakage of {cell}")
    return [(state, figs[f"leak{k}"]) for k, state in enumerate(vectors)]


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
                again.append(((*job[:7], runs, folder, *job[9:]), [key for key, _ in late]))
        sessions = again
    if sessions:
        key = sessions[0][1][0]
        raise CharError(f"{sessions[0][0][1]} at {sessions[0][0][0]['name']}: the output had not "
                        f"settled after {SETTLE_TRIES} windows ({key})")
    return found
