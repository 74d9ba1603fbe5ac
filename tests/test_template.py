import os

import pytest

from kw import template

GOOD = template.DEFAULT


def text():
    with open(GOOD, encoding="utf-8") as f:
        return f.read()


def write(tmp_path, body):
    p = tmp_path / "t.toml"
    p.write_text(body, encoding="utf-8")
    return str(p)


def test_chosen_template_loads():
    t = template.load(GOOD)
    assert t.cell.height_tracks >= 1
    assert abs(t.height - t.cell.height_tracks * t.grid.track) < 1e-9
    assert t.width(5) == pytest.approx(5 * t.grid.site)


def test_missing_file(tmp_path):
    with pytest.raises(template.TemplateError, match="not found"):
        template.load(str(tmp_path / "none.toml"))


def test_garbled_file(tmp_path):
    with pytest.raises(template.TemplateError, match="cannot be read"):
        template.load(write(tmp_path, "[grid\ntrack = "))


@pytest.mark.parametrize("sec,key", [("grid", "track"), ("cell", "height_tracks"), ("body", "track_y"),
                                     ("bands", "gate_y"), ("ring", "wall"), ("tap", "wall_inset")])
def test_missing_key_named(tmp_path, sec, key):
    lines = text().splitlines()
    out, in_sec = [], None
    for ln in lines:
        s = ln.strip()
        if s.startswith("["):
            in_sec = s.strip("[]")
        if in_sec == sec and s.split("=")[0].strip() == key:
            continue
        out.append(ln)
    with pytest.raises(template.TemplateError, match=rf"{sec}\.{key} is missing"):
        template.load(write(tmp_path, "\n".join(out)))


def test_missing_section(tmp_path):
    body = text().replace("[rails]", "[railz]")
    with pytest.raises(template.TemplateError, match=r"section \[rails\] is missing"):
        template.load(write(tmp_path, body))


def test_wrong_type_named(tmp_path):
    body = text().replace("height_tracks = ", 'height_tracks = "nine" #')
    with pytest.raises(template.TemplateError, match="cell.height_tracks"):
        template.load(write(tmp_path, body))


def test_bool_is_not_a_number(tmp_path):
    body = text().replace("wall = ", "wall = true #")
    with pytest.raises(template.TemplateError, match="ring.wall"):
        template.load(write(tmp_path, body))


def test_unknown_key_named(tmp_path):
    body = text().replace("[grid]", "[grid]\ntrak = 0.42")
    with pytest.raises(template.TemplateError, match="grid.trak is not a template key"):
        template.load(write(tmp_path, body))


def test_bad_choice_named(tmp_path):
    body = text().replace('tie = "', 'tie = "under" #"')
    with pytest.raises(template.TemplateError, match="body.tie"):
        template.load(write(tmp_path, body))


def test_band_order(tmp_path):
    t = template.load(GOOD)
    # the PMOS band just below the NMOS top: refused, naming the key
    body = text().replace(f"pmos_bottom = {t.bands.pmos_bottom}", f"pmos_bottom = {t.bands.nmos_top}")
    with pytest.raises(template.TemplateError, match="bands"):
        template.load(write(tmp_path, body))


def test_tie_just_past_the_height(tmp_path):
    t = template.load(GOOD)
    h = round(t.height, 3)
    ok = text().replace(f"ntie_bottom = {t.bands.ntie_bottom}", f"ntie_bottom = {round(h - 0.005, 3)}")
    template.load(write(tmp_path, ok))
    bad = text().replace(f"ntie_bottom = {t.bands.ntie_bottom}", f"ntie_bottom = {h}")
    with pytest.raises(template.TemplateError, match="ntie_bottom"):
        template.load(write(tmp_path, bad))


def test_zero_wall_refused(tmp_path):
    t = template.load(GOOD)
    body = text().replace(f"wall = {t.ring.wall}", "wall = 0")
    with pytest.raises(template.TemplateError, match="ring.wall must be above 0"):
        template.load(write(tmp_path, body))


def test_template_is_the_study_output():
    """The committed template equals what the study writes for the chosen variant."""
    from kw import study
    data, _ = study.data_for(study.CHOSEN)
    assert study.to_toml(data, study.CHOSEN) == text()
