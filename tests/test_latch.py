import math
import os
import shutil
import subprocess

import pytest

from conftest import ROOT
from kw import char, report
from kw.char import latch, sessions

CASES = os.path.join(ROOT, "tests", "cases", "char")
CELL = "kw_srlatch"
EXTRACTED = os.path.join(ROOT, "build", "extracted", f"{CELL}.spice")
PORTS = ["S_N", "R_N", "Q", "Q_N", "VDD", "VSS", "VPW"]


def case(name):
    return os.path.join(CASES, name)


def info():
    return char.cell_logic(CELL)


def extracted():
    assert os.path.isfile(EXTRACTED), f"{EXTRACTED} is missing (python -m kw.char writes it)"
    return EXTRACTED


def committed(corner):
    from liberty.parser import parse_liberty
    return parse_liberty(open(os.path.join(ROOT, "lib", corner, f"{CELL}.lib"), encoding="utf-8").read())


# LOGIC

def test_latch_pins_and_arcs_come_from_its_model():
    got = info()
    assert char.is_latch(got)
    assert (got.inputs, got.outputs) == (["S_N", "R_N"], ["Q", "Q_N"])
    assert got.arcs == [("S_N", "Q", "negative_unate", "preset", True, True),
                        ("S_N", "Q_N", "positive_unate", "clear", False, False),
                        ("R_N", "Q_N", "negative_unate", "preset", True, True),
                        ("R_N", "Q", "positive_unate", "clear", False, False)]


def test_latch_model_with_other_pins_or_none_is_refused():
    with pytest.raises(char.CharError, match="declares inputs S_N, R_N and outputs Q;"):
        char.latch_logic(CELL, case("srlatch_wrong_pins.v"))
    with pytest.raises(char.CharError, match="cannot be read"):
        char.latch_logic(CELL, case("no_such.v"))


# THE PULSE SEARCH

def test_search_finds_the_edge_by_count():
    calls = []

    def flips(width):
        calls.append(width)
        return width >= 0.1234

    found = latch.search(flips, "case")
    assert 0.1234 <= found <= 0.1234 + latch.SEARCH_MAX_NS / 2 ** latch.SEARCH_STEPS
    assert len(calls) == latch.SEARCH_STEPS + 2


def test_search_refuses_a_bench_that_never_flips_or_flips_without_a_pulse():
    with pytest.raises(char.CharError, match="does not flip the latch"):
        latch.search(lambda w: False, "case")
    with pytest.raises(char.CharError, match="flips without a pulse"):
        latch.search(lambda w: True, "case")


@pytest.mark.parametrize("found, stated", [(0.1, 0.12), (0.1001, 0.125), (0.00701, 0.01)])
def test_stated_width_is_rounded_up_from_1_2_times_the_edge(found, stated):
    assert latch.stated_width(found) == pytest.approx(stated)


@pytest.mark.parametrize("found", [0.007, 0.0045])
def test_stated_width_at_or_past_the_disturbed_pulse_is_refused(found):
    # 1.2 times the edge rounded up to 5 ps is 10 ps, and 0.7 times that reaches the edge
    with pytest.raises(char.CharError, match="not under the found boundary"):
        latch.stated_width(found)


@pytest.mark.parametrize("bad", [None, float("nan"), 0.0, -0.1, "0.1"])
def test_stated_width_of_a_garbled_edge_is_refused(bad):
    with pytest.raises(char.CharError, match="not a positive width"):
        latch.stated_width(bad)


@pytest.mark.parametrize("widths, worse", [
    ({"S_N": 0.16, "R_N": 0.17}, ("R_N", 0.17)), ({"R_N": 0.17, "S_N": 0.16}, ("R_N", 0.17)),
    ({"S_N": 0.17, "R_N": 0.16}, ("S_N", 0.17)), ({"R_N": 0.16, "S_N": 0.17}, ("S_N", 0.17))])
def test_worse_width_in_both_orders(widths, worse):
    assert latch.worse_width(widths) == worse


