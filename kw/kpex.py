import argparse
import glob
import os
import re
import shutil
import subprocess
import sys
from collections import Counter

from kw import cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VENV = os.path.join(ROOT, "build", "venv-kpex")
KPEX = os.path.join(VENV, "bin", "kpex")
PDK = "ihp-sg13g2"

# kpex's global substrate net. It becomes a port when a cell has substrate outside its wells (the
# tap), and we tie it to ground inside the subcircuit as Magic does with its untied_substrate.
SUBSTRATE = "sub!"
GROUND = "0"
RESERVED = {"0", "gnd"}  # ngspice's names of ground
LEGAL = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
FLOAT_LEAK = "1e15"  # ohm
SIZE_GRID = 1e-3  # um, the finest step a device size is compared at

SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)((?:meg|[tgkmunpf])?[fm]?)$", re.I)


class KpexError(RuntimeError):
    """A klayout-pex extraction that cannot be used, with the cell and the cause."""


# SPICE READING

def value(text):
    """A SPICE number with its scale factor ('0.0113f', '1.7e-16', '0.68u'); None if unreadable."""
    m = NUMBER.match(text)
    if not m:
        return None
    number, suffix = float(m.group(1)), m.group(2).lower()
    if suffix.startswith("meg"):
        return number * 1e6
    return number * SCALE.get(suffix[:1], 1.0)


def logical_lines(text):
    """(line number, text) of each logical line, continuation lines joined, comments and blank
    lines left out."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise KpexError(f"line {number}: a continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:].strip())
        else:
            out.append((number, stripped))
    return out


def spice_lines(path, what):
    """The logical lines of a SPICE file; what names the file in an error ('cell X: netlist')."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise KpexError(f"{what} {path} cannot be read: {e}") from None
    try:
        return logical_lines(text)
    except KpexError as e:
        raise KpexError(f"{what} {path}, {e}") from None


def unescape(name):
    """KLayout's SPICE writer escapes characters such as $ with a backslash."""
    return re.sub(r"\\(.)", r"\1", name)


def read(path, cell):
    """The subcircuit of a netlist in klayout-pex's form: {'ports', 'devices', 'capacitors'}.
    Devices are (name, nets, model, parameters), capacitors (name, net, net, value as written),
    every net name unescaped. Any line other than those is refused."""
    lines = spice_lines(path, f"cell {cell}: netlist")
    ports, devices, capacitors, state = None, [], [], "before"
    for number, line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        where = f"cell {cell}: netlist {path}, line {number}"
        if head == ".subckt" and state == "before":
            if len(tokens) < 2 or tokens[1] != cell:
                raise KpexError(f"{where}: the subcircuit is not {cell}: {line}")
            ports = [unescape(t) for t in tokens[2:]]
            state = "inside"
        elif head == ".ends" and state == "inside":
            state = "after"
        elif state == "inside" and head.startswith("x"):
            nets = [t for t in tokens[1:] if "=" not in t]
            params = [t for t in tokens[1:] if "=" in t]
            if len(nets) < 3 or tokens[1:len(nets) + 1] != nets:
                raise KpexError(f"{where}: device line not read: {line}")
            pairs = dict(p.split("=", 1) for p in params)
            if any(value(v) is None for v in pairs.values()):
                raise KpexError(f"{where}: device parameter not read: {line}")
            devices.append((tokens[0], [unescape(n) for n in nets[:-1]], nets[-1], pairs))
        elif state == "inside" and head.startswith("c"):
            farads = value(tokens[3]) if len(tokens) == 4 else None
            if farads is None or farads < 0:
                raise KpexError(f"{where}: capacitor line not read: {line}")
            capacitors.append((tokens[0], unescape(tokens[1]), unescape(tokens[2]), tokens[3]))
        else:
            raise KpexError(f"{where}: line not read: {line}")
    if state != "after":
        raise KpexError(f"cell {cell}: netlist {path} holds no complete subcircuit {cell}")
    return {"ports": ports, "devices": devices, "capacitors": capacitors}


def wiring_capacitance(path):
    """Sum of every capacitor of the netlist's one subcircuit, in fF. It reads klayout-pex's form
    and Magic's (which adds resistors that tie its substrate to ground). A netlist without any
    capacitor is refused, because every drawn cell has wiring."""
    lines = spice_lines(path, "netlist")
    total, count, state = 0.0, 0, "before"
    for number, line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and state == "before":
            state = "inside"
        elif head == ".ends" and state == "inside":
            state = "after"
        elif state == "inside" and head[0] in "xmr":
            continue
        elif state == "inside" and head[0] == "c":
            farads = value(tokens[3]) if len(tokens) == 4 else None
            if farads is None or farads < 0:
                raise KpexError(f"netlist {path}, line {number}: capacitor line not read: {line}")
            total += farads
            count += 1
        else:
            raise KpexError(f"netlist {path}, line {number}: line not read: {line}")
    if state != "after":
        raise KpexError(f"netlist {path} holds no complete subcircuit")
    if count == 0:
        raise KpexError(f"netlist {path} holds no capacitor")
    return total * 1e15


# SCHEMATIC

