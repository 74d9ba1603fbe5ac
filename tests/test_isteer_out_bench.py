import os
import re
import subprocess

import pytest

from conftest import ROOT, assert_clean, run_bench

BENCH = os.path.join(ROOT, "benches", "isteer_out.sp")
MODEL = os.path.join(ROOT, "tests", "cases", "isteer_out_model.sp")
SCHEMATIC = os.path.join(ROOT, "cells", "kw_isteer", "kw_isteer.spice")
KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice")
VDD = 3.3
STEP = 0.005  # the bench's sweep step

# each copy in the bench and the cell's devices that it stands for
COPIES = {"xdrive_n": ("MNQ0N", "MNQ1N"), "xdrive_p": ("MPQ0N", "MPQ1N"),
          "xsource": ("MS0", "MS1"), "xswitch": ("MO0", "MO1")}


def kit(folder):
    """The kit's typical hv MOS models for the bench's copies, as a file to put in front of the
    deck, and the .spiceinit that loads their compiled model into ngspice run in folder."""
    osdi = os.path.join(KIT, "osdi")
    for name in ("psp103.osdi", "psp103_nqs.osdi"):
        assert os.path.exists(os.path.join(osdi, name)), f"{osdi}: no {name}"
    (folder / ".spiceinit").write_text(
        "set ng_nomodcheck\n" + "".join(f"osdi {os.path.join(osdi, name)}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")),
        encoding="utf-8")
    path = folder / "kit.lib"
    path.write_text(f".lib {os.path.join(KIT, 'models', 'cornerMOShv.lib')} mos_tt\n", encoding="utf-8")
    return path


def simulate(folder, model=MODEL, **params):
    """The bench on the cell's stand-in, with the kit's devices for its copies."""
    params = {"knee_1": 0.8, "knee_2": 1.2, "least": 0, "drain_0": 1.9, "drain_1": 1.9, **params}
    return run_bench(folder, "isteer output bench on the stand-in", BENCH,
                     [model, kit(folder)] if model else [kit(folder)], params)


def expected(knee):
    """OUT at which the stand-in's current has fallen to 98 %."""
    return VDD - 0.98 * knee


def test_levels_at_zero(tmp_path):
    figures, log, code = simulate(tmp_path)
    assert_clean(log, code)
    assert figures["level_at_0_1"] == pytest.approx(1, abs=1e-3)
    assert figures["level_at_0_2"] == pytest.approx(2, abs=1e-3)


@pytest.mark.parametrize("knees", [(0.8, 1.2), (1.2, 0.8)])
def test_each_level_has_its_own_compliance(tmp_path, knees):
    figures, log, code = simulate(tmp_path, knee_1=knees[0], knee_2=knees[1])
    assert_clean(log, code)
    assert figures["compliance_1"] == pytest.approx(expected(knees[0]), abs=STEP)
    assert figures["compliance_2"] == pytest.approx(expected(knees[1]), abs=STEP)


def test_a_level_that_never_falls_has_no_compliance(tmp_path):
    figures, log, code = simulate(tmp_path, least=0.99)
    assert figures.get("compliance_1") is None
    assert figures.get("compliance_2") is None
    assert "failed" in log


def test_a_fall_just_past_two_percent_is_found(tmp_path):
    # the current stops at 97.9 % of its value at 0 V, just under the bench's 98 %
    figures, log, code = simulate(tmp_path, least=0.979)
    assert_clean(log, code)
    assert figures["compliance_1"] == pytest.approx(expected(0.8), abs=STEP)


def test_missing_cell_fails(tmp_path):
    figures, log, code = simulate(tmp_path, model=None)
    assert code != 0 or "error" in log.lower()
    assert figures.get("compliance_1") is None


# COPIES
# The bench's copies carry the sizes of the cell's devices that they stand for.
def copies(bench=BENCH):
    """{copy: (model, sizes)} of the bench's copies."""
    with open(bench, encoding="utf-8") as f:
        found = {m[1]: (m[2], m[3].strip()) for m in re.finditer(r"^(x\w+) \S+ \S+ \S+ \S+ (sg13_hv_\w+) (.*)$", f.read(), re.M)}
    assert set(found) == set(COPIES), sorted(found)
    return found


