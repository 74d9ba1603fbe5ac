import csv
import glob
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from kw import kpex

CASES = os.path.join(ROOT, "tests", "cases")
INV = os.path.join(CASES, "kpex_inv.spice")
INV_SCHEMATIC = os.path.join(CASES, "kpex_inv_schematic.spice")
TAP = os.path.join(CASES, "kpex_tap.spice")
TAP_SCHEMATIC = os.path.join(CASES, "kpex_tap_schematic.spice")
MAGIC_TAP = os.path.join(CASES, "magic_tap.spice")
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice")
GDS = os.path.join(ROOT, "build", "gds")
REAL_CELLS = ["kw_inv_1", "kw_nand2_1", "kw_tap_iso"]


def variant(tmp_path, source, old, new, count=1):
    """A copy of a case with old replaced by new; old must be in the case."""
    with open(source, encoding="utf-8") as f:
        text = f.read()
    assert text.count(old) >= count, f"{old!r} is not in {source}"
    path = tmp_path / os.path.basename(source)
    path.write_text(text.replace(old, new, count), encoding="utf-8")
    return str(path)


def subcircuit(text):
    """(ports, element lines) of the one subcircuit of a rewritten netlist."""
    lines = [ln for ln in text.splitlines() if ln and not ln.startswith("*")]
    assert lines[0].startswith(".subckt ") and lines[-1].startswith(".ends ")
    return lines[0].split()[2:], [ln.split() for ln in lines[1:-1]]


# NUMBERS

@pytest.mark.parametrize("text, farads", [("0.0113224f", 1.13224e-17), ("1.7452e-16", 1.7452e-16),
                                          ("0.68u", 0.68e-6), ("6.8e-07", 6.8e-7), ("2meg", 2e6),
                                          ("0.1fF", 1e-16), ("1F", 1e-15)])
def test_value(text, farads):
    assert kpex.value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.2.3f", "0.1xf", "", "f"])
def test_garbled_value(text):
    assert kpex.value(text) is None


# WIRING CAPACITANCE

@pytest.mark.parametrize("path, femtos", [(INV, 1.0), (TAP, 0.6), (MAGIC_TAP, 0.6)])
def test_capacitance_sum(path, femtos):
    # hand sums, given in each case's comment
    assert kpex.wiring_capacitance(path) == pytest.approx(femtos, abs=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("Cw3 VPW VSS 7e-17", "Cw3 VPW VSS 7e-1x7", "capacitor line not read"),
    ("Cw3 VPW VSS 7e-17", "Cw3 VPW VSS -7e-17", "capacitor line not read"),
    ("Cw3 VPW VSS 7e-17", "Cw3 VPW VSS", "capacitor line not read"),
    ("Cw3 VPW VSS 7e-17", "Lw3 VPW VSS 7e-17", "line not read"),
    (".ends case_tap", "", "no complete subcircuit"),
    (".subckt case_tap VDD VSS VPW", "", "line not read"),
])
def test_capacitance_sum_refuses(tmp_path, old, new, message):
    with pytest.raises(kpex.KpexError, match=message):
        kpex.wiring_capacitance(variant(tmp_path, MAGIC_TAP, old, new))


