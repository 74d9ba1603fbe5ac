import subprocess
import sys

import pytest

from conftest import ROOT
from kw import kit, limits, pcells, prims, template


@pytest.fixture(scope="module")
def tpl():
    return template.load()


def test_grid_x_on_and_just_past_a_grid_line(tpl):
    g, o = tpl.pins.x_grid, tpl.pins.x_offset
    x = o + 2 * g
    assert prims.grid_x(tpl, x, "left") == pytest.approx(x)
    assert prims.grid_x(tpl, x, "right") == pytest.approx(x)
    assert prims.grid_x(tpl, x + 0.001, "left") == pytest.approx(x)
    assert prims.grid_x(tpl, x + 0.001, "right") == pytest.approx(x + g)
    assert prims.grid_x(tpl, x - 0.001, "left") == pytest.approx(x - g)


def test_via_landing_holds_a_via1_with_its_enclosures():
    x0, y0, x1, y1 = prims.via_landing(1.0, 2.0)
    a = kit.rule("V1_a")
    assert x1 - x0 == pytest.approx(a + 2 * kit.rule("V1_c"))
    assert y1 - y0 == pytest.approx(a + 2 * kit.rule("V1_c1"))
    assert (x0 + x1) / 2 == pytest.approx(1.0) and (y0 + y1) / 2 == pytest.approx(2.0)


# IMPORTS

def fresh(code):
    return subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)


def test_prims_loads_no_pcells():
    r = fresh("import kw.prims, sys; assert 'kw.pcells' not in sys.modules, sorted(sys.modules)")
    assert r.returncode == 0, r.stderr


def test_limits_loads_no_drawing():
    r = fresh("import kw.limits, sys; loaded = {'kw.prims', 'kw.pcells', 'kw.geom', 'kw.stack'} & "
              "set(sys.modules); assert not loaded, loaded")
    assert r.returncode == 0, r.stderr


def test_library_loads_first():
    r = fresh("import kw.pcells.library, kw.prims; kw.pcells.library.register()")
    assert r.returncode == 0, r.stderr


def test_pcells_names_are_the_limits():
    for name in ("check", "TABLE", "ParamError", "tie_min_length", "declarations", "um"):
        assert getattr(pcells, name) is getattr(limits, name), name
