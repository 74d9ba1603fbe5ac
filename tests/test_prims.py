import pytest

from kw import kit, prims, template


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