@pytest.mark.parametrize("boundaries", [{"S_N": 0.144, "R_N": 0.150}, {"R_N": 0.150, "S_N": 0.144},
                                        {"S_N": 0.150, "R_N": 0.144}, {"R_N": 0.144, "S_N": 0.150}])
def test_both_inputs_state_the_worse_width_in_both_orders(boundaries):
    assert latch.latch_width(boundaries) == pytest.approx(0.18)


def test_worse_width_that_the_shorter_input_would_flip_at_is_refused():
    # 1.2 times 0.150 rounds up to 0.18 ns, and 0.7 times that is 0.126 ns
    assert latch.latch_width({"S_N": 0.1261, "R_N": 0.150}) == pytest.approx(0.18)
    with pytest.raises(char.CharError, match="not under S_N's boundary"):
        latch.latch_width({"S_N": 0.126, "R_N": 0.150})


@pytest.mark.parametrize("widths", [{}, {"S_N": 0.16, "R_N": None}, {"S_N": float("nan")}])
def test_worse_width_of_a_missing_width_is_refused(widths):
    with pytest.raises(char.CharError):
        latch.worse_width(widths)


def _crossings(points, level):
    pts = [(float(t.rstrip("n")), float(v)) for t, v in zip(points.split()[::2], points.split()[1::2])]
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            out.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return out, min(v for _, v in pts)


@pytest.mark.parametrize("slew", [latch.PULSE_SLEW_NS, 0.6408])
@pytest.mark.parametrize("width", [0.3, 0.0834, 0.05, 0.01, 1.5])
def test_pulse_wave_is_width_apart_at_half_the_supply(width, slew):
    points, _ = latch.pulse_wave(3.3, width, slew)
    (fall, rise), low = _crossings(points, 1.65)
    assert rise - fall == pytest.approx(width, abs=1e-6)
    ramp = latch.ramp_ns(slew)
    if width >= ramp:
        assert low == 0.0
    else:
        assert low == pytest.approx(3.3 * (ramp - width) / (2 * ramp))
    if low < 3.3 * 0.2:
        assert _crossings(points, 3.3 * 0.2)[0][0] - _crossings(points, 3.3 * 0.8)[0][0] == \
            pytest.approx(slew, abs=1e-6)


def test_negative_pulse_width_is_refused():
    with pytest.raises(char.CharError, match="is negative"):
        latch.pulse_wave(3.3, -0.01)


@pytest.mark.parametrize("end_q, end_qn, flips", [(3.3 * 0.901, 3.3 * 0.099, True),
                                                  (3.3 * 0.899, 0.0, False), (3.3, 3.3 * 0.101, False),
                                                  (0.0, 3.3, False)])
def test_flipped_just_inside_and_past_a_tenth_of_the_supply(end_q, end_qn, flips):
    cols = {"v(q)": [0.0, end_q], "v(q_n)": [3.3, end_qn]}
    assert latch.flipped(cols, 3.3, info().latch, "S_N") == flips


def test_pulse_ramp_is_signoffs_20_to_80_percent_time():
    assert latch.ramp_ns() * 0.6 == pytest.approx(latch.PULSE_SLEW_NS)


def test_a_bench_in_which_q_never_flips_is_refused(tmp_path):
    corner = char.corners()["typ"]
    with pytest.raises(char.CharError, match="does not flip the latch"):
        latch.boundary(corner, CELL, case("srlatch_stuck.spice"), PORTS, info().latch, "S_N", str(tmp_path))


# THE STATED WIDTH OVER THE ALLOWED TRANSITIONS
# A pulse of the width that OpenSTA reads for the pin's transition must flip the latch, with
# edges of that transition, at every index point of kw.char's grid and midway between them, up
# to the pin's max_transition.

def allowed_transitions(lib, pin):
    body = [p for p in lib.cell(CELL).get_groups("pin") if str(p.args[0]) == pin][0]
    top = lib.number(body, "max_transition") * lib.time
    points = sorted(set(char.SLEWS_NS) | set(char.midpoints(char.SLEWS_NS)))
    return [round(t, 6) for t in points if t <= top * (1 + 1e-9)]