def schematic_ports(cell, schematic, what="schematic"):
    """The ports of .subckt cell in a SPICE file, a schematic or an extracted netlist."""
    for _, line in spice_lines(schematic, f"cell {cell}: {what}"):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            return tokens[2:]
    raise KpexError(f"cell {cell}: {what} {schematic} has no .subckt {cell}")


def device_key(model, w, l):
    """w and l in um, on the comparison grid."""
    return model, round(w / SIZE_GRID), round(l / SIZE_GRID)


def schematic_devices(cell, schematic):
    """Counter of (model, w, l) keys, one per finger, as the extraction sees a device of ng
    fingers."""
    try:
        table = cells.devices(cell, schematic)
    except cells.CellError as e:
        raise KpexError(str(e)) from None
    out = Counter()
    for model, w, l, ng in table.values():
        out[device_key(model, w / ng, l)] += ng
    return out


def extracted_devices(cell, devices):
    out = Counter()
    for name, _, model, params in devices:
        try:
            w, l = (value(params[k]) * 1e6 for k in ("w", "l"))
        except KeyError:
            raise KpexError(f"cell {cell}: extracted device {name} has no w and l") from None
        out[device_key(model, w, l)] += 1
    return out


def describe(keys):
    return ", ".join(f"{n} x {m} w={w * SIZE_GRID:g}u l={l * SIZE_GRID:g}u"
                     for (m, w, l), n in sorted(keys.items())) or "none"


def check_devices(cell, devices, schematic):
    """DR-1 for klayout-pex: the extracted devices are the schematic's by model, w, l and count."""
    want, got = schematic_devices(cell, schematic), extracted_devices(cell, devices)
    if want != got:
        raise KpexError(f"cell {cell}: extracted devices differ from the schematic's: "
                        f"missing {describe(want - got)}; extra {describe(got - want)}")


# REWRITING

def clean_names(cell, nets, ports):
    """{net: name ngspice reads as that net}. Ports keep their names. Another net whose name
    ngspice cannot read, or reads as ground, is given a legal one. ngspice folds case, so two nets
    whose names differ only in case are refused."""
    seen = {}
    for net in [*ports, *nets]:
        if seen.setdefault(net.lower(), net) != net:
            raise KpexError(f"cell {cell}: nets {seen[net.lower()]} and {net} differ only in case, "
                            f"and ngspice would join them")

    names = {p: p for p in ports}
    for net in nets:
        if net not in names and LEGAL.match(net) and net.lower() not in RESERVED:
            names[net] = net
    taken = {n.lower() for n in names.values()} | RESERVED
    for net in nets:
        if net in names:
            continue
        base = re.sub(r"[^A-Za-z0-9_]", "_", net)
        if not base[:1].isalpha():
            base = "n" + base
        name, index = base, 1
        while name.lower() in taken:
            name, index = f"{base}_{index}", index + 1
        names[net] = name
        taken.add(name.lower())
    return names