def test_copies_match_the_schematic():
    with open(SCHEMATIC, encoding="utf-8") as f:
        devices = {parts[0]: (parts[5], " ".join(parts[6:])) for parts in map(str.split, f) if parts and parts[0].startswith("M")}
    for copy, (model, sizes) in copies().items():
        for device in COPIES[copy]:
            assert devices[device] == (model, sizes), (copy, device)


def ends(folder):
    """Drain currents (uA) of the bench's own inverter copies at either end of the half swing, from
    a deck of their own: the NMOS drain at VDD and VDD/2, the PMOS drain at 0 and VDD/2."""
    found = copies()
    deck = folder / "ends.sp"
    deck.write_text(
        "* copies at the ends of the swing\n"
        f".include {kit(folder)}\n"
        f"vcopy vcopy 0 {VDD}\n"
        f"xdrive_n drive_n vcopy 0 0 {' '.join(found['xdrive_n'])}\n"
        f"vdrive_n drive_n 0 {VDD}\n"
        f"xdrive_p drive_p 0 vcopy vcopy {' '.join(found['xdrive_p'])}\n"
        "vdrive_p drive_p 0 0\n"
        ".control\nop\nlet n_full = -i(vdrive_n)*1e6\nlet p_full = i(vdrive_p)*1e6\n"
        "echo \"n_full = $&n_full\"\necho \"p_full = $&p_full\"\n"
        f"alter vdrive_n dc = {VDD / 2}\nalter vdrive_p dc = {VDD / 2}\n"
        "op\nlet n_half = -i(vdrive_n)*1e6\nlet p_half = i(vdrive_p)*1e6\n"
        "echo \"n_half = $&n_half\"\necho \"p_half = $&p_half\"\n.endc\n.end\n", encoding="utf-8")
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    assert sorted(found) == ["n_full", "n_half", "p_full", "p_half"], r.stdout + r.stderr
    return {k: float(v) for k, v in found.items()}


# Each drive current is the mean over the half swing, so it lies between the currents at the two
# ends, and within 2 % of their mean because both devices stay near saturation. A sweep over the
# whole swing would take the NMOS deep into its linear region and fall well outside.
def test_drive_currents_are_the_mean_over_the_half_swing(tmp_path):
    figures, log, code = simulate(tmp_path)
    assert_clean(log, code)
    found = ends(tmp_path)
    for sense in "np":
        low, high = sorted((found[f"{sense}_half"], found[f"{sense}_full"]))
        assert 0 < low < figures[f"drive_{sense}_ua"] < high, sense
        assert figures[f"drive_{sense}_ua"] == pytest.approx((low + high) / 2, rel=0.02), sense
    assert figures["supply_v"] == VDD


# The copies of a source and of a switch sit on each level's own unit drain (S0 at I, S1 at 2I). A
# switch whose source sits higher has more overdrive, so its saturation voltage is higher, while
# the source's gate is the same at both levels.
@pytest.mark.parametrize("drains", [(1.9, 2.3), (2.3, 1.9)])
def test_copies_follow_each_level_drain(tmp_path, drains):
    figures, log, code = simulate(tmp_path, drain_0=drains[0], drain_1=drains[1])
    assert_clean(log, code)
    assert (figures["vdss_switch_2_v"] > figures["vdss_switch_1_v"]) == (drains[1] > drains[0])
    assert figures["vdss_source_1_v"] == pytest.approx(figures["vdss_source_2_v"], rel=1e-3)
    assert figures["vdss_switch_1_v"] > 0 and figures["vdss_source_1_v"] > 0


def test_cell_without_unit_drains_fails(tmp_path):
    model = tmp_path / "model.sp"
    with open(MODEL, encoding="utf-8") as f:
        model.write_text("".join(line for line in f if not line.startswith("vdrain_")), encoding="utf-8")
    figures, log, code = simulate(tmp_path, model=model)
    assert figures.get("vdss_switch_1_v") is None
    assert figures.get("vdss_switch_2_v") is None