@pytest.mark.long
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_stated_width_flips_the_latch_at_every_allowed_transition(tmp_path, corner):
    from concurrent.futures import ThreadPoolExecutor
    from conftest import THREADS
    c = char.corners()[corner]
    lib = report.Liberty(os.path.join(ROOT, "lib", corner, f"{CELL}.lib"), {CELL})
    jobs = [(pin, t, lib.pulse_width(CELL, pin, t)) for pin in ("S_N", "R_N")
            for t in allowed_transitions(lib, pin)]
    assert {t for _, t, _ in jobs} >= {0.174, 0.3294, 2.5074}

    def flips(job):
        pin, t, width = job
        return latch.run_pulse(c, CELL, extracted(), PORTS, info().latch, pin, width,
                               str(tmp_path / f"{pin}-{t:g}"), t)

    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        results = list(pool.map(flips, jobs))
    missed = [f"{pin} at {t:g} ns: a pulse of the stated {width * 1e3:.1f} ps does not flip it"
              for (pin, t, width), ok in zip(jobs, results) if not ok]
    assert not missed, f"{len(missed)} of {len(jobs)} pulses at {corner}:\n" + "\n".join(missed)


# THE FOUND WIDTH BESIDE THE HAND FIGURE

@pytest.mark.long
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_found_boundary_against_the_two_nand_delays(tmp_path, corner):
    c = char.corners()[corner]
    nand = report.Liberty(os.path.join(ROOT, "lib", corner, "kw_nand2_1.lib"), {"kw_nand2_1"})
    hand, first, second = latch.hand_boundary(nand)
    lib = report.Liberty(os.path.join(ROOT, "lib", corner, f"{CELL}.lib"), {CELL})
    found = {pin: latch.boundary(c, CELL, extracted(), PORTS, info().latch, pin, str(tmp_path))
             for pin in ("S_N", "R_N")}
    for pin, edge in found.items():
        assert latch.hand_problem(edge, hand) is None, (pin, edge, hand, first, second)
        stated = lib.pulse_width(CELL, pin, latch.PULSE_SLEW_NS)
        assert stated == pytest.approx(latch.latch_width(found)), pin


@pytest.mark.parametrize("found, ok", [(1.349, True), (1.351, False), (0.651, True), (0.649, False),
                                       (2.0, False), (0.5, False)])
def test_hand_check_just_inside_and_past_its_limit(found, ok):
    assert (latch.hand_problem(found, 1.0) is None) == ok


@pytest.mark.parametrize("found, hand", [(None, 1.0), (1.0, float("nan")), (0.0, 1.0), (1.0, -1.0)])
def test_hand_check_of_a_garbled_figure_fails(found, hand):
    assert "not a positive width" in latch.hand_problem(found, hand)


# ENERGY, A SECOND SIMULATION

@pytest.mark.long
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_set_and_reset_energy_against_the_liberty(tmp_path, corner):
    c = char.corners()[corner]
    lat = info().latch
    deck = latch.cycle_deck(c, CELL, extracted(), PORTS, lat, *char.POINT)
    sessions.ngspice(str(tmp_path), deck, "cycle")
    cols = sessions.read_table(str(tmp_path / "cycle.txt"), ["v(q)", "v(q_n)", "i(vvdd)"])
    bench = latch.cycle_energy(cols, c["vdd"], char.POINT[1], lat)
    lib = latch.liberty_cycle_energy(committed(corner), CELL, lat, char.POINT)
    assert latch.energy_problem(bench, lib) is None


@pytest.mark.parametrize("lib, ok", [(1.24, True), (1.26, False), (0.76, True), (0.74, False),
                                     (2.0, False), (0.5, False)])
def test_energy_check_just_inside_and_past_its_limit(lib, ok):
    assert (latch.energy_problem(1.0, lib) is None) == ok