def rewrite(cell, raw, schematic):
    """The netlist that ngspice reads with the kit's models, instantiated as the schematic's
    subcircuit: ports in the schematic's order, kpex's substrate tied to ground, legal net names,
    devices and capacitors as extracted, and a leak on each net that only capacitors reach."""
    netlist = read(raw, cell)
    ports = schematic_ports(cell, schematic)
    for port in ports:
        if port not in netlist["ports"]:
            raise KpexError(f"cell {cell}: the extracted netlist lacks the schematic's port {port} "
                            f"(its ports: {' '.join(netlist['ports'])})")
    extra = [p for p in netlist["ports"] if p not in ports and p != SUBSTRATE]
    if extra:
        raise KpexError(f"cell {cell}: the extracted netlist has ports that the schematic lacks: "
                        f"{' '.join(extra)}")
    check_devices(cell, netlist["devices"], schematic)

    nets = []
    for _, terminals, _, _ in netlist["devices"]:
        nets += terminals
    for _, a, b, _ in netlist["capacitors"]:
        nets += [a, b]
    nets = list(dict.fromkeys(n for n in nets if n != SUBSTRATE))
    names = clean_names(cell, nets, ports)
    names[SUBSTRATE] = GROUND

    # The kit's device models add their own fringe and overlap estimate unless pre_layout=0, and
    # the extracted capacitors already hold the wiring, so every device gets pre_layout=0 as in
    # Magic's netlist.
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for name, terminals, model, params in netlist["devices"]:
        params = {**params, "pre_layout": "0"}
        lines.append(" ".join([name, *(names[n] for n in terminals), model,
                               *(f"{k}={v}" for k, v in params.items())]))
    for name, a, b, text in netlist["capacitors"]:
        lines.append(f"{name} {names[a]} {names[b]} {text}")

    # A net that only capacitors reach leaves the operating point singular, so it gets a leak to
    # ground of the value that Magic's Rfloat lines use.
    connected = set(ports) | {n for _, terminals, _, _ in netlist["devices"] for n in terminals}
    for index, net in enumerate(n for n in nets if n not in connected):
        lines.append(f"Rfloat{index} {names[net]} {GROUND} {FLOAT_LEAK}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


# EXTRACTION

def extract(cell, gds, schematic, run_dir, kpex=KPEX):
    """Runs kpex on one cell in run_dir, one thread, capacitances only, and returns the path of
    its netlist. kpex exits 0 also when its own LVS finds that the layout does not match the
    schematic, so its LVS log is read for the verdict."""
    if not (os.path.isfile(kpex) and os.access(kpex, os.X_OK)):
        raise KpexError(f"cell {cell}: no kpex executable at {kpex} (`make kpex` makes the venv "
                        f"{os.path.relpath(VENV, ROOT)})")
    for what, path in (("layout", gds), ("schematic", schematic)):
        if not os.path.isfile(path):
            raise KpexError(f"cell {cell}: {what} {path} is missing")
    os.makedirs(run_dir, exist_ok=True)
    out_dir = os.path.join(run_dir, "kpex")
    raw = os.path.join(run_dir, f"{cell}.kpex.spice")
    log = os.path.join(run_dir, "kpex.log")
    if os.path.exists(raw):
        os.remove(raw)
    shutil.rmtree(out_dir, ignore_errors=True)

    # the LVS database is not cached, so a rebuilt layout is never judged by an old one
    args = [kpex, "extract", "--pdk", PDK, "--2.5D", "--mode", "CC", "--threads", "1",
            "--gds", os.path.abspath(gds), "--schematic", os.path.abspath(schematic),
            "--cell", cell, "--out-dir", out_dir, "--out-netlist", raw, "--cache-lvs", "false"]
    with open(log, "w", encoding="utf-8") as f:
        try:
            r = subprocess.run(args, cwd=run_dir, stdout=f, stderr=subprocess.STDOUT)
        except OSError as e:
            raise KpexError(f"cell {cell}: kpex could not be started: {e}") from None
    if r.returncode != 0:
        raise KpexError(f"cell {cell}: kpex exited with {r.returncode}; see {log}")
    if not os.path.isfile(raw):
        raise KpexError(f"cell {cell}: kpex wrote no netlist {raw}; see {log}")

    lvs_logs = glob.glob(os.path.join(out_dir, "*", f"{cell}_lvs.log"))
    if len(lvs_logs) != 1:
        raise KpexError(f"cell {cell}: kpex left {len(lvs_logs)} LVS logs in {out_dir}, not one")
    with open(lvs_logs[0], encoding="utf-8", errors="replace") as f:
        text = f.read()
    if "Netlists don't match" in text:
        raise KpexError(f"cell {cell}: kpex's LVS finds that the layout does not match the "
                        f"schematic; see {lvs_logs[0]}")
    if "Netlists match" not in text:
        raise KpexError(f"cell {cell}: kpex's LVS log {lvs_logs[0]} gives no verdict")
    return raw


def generator(raw):
    with open(raw, encoding="utf-8") as f:
        m = re.search(r"created by (KLayout-PEX \S+)", f.read())
    return m.group(1) if m else "KLayout-PEX"


def netlist(cell, gds, schematic, run_dir, kpex=KPEX):
    """Extracts one cell with klayout-pex in run_dir and returns the path of a netlist that ngspice
    reads with the kit's models, as the schematic's subcircuit."""
    raw = extract(cell, gds, schematic, run_dir, kpex)
    body = rewrite(cell, raw, schematic)
    path = os.path.join(run_dir, f"{cell}.spice")
    with open(path, "w", encoding="utf-8") as f:
        f.write(f"* {cell}, extracted by {generator(raw)} (--2.5D --mode CC), rewritten by kw.kpex\n"
                f"* Ports in the schematic's order, net names legal for ngspice, {SUBSTRATE} on 0, "
                f"floating nets leaked to 0\n")
        f.write(body)
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python -m kw.kpex",
        description="Extracts cells with klayout-pex (capacitances only) into a netlist with the "
                    "schematic's ports, checks its devices against the schematic and prints its "
                    "wiring capacitance.")
    ap.add_argument("cells", nargs="*", help="cells to extract")
    ap.add_argument("--gds", default=os.path.join(ROOT, "build", "gds"),
                    help="folder of CELL.gds (default build/gds)")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "kpex"),
                    help="run folders, one per cell (default build/kpex)")
    ap.add_argument("--capacitance", nargs="+", metavar="NETLIST", default=[],
                    help="print the wiring capacitance of these netlists (kpex's or Magic's)")
    a = ap.parse_args(argv)
    if not a.cells and not a.capacitance:
        ap.error("give cells to extract or --capacitance NETLIST")

    status = 0
    for cell in a.cells:
        try:
            path = netlist(cell, os.path.join(a.gds, f"{cell}.gds"),
                           os.path.join(cells.CELLS_DIR, cell, f"{cell}.spice"),
                           os.path.join(a.out, cell))
            print(f"{cell}: {path}, wiring {wiring_capacitance(path):.4f} fF")
        except KpexError as e:
            print(f"error: {e}", file=sys.stderr)
            status = 1
    for path in a.capacitance:
        try:
            print(f"{path}: wiring {wiring_capacitance(path):.4f} fF")
        except KpexError as e:
            print(f"error: {e}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