def test_capacitance_sum_refuses_no_capacitor(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt case_tap VDD VSS VPW\nRfloat0 VDD 0 1e15\n.ends case_tap\n")
    with pytest.raises(kpex.KpexError, match="no capacitor"):
        kpex.wiring_capacitance(str(path))


def test_capacitance_sum_refuses_missing_file(tmp_path):
    with pytest.raises(kpex.KpexError, match="cannot be read"):
        kpex.wiring_capacitance(str(tmp_path / "none.spice"))


# REWRITING

def test_ports_in_schematic_order():
    ports, elements = subcircuit(kpex.rewrite("case_inv", INV, INV_SCHEMATIC))
    assert ports == ["A", "Y", "VDD", "VSS", "VPW"]
    devices = {e[0]: e[1:6] for e in elements if e[0].startswith("X")}
    assert devices == {"X$1": ["Y", "A", "VSS", "VPW", "sg13_hv_nmos"],
                       "X$2": ["Y", "A", "VDD", "VDD", "sg13_hv_pmos"]}


def test_devices_kept_as_extracted_with_pre_layout_off():
    _, elements = subcircuit(kpex.rewrite("case_inv", INV, INV_SCHEMATIC))
    nmos = next(e for e in elements if e[0] == "X$1")
    assert nmos[6:] == ["w=6.8e-07", "l=6e-07", "as=2.312e-13", "ad=2.312e-13",
                        "ps=2.04e-06", "pd=2.04e-06", "pre_layout=0"]


def test_net_names_made_legal():
    _, elements = subcircuit(kpex.rewrite("case_inv", INV, INV_SCHEMATIC))
    capacitors = {e[0]: e[1:] for e in elements if e[0].startswith("C")}
    assert capacitors["Cext_1"] == ["n_6", "A", "0.05f"]
    assert capacitors["Cext_2"] == ["n_6", "VSS", "0.1f"]
    for e in elements:
        nets = e[1:5] if e[0].startswith("X") else e[1:3]
        assert all(re.match(r"[A-Za-z_]\w*$|0$", n) for n in nets), e


def test_floating_net_leaks_to_ground():
    _, elements = subcircuit(kpex.rewrite("case_inv", INV, INV_SCHEMATIC))
    leaks = [e for e in elements if e[0].startswith("R")]
    assert leaks == [["Rfloat0", "n_6", "0", "1e15"]]


def test_clean_name_avoids_a_taken_name(tmp_path):
    path = variant(tmp_path, INV, "Cext_8 VPW Y 0.05f", "Cext_8 VPW Y 0.05f\nCext_9 n_6 Y 0.01f")
    _, elements = subcircuit(kpex.rewrite("case_inv", path, INV_SCHEMATIC))
    capacitors = {e[0]: e[1:3] for e in elements if e[0].startswith("C")}
    assert capacitors["Cext_9"] == ["n_6", "Y"]
    assert capacitors["Cext_1"] == ["n_6_1", "A"]


@pytest.mark.parametrize("name", ["0", "gnd", "GND"])
def test_ground_names_renamed(tmp_path, name):
    path = variant(tmp_path, INV, "\\$6", name, count=2)
    _, elements = subcircuit(kpex.rewrite("case_inv", path, INV_SCHEMATIC))
    capacitors = {e[0]: e[1:3] for e in elements if e[0].startswith("C")}
    assert capacitors["Cext_1"][0] not in ("0", "gnd", "GND")
    assert capacitors["Cext_1"][0] == capacitors["Cext_2"][0]


def test_nets_differing_in_case_refused(tmp_path):
    path = variant(tmp_path, INV, "Cext_1 \\$6 A", "Cext_1 \\$6 a")
    with pytest.raises(kpex.KpexError, match="case_inv: nets A and a differ only in case"):
        kpex.rewrite("case_inv", path, INV_SCHEMATIC)


def test_substrate_port_tied_to_ground():
    ports, elements = subcircuit(kpex.rewrite("case_tap", TAP, TAP_SCHEMATIC))
    assert ports == ["VDD", "VSS", "VPW"]
    assert ["Cext_3", "VDD", "0", "0.16f"] in elements
    assert not [e for e in elements if not e[0].startswith("C")]


# REFUSALS OF A NETLIST

@pytest.mark.parametrize("old, new, message", [
    ("Cext_5 A Y 0.075f", "Rext_5 A Y 10", "line 13: line not read"),
    ("Cext_5 A Y 0.075f", "Cext_5 A Y 0.0.75f", "line 13: capacitor line not read"),
    ("Cext_5 A Y 0.075f", "Cext_5 A Y", "capacitor line not read"),
    ("w=6.8e-07", "w=6.8e-0x7", "device parameter not read"),
    ("X$1 Y A VSS VPW", "X$1 Y A VSS VPW w=1 sg13_hv_nmos", "device line not read"),
    (".SUBCKT case_inv", ".SUBCKT other_inv", "the subcircuit is not case_inv"),
    (".ENDS case_inv", "", "no complete subcircuit"),
])
def test_unreadable_netlist_refused(tmp_path, old, new, message):
    path = variant(tmp_path, INV, old, new)
    with pytest.raises(kpex.KpexError, match=re.escape(message)) as e:
        kpex.rewrite("case_inv", path, INV_SCHEMATIC)
    assert "cell case_inv" in str(e.value)


def test_leading_continuation_refused(tmp_path):
    path = tmp_path / "lead.spice"
    path.write_text("* title\n+ ps=2.04e-06\n.SUBCKT case_inv VSS Y A VDD VPW\n.ENDS case_inv\n")
    with pytest.raises(kpex.KpexError, match="line 2: a continuation with no line before it"):
        kpex.rewrite("case_inv", str(path), INV_SCHEMATIC)


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(kpex.KpexError, match="cell case_inv: netlist .* cannot be read"):
        kpex.rewrite("case_inv", str(tmp_path / "none.spice"), INV_SCHEMATIC)


def test_missing_port_refused(tmp_path):
    path = variant(tmp_path, INV, ".SUBCKT case_inv VSS Y A VDD VPW", ".SUBCKT case_inv VSS Y A VDD")
    with pytest.raises(kpex.KpexError, match="case_inv: the extracted netlist lacks the schematic's port VPW"):
        kpex.rewrite("case_inv", path, INV_SCHEMATIC)


def test_extra_port_refused(tmp_path):
    path = variant(tmp_path, INV, ".SUBCKT case_inv VSS Y A VDD VPW", ".SUBCKT case_inv VSS Y A VDD VPW CLK")
    with pytest.raises(kpex.KpexError, match="case_inv: .* ports that the schematic lacks: CLK"):
        kpex.rewrite("case_inv", path, INV_SCHEMATIC)


# DEVICES AGAINST THE SCHEMATIC (DR-1)

@pytest.mark.parametrize("old, new", [
    ("sg13_hv_nmos w=6.8e-07", "sg13_hv_pmos w=6.8e-07"),    # model
    ("w=6.8e-07", "w=6.81e-07"),                             # w one step past the grid
    ("w=6.8e-07", "w=6.79e-07"),
    ("l=5e-07", "l=5.01e-07"),                               # l
    ("X$2 Y A VDD VDD sg13_hv_pmos", "X$2 Y A VDD VDD sg13_hv_nmos"),
])
def test_device_differs(tmp_path, old, new):
    path = variant(tmp_path, INV, old, new)
    with pytest.raises(kpex.KpexError, match="case_inv: extracted devices differ from the schematic's"):
        kpex.rewrite("case_inv", path, INV_SCHEMATIC)


def test_device_size_within_grid_accepted(tmp_path):
    path = variant(tmp_path, INV, "w=6.8e-07", "w=6.8004e-07")
    kpex.rewrite("case_inv", path, INV_SCHEMATIC)


def test_device_missing(tmp_path):
    path = variant(tmp_path, INV, "X$2 Y A VDD VDD sg13_hv_pmos w=1.02e-06 l=5e-07 as=3.468e-13 ad=3.468e-13\n"
                                  "+ ps=2.72e-06 pd=2.72e-06\n", "")
    with pytest.raises(kpex.KpexError, match=r"missing 1 x sg13_hv_pmos w=1.02u l=0.5u; extra none"):
        kpex.rewrite("case_inv", path, INV_SCHEMATIC)


def test_device_extra(tmp_path):
    path = variant(tmp_path, INV, "Cext_1", "X$3 Y A VDD VDD sg13_hv_pmos w=1.02e-06 l=5e-07\nCext_1")
    with pytest.raises(kpex.KpexError, match=r"missing none; extra 1 x sg13_hv_pmos w=1.02u l=0.5u"):
        kpex.rewrite("case_inv", path, INV_SCHEMATIC)


def test_device_without_size(tmp_path):
    path = variant(tmp_path, INV, " l=6e-07", "")
    with pytest.raises(kpex.KpexError, match=r"case_inv: extracted device X\$1 has no w and l"):
        kpex.rewrite("case_inv", path, INV_SCHEMATIC)


def test_fingers_counted_one_by_one(tmp_path):
    # a schematic device of two fingers is two extracted devices of half its width
    schematic = variant(tmp_path, INV_SCHEMATIC, "w=1.02u l=0.5u ng=1", "w=2.04u l=0.5u ng=2")
    path = variant(tmp_path, INV, "Cext_1", "X$3 Y A VDD VDD sg13_hv_pmos w=1.02e-06 l=5e-07\nCext_1")
    kpex.rewrite("case_inv", path, schematic)
    with pytest.raises(kpex.KpexError, match="differ"):
        kpex.rewrite("case_inv", INV, schematic)


# THE KPEX RUN, WITH A STAND-IN

STUB = """#!{python}
# Stand-in for kpex in kw.kpex's tests: records its arguments and behaves as MODE says.
import os, shutil, sys
args = sys.argv[1:]
open("argv.txt", "w").write("\\n".join(args))
option = lambda name: args[args.index(name) + 1]
if "{mode}" == "fail":
    sys.exit(3)
cell = option("--cell")
folder = os.path.join(option("--out-dir"), cell + "__" + cell)
os.makedirs(folder, exist_ok=True)
if "{mode}" != "nolog":
    verdict = {{"mismatch": "ERROR : Netlists don't match", "noverdict": "LVS Total Run time 1 s"}}
    open(os.path.join(folder, cell + "_lvs.log"), "w").write(
        verdict.get("{mode}", "INFO : Congratulations! Netlists match.") + "\\n")
if "{mode}" != "nonetlist":
    shutil.copy("{netlist}", option("--out-netlist"))
"""


def stub(tmp_path, mode, netlist=INV):
    path = tmp_path / "kpex"
    path.write_text(STUB.format(python=sys.executable, mode=mode, netlist=netlist))
    path.chmod(0o755)
    return str(path)


def run_stub(tmp_path, mode):
    return kpex.netlist("case_inv", INV_SCHEMATIC, INV_SCHEMATIC, str(tmp_path / "run"),
                        kpex=stub(tmp_path, mode))


def test_stub_run_writes_netlist(tmp_path):
    path = run_stub(tmp_path, "match")
    with open(path, encoding="utf-8") as f:
        text = f.read()
    assert subcircuit(text)[0] == ["A", "Y", "VDD", "VSS", "VPW"]
    args = (tmp_path / "run" / "argv.txt").read_text().split("\n")
    for option, value in (("--pdk", "ihp-sg13g2"), ("--mode", "CC"), ("--threads", "1"),
                          ("--cell", "case_inv"), ("--cache-lvs", "false")):
        assert args[args.index(option) + 1] == value
    assert "--2.5D" in args


@pytest.mark.parametrize("mode, message", [
    ("fail", "kpex exited with 3"),
    ("nonetlist", "kpex wrote no netlist"),
    ("mismatch", "kpex's LVS finds that the layout does not match the schematic"),
    ("noverdict", "gives no verdict"),
    ("nolog", "left 0 LVS logs"),
])
def test_stub_run_refused(tmp_path, mode, message):
    with pytest.raises(kpex.KpexError, match=re.escape(message)) as e:
        run_stub(tmp_path, mode)
    assert str(e.value).startswith("cell case_inv: ")


@pytest.mark.parametrize("mode, message", [("nonetlist", "kpex wrote no netlist"),
                                           ("nolog", "left 0 LVS logs")])
def test_earlier_run_not_taken(tmp_path, mode, message):
    # a netlist or LVS log left by an earlier run in the same folder is no answer from this one
    run_stub(tmp_path, "match")
    with pytest.raises(kpex.KpexError, match=message):
        run_stub(tmp_path, mode)


def test_missing_kpex_refused(tmp_path):
    with pytest.raises(kpex.KpexError, match="cell case_inv: no kpex executable at .*make kpex"):
        kpex.netlist("case_inv", INV_SCHEMATIC, INV_SCHEMATIC, str(tmp_path / "run"),
                     kpex=str(tmp_path / "venv" / "bin" / "kpex"))


def test_missing_layout_refused(tmp_path):
    with pytest.raises(kpex.KpexError, match="cell case_inv: layout .* is missing"):
        kpex.netlist("case_inv", str(tmp_path / "none.gds"), INV_SCHEMATIC, str(tmp_path / "run"),
                     kpex=stub(tmp_path, "match"))


# NGSPICE

def kit_models(folder):
    osdi = os.path.join(KIT, "osdi")
    for name in ("psp103.osdi", "psp103_nqs.osdi"):
        assert os.path.exists(os.path.join(osdi, name)), f"{osdi}: no {name}"
    (folder / ".spiceinit").write_text(
        "set ng_nomodcheck\n" + "".join(f"osdi {os.path.join(osdi, n)}\n" for n in ("psp103.osdi", "psp103_nqs.osdi")))
    return f".lib {os.path.join(KIT, 'models', 'cornerMOShv.lib')} mos_tt\n"


def inverter_levels(folder, netlist, cell):
    """Y at A = 0 and A = VDD, from the operating point of the netlist with the kit's models, and
    the log."""
    deck = folder / "inv.sp"
    deck.write_text(
        f"* {cell} on its rewritten netlist\n" + kit_models(folder) + f".include {netlist}\n"
        "vdd vdd 0 3.3\nvss vss 0 0\nvpw vpw 0 0\nva a 0 0\n"
        f"x1 a y vdd vss vpw {cell}\n"
        ".control\nset num_threads=1\nop\necho \"low = $&v(y)\"\nalter va 3.3\nop\n"
        "echo \"high = $&v(y)\"\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    levels = dict(re.findall(r"^(low|high) = (\S+)$", r.stdout, re.M))
    assert r.returncode == 0 and set(levels) == {"low", "high"}, r.stdout + r.stderr
    return float(levels["low"]), float(levels["high"]), r.stdout + r.stderr


def test_ngspice_reads_rewritten_case(tmp_path):
    netlist = tmp_path / "case_inv.spice"
    netlist.write_text(kpex.rewrite("case_inv", INV, INV_SCHEMATIC))
    low, high, log = inverter_levels(tmp_path, netlist, "case_inv")
    assert low == pytest.approx(3.3, abs=1e-3) and high == pytest.approx(0, abs=1e-3)
    assert not re.search(r"singular|error|warning", log, re.I), log


# MAKE

def test_make_refuses_without_python_312(tmp_path):
    r = subprocess.run(["make", "-s", "kpex", "PYTHON312=nokit-python3.12",
                        f"KPEX_VENV={tmp_path / 'venv'}"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0
    assert "klayout-pex needs Python 3.12" in r.stderr
    assert not (tmp_path / "venv").exists()


def test_make_keeps_working_venv():
    # needs the venv of `make kpex`, which `make test` makes first
    before = os.stat(kpex.KPEX).st_mtime
    r = subprocess.run(["make", "-s", "kpex"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "klayout-pex 0.6.12 in build/venv-kpex" in r.stdout
    assert os.stat(kpex.KPEX).st_mtime == before


# THE REAL KPEX

# the tests that read the runs share one xdist worker, so that the runs are made once
SAME_RUN = pytest.mark.xdist_group("kpex")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """kpex netlists of the row cells and the tap from build/gds, one run folder each; a missing
    venv or GDS fails here."""
    out = tmp_path_factory.mktemp("kpex")
    return {cell: (kpex.netlist(cell, os.path.join(GDS, f"{cell}.gds"),
                                os.path.join(ROOT, "cells", cell, f"{cell}.spice"), str(out / cell)),
                   out / cell)
            for cell in REAL_CELLS}


def csv_capacitance(folder, ports):
    """kpex's own report of the capacitances, summed as the netlist holds them: the substrate
    VSUBS is the substrate net of the netlist, a capacitance from a net to itself is left out."""
    [report] = glob.glob(str(folder / "kpex" / "*" / "*_k25d_pex_netlist.csv"))
    substrate = "sub!" if "sub!" in ports else "VPW"
    total, count = 0.0, 0
    with open(report, encoding="utf-8") as f:
        for row in csv.DictReader(f, delimiter=";"):
            a, b = (substrate if n == "VSUBS" else n for n in (row["Net1"], row["Net2"]))
            if a != b:
                total += float(row["Capacitance [fF]"])
                count += 1
    return total, count


@SAME_RUN
@pytest.mark.parametrize("cell", REAL_CELLS)
def test_real_kpex_matches_schematic(extracted, cell):
    # DR-1: netlist() refuses devices or an LVS verdict that differ from the schematic
    path, folder = extracted[cell]
    with open(path, encoding="utf-8") as f:
        ports, elements = subcircuit(f.read())
    with open(os.path.join(ROOT, "cells", cell, f"{cell}.spice"), encoding="utf-8") as f:
        schematic = re.search(r"^\.subckt\s+(.*)$", f.read(), re.M | re.I).group(1).split()
    assert ports == schematic[1:]
    with open(glob.glob(str(folder / "*.kpex.spice"))[0], encoding="utf-8") as f:
        raw_ports = re.search(r"^\.SUBCKT\s+(.*)$", f.read(), re.M).group(1).split()[1:]
    total, count = csv_capacitance(folder, raw_ports)
    # the report rounds each value to 1 aF
    assert kpex.wiring_capacitance(path) == pytest.approx(total, abs=0.0005 * count + 1e-9)


@SAME_RUN
def test_real_kpex_inverter_in_ngspice(extracted, tmp_path):
    low, high, log = inverter_levels(tmp_path, extracted["kw_inv_1"][0], "kw_inv_1")
    assert low == pytest.approx(3.3, abs=1e-3) and high == pytest.approx(0, abs=1e-3)
    assert not re.search(r"singular|error|warning", log, re.I), log


def test_real_kpex_refuses_wrong_width(tmp_path):
    # the schematic's NMOS 0.05 um wider than drawn: kpex exits 0, its LVS log says no
    schematic = variant(tmp_path, os.path.join(ROOT, "cells", "kw_inv_1", "kw_inv_1.spice"),
                        "w=0.68u", "w=0.73u")
    with pytest.raises(kpex.KpexError, match="kw_inv_1: kpex's LVS finds that the layout does not match"):
        kpex.netlist("kw_inv_1", os.path.join(GDS, "kw_inv_1.gds"), schematic, str(tmp_path / "run"))
