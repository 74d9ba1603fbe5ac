import pytest

from kw import kit


def test_rule_values():
    assert kit.rule("NW_c1") == 0.62
    assert kit.deck_value("nmosi.b") == 1.24
    assert kit.deck_value("NW.c1.dig") == 0.31


def test_layers():
    assert kit.layer("Activ.drawing") == (1, 0)
    assert kit.layer("prBoundary.boundary") == (189, 4)


def test_unknown_rule_named():
    with pytest.raises(kit.KitError, match="rule NOPE_x"):
        kit.rule("NOPE_x")
    with pytest.raises(kit.KitError, match="nope.z"):
        kit.deck_value("nope.z")


def test_unknown_layer_named():
    with pytest.raises(kit.KitError, match="layer Nope.drawing"):
        kit.layer("Nope.drawing")


def test_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent-nokit")
    with pytest.raises(kit.KitError, match="not found under PDK_ROOT"):
        kit.kit_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_garbled_rule_table(tmp_path):
    p = tmp_path / "r.json"
    p.write_text("{not json", encoding="utf-8")
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.rules(str(p))