@pytest.mark.parametrize("bench, lib", [(None, 1.0), (1.0, float("nan")), (0.0, 1.0), (1.0, -1.0)])
def test_energy_check_of_a_garbled_figure_fails(bench, lib):
    assert "not a positive energy" in latch.energy_problem(bench, lib)


def test_energy_bench_refuses_a_latch_that_did_not_flip():
    ph = latch.CYCLE_PHASE_NS * 1e-9
    t = [0.0, ph, 2 * ph, 3 * ph, 4 * ph]
    cols = {"time": t, "v(q)": [0.0] * 5, "v(q_n)": [3.3] * 5, "i(vvdd)": [0.0] * 5}
    with pytest.raises(char.CharError, match="did not set and reset"):
        latch.cycle_energy(cols, 3.3, 0.0234, info().latch)


# LIBERTY READS

def yosys_wb(path):
    """(exit code, warning and error lines) of the read that ORFS's synthesis makes a second time."""
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    r = subprocess.run([yosys, "-p", f"read_liberty -wb -ignore_miss_func -ignore_buses {path}"],
                       capture_output=True, text=True)
    return r.returncode, [ln for ln in (r.stdout + r.stderr).splitlines() if "warning" in ln.lower()
                          or "error" in ln.lower()]


def sta_read(path, tmp_path):
    """(exit code, warning and error lines) of OpenSTA reading the Liberty."""
    sta = shutil.which("sta")
    assert sta, "sta (OpenSTA) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    r = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    lines = [ln for ln in (r.stdout + r.stderr).splitlines() if "warning" in ln.lower() or "error" in ln.lower()]
    return r.returncode, lines


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_committed_latch_liberty_reads_in_yosys_and_opensta(tmp_path, corner):
    path = os.path.join(ROOT, "lib", corner, f"{CELL}.lib")
    code, lines = yosys_wb(path)
    assert (code, lines) == (0, []), "Yosys: " + " | ".join(lines)
    code, lines = sta_read(path, tmp_path)
    assert (code, lines) == (0, []), "OpenSTA: " + " | ".join(lines)


def test_latch_group_without_enable_and_data_in_is_refused_by_yosys(tmp_path):
    text = open(os.path.join(ROOT, "lib", "typ", f"{CELL}.lib"), encoding="utf-8").read()
    lines = [ln for ln in text.splitlines() if not ln.strip().startswith(("enable :", "data_in :"))]
    path = tmp_path / "no_enable.lib"
    path.write_text("\n".join(lines) + "\n")
    code, found = yosys_wb(path)
    assert code != 0 and any("has no data_in and/or enable" in ln for ln in found)


