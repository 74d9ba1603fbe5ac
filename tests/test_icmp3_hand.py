import math
import os
import re
import time

import pytest

from conftest import ROOT, THREADS, run

CORNERS = ("typ", "slow")
LINES = ("_all", "_each")
UNIT = 40e-6
# the line's whole capacitance, read in all and per section
LINE_C = {"_all": 20e-15, "_each": 100e-15}
SCHEMATIC = os.path.join(ROOT, "cells", "kw_icmp3", "kw_icmp3.spice")

EPS0 = 8.854e-12
CHARGE = 1.602e-19
MODELS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")


# THE KIT'S MODEL CARD

def corner_factors(path, section="mos_tt"):
    """The .param factors of one section of the kit's corner library, by name."""
    with open(path, encoding="utf-8") as f:
        text = f.read()
    m = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    assert m, f"{path}: no section {section}"
    return {k: float(v) for k, v in re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", m[1])}


def model_values(path, model, names, factors, pre_layout=0):
    """The named parameters of the first .model card called model, each expression evaluated with
    the corner's factors and pre_layout (0 for an extracted netlist's devices)."""
    with open(path, encoding="utf-8") as f:
        text = f.read()
    m = re.search(rf"^\.model\s+{model}\s.*?(?=^\.model|\Z)", text, re.M | re.S)
    assert m, f"{path}: no model card {model}"
    found = {}
    for name in names:
        v = re.search(rf"\b{name}\s*=\s*('[^']*'|\S+)", m[0])
        assert v, f"{path}: {model} has no {name}"
        expression = re.sub(r"\b[a-z]\w*\b", lambda w: repr(
            pre_layout if w[0] == "pre_layout" else factors[w[0]]), v[1].strip("'"))
        assert re.fullmatch(r"[-+*/(). 0-9e]+", expression), f"{path}: {name} = {v[1]} not read"
        found[name] = float(eval(expression))  # arithmetic only, checked above
    return found


CARD = model_values(os.path.join(MODELS, "sg13g2_moshv_parm.lib"), "sg13g2_hv_nmos_psp",
                    ("toxo", "epsroxo", "nsubo", "vfbo", "lov"),
                    corner_factors(os.path.join(MODELS, "cornerMOShv.lib")))
COX = CARD["epsroxo"] * EPS0 / CARD["toxo"]
NSUB = CARD["nsubo"]
VFB = CARD["vfbo"]
LOV = CARD["lov"]


def folder(out, bench, corner):
    return os.path.join(out, "spec", bench, corner)


def signoff_sim(out, benches, *options):
    """One `signoff sim` of the benches into out, its runs THREADS at a time."""
    return run(["signoff", "sim", "signoff/kw.toml", *benches, "--samples", "0", "-j", str(THREADS),
                "--out", str(out), *options])


FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=(.*)$")


def read_figures(path, since, names):
    """{name: value} of the named figures in an ngspice log, refusing a stale log, a missing
    figure, one printed twice and a value that is not one finite number."""
    assert os.path.getmtime(path) >= since, f"{path} was not written by this run"
    found = {}
    with open(path, encoding="utf-8") as f:
        for line in f:
            m = FIGURE.match(line.strip())
            if m and m[1] in names:
                assert m[1] not in found, f"{path}: {m[1]} twice"
                value = float(m[2])
                assert math.isfinite(value), f"{path}: {line.strip()}"
                found[m[1]] = value
    missing = sorted(set(names) - set(found))
    assert not missing, f"{path}: {missing} not printed"
    return found


def wiring(cells, since):
    """Wiring capacitance (F) on IIN in an extracted netlist, refusing a stale netlist and one
    that was not extracted."""
    assert os.path.getmtime(cells) >= since, f"{cells} was not written by this run"
    with open(cells, encoding="utf-8") as f:
        text = f.read()
    assert "extracted" in text.split(".subckt")[0], f"{cells} is not an extracted netlist"
    found = [float(m[1]) for m in re.finditer(r"^C\S*\s+(?:IIN\s+\S+|\S+\s+IIN)\s+(\S+)\s*$", text, re.M)]
    assert found, f"{cells}: no capacitance on IIN"
    return sum(found)


# HAND FORMULAS

def pin_charge(cin_0, cin_1, v_trip):
    """Charge (C) that takes the pin from 0 V to v_trip, with its capacitance taken as the mean of
    the values at 0 and at I."""
    return (cin_0 + cin_1) / 2 * v_trip


def inverter_time(delay, q_pin, unit):
    """What the 0 to I delay without the line leaves after the pin's charge time."""
    left = delay - q_pin / unit
    assert left > 0, f"the pin's charge time {q_pin / unit} s exceeds the delay {delay} s"
    return left


def slowest_edge(delay, q_pin, c_line, v_trip, unit):
    """0 to I delay through the line: the pin's and the line's charge to v_trip over I, plus the
    inverters' time from the delay without the line."""
    return (q_pin + c_line * v_trip) / unit + inverter_time(delay, q_pin, unit)


def gates(schematic):
    """(gate area in m2, overlap width in m) of the NMOS gates on IIN. A drain on IIN adds no
    overlap, because it is the gate's own node."""
    area = width = 0.0
    with open(schematic, encoding="utf-8") as f:
        for line in f:
            parts = line.split()
            if len(parts) > 5 and parts[0].upper().startswith("M") and parts[2] == "IIN":
                size = dict(p.split("=") for p in parts[6:])
                w, length = (float(size[k].rstrip("u")) * 1e-6 for k in ("w", "l"))
                count = int(size.get("m", "1"))
                area += count * w * length
                width += count * w * ((parts[1] != "IIN") + (parts[3] != "IIN"))
    assert area > 0, f"{schematic}: no gate on IIN"
    return area, width


def cin_saturated(area, width, wires):
    """Pin capacitance at I: two thirds of the gates' oxide, the overlaps and the wiring."""
    return 2 / 3 * COX * area + COX * LOV * width + wires


def cin_depleted(area, width, wires):
    """Pin capacitance at 0 V: the oxide in series with the depletion layer under it, at a gate
    0.90 V above flat band, then the overlaps and the wiring."""
    gamma = math.sqrt(2 * CHARGE * 11.7 * EPS0 * NSUB) / COX
    return COX * area / math.sqrt(1 + 4 * (0 - VFB) / gamma ** 2) + COX * LOV * width + wires


# RUNS

# the tests that read the runs share one xdist worker, so that the runs are made once
SAME_RUN = pytest.mark.xdist_group("icmp3_hand")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Figures of both benches at each corner, from one run of each through signoff, and the
    wiring on IIN of the netlist they ran on."""
    names = {
        "icmp3": ["delay_0_1_ns", "vin_half_v", "cin_0_ff", "cin_1_ff"]
        + [f"delay_{c}{line}_ns" for c in ("0_1", "worst") for line in ("",) + LINES],
        "icmp3_rate": [f"level_hold{line}_ns" for line in ("",) + LINES],
    }
    out = tmp_path_factory.mktemp("signoff")
    since = time.time() - 1  # file times can be coarser than the clock
    r = signoff_sim(out, names)
    found = {corner: {} for corner in CORNERS}
    for bench in names:
        for corner in CORNERS:
            path = os.path.join(folder(out, bench, corner), "run.log")
            assert os.path.exists(path), r.stdout + r.stderr
            found[corner].update(read_figures(path, since, names[bench]))
    return found, wiring(os.path.join(folder(out, "icmp3", "typ"), "cells.spice"), since)


@pytest.fixture(scope="module")
def figures(runs):
    return runs[0]


@pytest.fixture(scope="module")
def wires(runs):
    return runs[1]


# SLOWEST EDGE
# Behind either line the 0 to I edge is the slowest, and it lies within 35 % of the hand figure.

@SAME_RUN
@pytest.mark.parametrize("line", LINES)
@pytest.mark.parametrize("corner", CORNERS)
def test_slowest_edge_against_hand(figures, corner, line):
    found = figures[corner]
    q_pin = pin_charge(found["cin_0_ff"] * 1e-15, found["cin_1_ff"] * 1e-15, found["vin_half_v"])
    hand = slowest_edge(found["delay_0_1_ns"] * 1e-9, q_pin, LINE_C[line], found["vin_half_v"], UNIT)
    assert found[f"delay_worst{line}_ns"] == found[f"delay_0_1{line}_ns"]
    assert found[f"delay_0_1{line}_ns"] * 1e-9 == pytest.approx(hand, rel=0.35)


# RATE
# A level must settle before the next change, so the shortest hold is near the worst delay.
@SAME_RUN
@pytest.mark.parametrize("line", ("",) + LINES)
@pytest.mark.parametrize("corner", CORNERS)
def test_rate_against_worst_delay(figures, corner, line):
    found = figures[corner]
    assert found[f"level_hold{line}_ns"] == pytest.approx(found[f"delay_worst{line}_ns"], rel=0.35)


# INPUT CAPACITANCE
# both corners against the hand figures from the typical model card, within 30 %
@SAME_RUN
@pytest.mark.parametrize("corner", CORNERS)
def test_capacitance_against_gate_area(figures, wires, corner):
    area, width = gates(SCHEMATIC)
    found = figures[corner]
    assert found["cin_0_ff"] * 1e-15 == pytest.approx(cin_depleted(area, width, wires), rel=0.3)
    assert found["cin_1_ff"] * 1e-15 == pytest.approx(cin_saturated(area, width, wires), rel=0.3)


# HAND FORMULAS WITH MADE-UP NUMBERS

def test_slowest_edge_formula():
    q_pin = pin_charge(10e-15, 30e-15, 1.0)
    assert q_pin == pytest.approx(20e-15)
    # 20 fC of pin and 100 fC of line over 40 uA, plus 1 ns less the pin's 0.5 ns
    assert slowest_edge(1e-9, q_pin, 100e-15, 1.0, 40e-6) == pytest.approx(3.5e-9)
    assert slowest_edge(1e-9, q_pin, 0, 1.0, 40e-6) == pytest.approx(1e-9)


def test_charge_longer_than_delay_refused():
    with pytest.raises(AssertionError):
        inverter_time(0.4e-9, 20e-15, 40e-6)


def test_capacitance_formulas():
    area, width = 6e-12, 10e-6
    assert cin_saturated(area, width, 0) - cin_saturated(area, 0, 0) == pytest.approx(COX * LOV * width)
    assert cin_saturated(area, 0, 3e-15) == pytest.approx(2 / 3 * COX * area + 3e-15)
    # depletion under the oxide: less than the oxide alone, more than a tenth of it
    assert 0.1 * COX * area < cin_depleted(area, 0, 0) < COX * area
    assert cin_depleted(2 * area, 0, 0) == pytest.approx(2 * cin_depleted(area, 0, 0))


def test_gates_of_the_schematic(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt c IIN X VSS VPW\n"
                    "MN1 IIN IIN VSS VPW sg13_hv_nmos w=2u l=1u ng=2 m=1\n"
                    "MN2 X IIN VSS VPW sg13_hv_nmos w=3u l=0.5u ng=1 m=2\n"
                    "MN3 X VSS VSS VPW sg13_hv_nmos w=5u l=1u ng=1 m=1\n"
                    ".ends c\n", encoding="utf-8")
    area, width = gates(path)
    assert area == pytest.approx(5e-12)
    assert width == pytest.approx(14e-6)
    path.write_text(".subckt c IIN\n.ends c\n", encoding="utf-8")
    with pytest.raises(AssertionError):
        gates(path)


# READERS

def write(folder, name, lines):
    path = folder / name
    path.write_text("".join(line + "\n" for line in lines), encoding="utf-8")
    return path


def test_reader_reads(tmp_path):
    path = write(tmp_path, "run.log", ["Doing analysis", "cross_0_1           =  2.16e-08",
                                       "delay_0_1_ns = 1.57857", "cin_0_ff = 7.9E-11"])
    assert read_figures(path, 0, ["delay_0_1_ns", "cin_0_ff"]) == {"delay_0_1_ns": 1.57857, "cin_0_ff": 7.9e-11}


@pytest.mark.parametrize("lines", [
    ["delay_0_1_ns = 1.5"],
    ["delay_0_1_ns = 1.5", "cin_0_ff ="],
    ["delay_0_1_ns = 1.5", "cin_0_ff = 1.2 3.4"],
    ["delay_0_1_ns = 1.5", "cin_0_ff = nan"],
    ["delay_0_1_ns = 1.5", "cin_0_ff = 14", "cin_0_ff = 15"],
    [],
], ids=["missing", "empty value", "two values", "nan", "twice", "empty log"])
def test_reader_refuses(tmp_path, lines):
    path = write(tmp_path, "run.log", lines)
    with pytest.raises((AssertionError, ValueError)):
        read_figures(path, 0, ["delay_0_1_ns", "cin_0_ff"])


def test_reader_refuses_stale(tmp_path):
    path = write(tmp_path, "run.log", ["delay_0_1_ns = 1.5"])
    with pytest.raises(AssertionError):
        read_figures(path, time.time() + 60, ["delay_0_1_ns"])


def test_wiring_reads_the_extracted_pin(tmp_path):
    path = write(tmp_path, "cells.spice", ["* kw_icmp3, extracted by Magic", ".subckt kw_icmp3 IIN IREF",
                                           "Cw14 IIN IREF 7.5e-16", "Cw15 VDD IIN 1.5e-16",
                                           "Cw16 VDD IREF 9e-16", ".ends kw_icmp3"])
    assert wiring(path, 0) == pytest.approx(9e-16)


@pytest.mark.parametrize("lines", [
    ["* kw_icmp3", ".subckt kw_icmp3 IIN IREF", "Cw14 IIN IREF 7.5e-16", ".ends kw_icmp3"],
    ["* kw_icmp3, extracted by Magic", ".subckt kw_icmp3 IIN IREF", "Cw16 VDD IREF 9e-16", ".ends kw_icmp3"],
], ids=["schematic", "no capacitance on IIN"])
def test_wiring_refuses(tmp_path, lines):
    path = write(tmp_path, "cells.spice", lines)
    with pytest.raises(AssertionError):
        wiring(path, 0)


def test_wiring_refuses_stale(tmp_path):
    path = write(tmp_path, "cells.spice", ["* kw_icmp3, extracted by Magic", ".subckt kw_icmp3 IIN",
                                           "Cw14 IIN IREF 7.5e-16", ".ends kw_icmp3"])
    with pytest.raises(AssertionError):
        wiring(path, time.time() + 60)


# MODEL CARD READER

def write_card(folder, body):
    path = folder / "card.lib"
    path.write_text(".model other_psp psp103va type = +1\n+ toxo = 1e-9\n"
                    f".model sg13g2_hv_nmos_psp psp103va type = +1\n{body}", encoding="utf-8")
    return str(path)


def test_card_read_with_factors(tmp_path):
    path = write_card(tmp_path, "+ toxo = '7e-09*f_toxo'  lov = '6e-08 -((1-pre_layout)*1e-08 )'\n")
    found = model_values(path, "sg13g2_hv_nmos_psp", ("toxo", "lov"), {"f_toxo": 2.0})
    assert found == pytest.approx({"toxo": 1.4e-8, "lov": 5e-8})


@pytest.mark.parametrize("body", ["+ lov = 6e-08\n", "+ toxo = '7e-09*unknown_factor'\n",
                                  "+ toxo = '__import__(1)'\n"],
                         ids=["missing", "unknown factor", "garbled"])
def test_card_refused(tmp_path, body):
    path = write_card(tmp_path, body)
    with pytest.raises((AssertionError, KeyError)):
        model_values(path, "sg13g2_hv_nmos_psp", ("toxo",), {})


def test_card_without_model_refused(tmp_path):
    path = write_card(tmp_path, "+ toxo = 7e-09\n")
    with pytest.raises(AssertionError, match="no model card"):
        model_values(path, "sg13g2_hv_pmos_psp", ("toxo",), {})


def test_corner_section_missing_refused(tmp_path):
    path = tmp_path / "corner.lib"
    path.write_text(".LIB mos_ss\n.param a = 1\n.ENDL mos_ss\n", encoding="utf-8")
    with pytest.raises(AssertionError, match="mos_tt"):
        corner_factors(str(path))
