import csv
import os
import time

import pytest

from test_icmp3_hand import signoff_sim

# "layout" runs on the extracted netlist (build/gds/kw_icmp3.gds, which make test builds first);
# "schematic" adds --schematic and can stand in while the layout is missing
NETLIST = "layout"

HEADER = ["row", "where", "value", "unit", "netlist"]
CORNERS = ("typ", "slow")

# by hand from the design thresholds 0.5 I and 1.5 I: ref_low = max(th_a, th_b / 2), ref_high = th_b
HAND = {"table3_ref_low": 0.75, "table3_ref_high": 1.5}


def read_values(path, since):
    """{(row, corner): value} of signoff's values.csv, refusing a stale, garbled or foreign file."""
    assert os.path.getmtime(path) >= since, f"{path} was not written by this run"
    with open(path, newline="", encoding="utf-8") as f:
        lines = list(csv.reader(f))
    assert lines and lines[0] == HEADER, f"{path}: header {lines[:1]}"
    found = {}
    for line in lines[1:]:
        assert len(line) == len(HEADER), f"{path}: line {line}"
        row, where, value, _, netlist = line
        assert netlist == NETLIST, f"{path}: {row} at {where} ran on the {netlist}"
        assert (row, where) not in found, f"{path}: {row} at {where} twice"
        found[row, where] = float(value)
    return found


# the tests that read the run share one xdist worker, so that the run is made once
SAME_RUN = pytest.mark.xdist_group("table3_hand")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    out = tmp_path_factory.mktemp("signoff")
    values = os.path.join(out, "spec", "values.csv")
    since = time.time() - 1  # file times can be coarser than the clock
    r = signoff_sim(out, ["table3"], *(["--schematic"] if NETLIST == "schematic" else []))
    assert os.path.exists(values), r.stdout + r.stderr
    return read_values(values, since), r.stdout + r.stderr


# HAND CHECK

@SAME_RUN
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("row", sorted(HAND))
def test_against_hand(figures, row, corner):
    found, log = figures
    assert (row, corner) in found, f"{row} not measured at {corner}\n{log}"
    assert found[row, corner] == pytest.approx(HAND[row], abs=0.1), log


# PARSER

def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text("".join(line + "\n" for line in lines), encoding="utf-8")
    return path


def test_parser_reads(tmp_path):
    path = write_values(tmp_path, [",".join(HEADER), f"table3_ref_low,typ,0.75,,{NETLIST}",
                                   f"table3_th_a,typ sample 1,0.48,I,{NETLIST}"])
    assert read_values(path, 0) == {("table3_ref_low", "typ"): 0.75, ("table3_th_a", "typ sample 1"): 0.48}


@pytest.mark.parametrize("lines", [
    ["row,where,value,unit", f"table3_ref_low,typ,0.75,,{NETLIST}"],
    [",".join(HEADER), f"table3_ref_low,typ,,,{NETLIST}"],
    [",".join(HEADER), f"table3_ref_low,typ,0.75 0.8,,{NETLIST}"],
    [",".join(HEADER), "table3_ref_low,typ,0.75,,other"],
    [",".join(HEADER), f"table3_ref_low,typ,0.75,{NETLIST}"],
    [",".join(HEADER), f"table3_ref_low,typ,0.75,,{NETLIST}", f"table3_ref_low,typ,0.8,,{NETLIST}"],
    [],
], ids=["header", "empty value", "two values", "other netlist", "short line", "twice", "empty file"])
def test_parser_refuses(tmp_path, lines):
    path = write_values(tmp_path, lines)
    with pytest.raises((AssertionError, ValueError)):
        read_values(path, 0)


def test_parser_refuses_stale(tmp_path):
    path = write_values(tmp_path, [",".join(HEADER)])
    with pytest.raises(AssertionError):
        read_values(path, time.time() + 60)