def test_garbled_liberty_fails_both_reads(tmp_path):
    text = open(os.path.join(ROOT, "lib", "typ", f"{CELL}.lib"), encoding="utf-8").read()
    path = tmp_path / "garbled.lib"
    path.write_text(text[: len(text) // 2])
    assert yosys_wb(path)[0] != 0
    code, found = sta_read(path, tmp_path)
    assert code != 0 or found


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_pulse_width_is_a_rising_table_over_the_pins_own_transition(corner):
    lib = report.Liberty(os.path.join(ROOT, "lib", corner, f"{CELL}.lib"), {CELL})
    body = lib.cell(CELL)
    for pin in ("S_N", "R_N"):
        group = [p for p in body.get_groups("pin") if str(p.args[0]) == pin][0]
        assert lib.attribute(group, "min_pulse_width_low") is None
        timing = [t for t in group.get_groups("timing") if str(t["timing_type"]) == "min_pulse_width"]
        assert len(timing) == 1
        table = lib.one(timing[0], "fall_constraint", pin)
        assert lib.axes(table, pin) == [("transition", pytest.approx(list(char.SLEWS_NS)))]
        widths = [lib.pulse_width(CELL, pin, t) for t in char.SLEWS_NS]
        assert all(0 < a < b for a, b in zip(widths, widths[1:])), widths


# OpenSTA's reading of a pulse width: the pin's min_pulse_width_low where it has one, else the
# min_pulse_width group's table at the pin's transition. The stand-in is in ps.
PULSE_CASE = """library (case) {
  time_unit : "1ps"; voltage_unit : "1V"; leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff); nom_voltage : 3.3; nom_temperature : 25;
  lu_table_template (width_2) { variable_1 : constrained_pin_transition; index_1 ("100, 300"); }
  cell (kw_srlatch) {
    pin (S_N) { direction : input;
      timing () { related_pin : "S_N"; timing_type : min_pulse_width;
        fall_constraint (width_2) { values ("200, 400"); } } }
    pin (R_N) { direction : input; min_pulse_width_low : 250;
      timing () { related_pin : "R_N"; timing_type : min_pulse_width;
        fall_constraint (width_2) { values ("200, 400"); } } }
    pin (Q) { direction : output; function : "IQ"; }
  }
}
"""


def pulse_case(tmp_path, old=None, new=None):
    text = PULSE_CASE if old is None else PULSE_CASE.replace(old, new)
    path = tmp_path / "pulse.lib"
    path.write_text(text, encoding="utf-8")
    return report.Liberty(str(path), {CELL})


@pytest.mark.parametrize("transition, width", [(0.1, 0.2), (0.2, 0.3), (0.3, 0.4)])
def test_pulse_width_read_from_the_table_in_ns(tmp_path, transition, width):
    assert pulse_case(tmp_path).pulse_width(CELL, "S_N", transition) == pytest.approx(width)


def test_pulse_width_attribute_is_taken_over_the_table(tmp_path):
    assert pulse_case(tmp_path).pulse_width(CELL, "R_N", 0.3) == pytest.approx(0.25)


def test_pulse_width_missing_or_garbled_is_refused(tmp_path):
    lib = pulse_case(tmp_path)
    with pytest.raises(report.ReportError, match="0 min_pulse_width groups"):
        lib.pulse_width(CELL, "Q", 0.1)
    with pytest.raises(report.ReportError, match="0 pins named D"):
        lib.pulse_width(CELL, "D", 0.1)
    with pytest.raises(report.ReportError, match="outside the index"):
        lib.pulse_width(CELL, "S_N", 0.5)
    with pytest.raises(report.ReportError, match="not a list of numbers"):
        pulse_case(tmp_path, '"200, 400"', '"200, x"').pulse_width(CELL, "S_N", 0.1)
    over_load = pulse_case(tmp_path, "variable_1 : constrained_pin_transition",
                           "variable_1 : total_output_net_capacitance")
    with pytest.raises(report.ReportError, match="not over the pin's transition alone"):
        over_load.pulse_width(CELL, "S_N", 0.1)


# TABLES, CAPACITANCE AND LEAKAGE

def _found(scale_q=1.0, scale_qn=1.0):
    found = {}
    for pin, y, *_ in info().arcs:
        scale = scale_q if y == "Q" else scale_qn
        for s in char.SLEWS_NS:
            for c in char.LOADS_PF:
                found[(pin, y, 0, False, s, c)] = {"delay": 1e-10, "slew": 2e-10, "energy": 1e-14,
                                                   "cap": scale * 1e-15}
    for pin in ("S_N", "R_N"):
        found[(pin, None, 0, True, *char.POINT)] = {"energy": 2e-15, "cap": 3e-15}
    return found


@pytest.mark.parametrize("scale_q, scale_qn", [(1.0, 2.0), (2.0, 1.0)])
def test_falling_capacitance_is_the_larger_of_the_two_runs_in_both_orders(scale_q, scale_qn):
    caps = char.latch_capacitances(info(), _found(scale_q, scale_qn))
    assert caps["S_N"] == pytest.approx((3e-3, 2e-3))
    assert caps["R_N"] == pytest.approx((3e-3, 2e-3))


def test_latch_tables_put_the_flip_energy_on_the_direct_arc_only():
    tabs = char.latch_tables(info(), _found())
    assert set(tabs[("S_N", "Q")]) == {"cell_rise", "rise_transition", "rise_power"}
    assert set(tabs[("S_N", "Q_N")]) == {"cell_fall", "fall_transition"}
    assert tabs[("S_N", "Q")]["rise_power"][0][0] == pytest.approx(1e-2)


def test_latch_tables_refuse_a_missing_run():
    found = _found()
    del found[("R_N", "Q", 0, False, char.SLEWS_NS[3], char.LOADS_PF[3])]
    with pytest.raises(char.CharError, match="delay of R_N to Q"):
        char.latch_tables(info(), found)
    found = _found()
    del found[("S_N", None, 0, True, *char.POINT)]
    with pytest.raises(char.CharError, match="rising capacitance of S_N"):
        char.latch_capacitances(info(), found)


def test_release_energy_of_a_missing_run_is_refused():
    found = _found()
    assert char.timing.release_energy(info(), found) == {"S_N": pytest.approx(2e-3), "R_N": pytest.approx(2e-3)}
    del found[("R_N", None, 0, True, *char.POINT)]
    with pytest.raises(char.CharError, match="release energy of R_N"):
        char.timing.release_energy(info(), found)


def test_release_run_whose_input_never_rises_is_a_failed_measure():
    cols = {"time": [0.0, 1e-10, 2e-10], "v(in)": [0.0, 0.5, 1.0], "i(vvdd)": [0.0] * 3,
            "i(vin)": [0.0] * 3}
    with pytest.raises(char.CharError, match="never rises"):
        sessions.measure_release(cols, 3.3, "case")


def test_leakage_deck_holds_each_stored_value_by_nodesets():
    corner = char.corners()["typ"]
    states = char.latch_leak_states(info())
    deck = sessions.leakage_deck(corner, CELL, "net.spice", PORTS, ["S_N", "R_N"], states)
    assert ".nodeset v(q_0)=3.3" in deck and ".nodeset v(q_1)=0" in deck
    assert [char.timing.when(s) for s in states] == ["S_N&R_N&Q", "S_N&R_N&!Q", "!S_N&R_N", "S_N&!R_N"]
    with pytest.raises(char.CharError, match="names QQ, not a port"):
        sessions.leakage_deck(corner, CELL, "net.spice", PORTS, ["S_N", "R_N"], [{"S_N": 1, "R_N": 1, "QQ": 1}])


def test_arc_runs_start_from_the_state_that_the_fall_flips():
    corner = char.corners()["typ"]
    plan = char.plan_latch(corner, CELL, "net.spice", PORTS, info(), "w", only=[char.POINT])
    starts = {(job[4], job[5], job[7][0].get("release", False)): job[9] for job, _ in plan}
    assert starts[("S_N", "Q", False)] == {"Q": 0, "Q_N": 1}
    assert starts[("R_N", "Q", False)] == {"Q": 1, "Q_N": 0}
    assert starts[("S_N", "Q", True)] == {"Q": 1, "Q_N": 0}
    deck = sessions.session_deck(corner, CELL, "net.spice", PORTS, "S_N", "Q_N", {"R_N": 1},
                                 plan[1][0][7], {"Q": 0, "Q_N": 1})
    assert ".ic v(q)=0 v(out)=3.3" in deck


def test_retry_keeps_the_latch_start_state(monkeypatch):
    corner = char.corners()["typ"]
    run = {"slew": 0.174, "load": 0.0234, "in_rising": False, "out_rising": True, "settle": 1.0}
    job = (corner, CELL, "net.spice", PORTS, "S_N", "Q", {"R_N": 1}, [run], "w0", {"Q": 0, "Q_N": 1})
    seen = []

    def fake(j):
        seen.append(j)
        return ([{"delay": 1e-10}] if len(seen) > 1 else [None]), 0.1

    monkeypatch.setattr(sessions, "run_session", fake)
    char.simulate([(job, [(("typ", CELL), "S_N", "Q", 0, False, 0.174, 0.0234)])], 1)
    assert len(seen) == 2 and seen[1][9] == {"Q": 0, "Q_N": 1}
