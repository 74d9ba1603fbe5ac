import os
import re

from common import kit, template

LAYER_OFFSET = 500  # moves every layer of the map off the kit's numbers


def text_as_gds(folder):
    path = os.path.join(folder, "x.gds")
    with open(path, "w", encoding="utf-8") as f:
        f.write("not a layout\n")
    return path


def shifted_layers(folder):
    """A layer map in the kit's format whose every layer number is off by LAYER_OFFSET."""
    entries = "".join(
        f"  <properties>\n    <name>{name}</name>\n    <source>{layer + LAYER_OFFSET}/{datatype}</source>\n"
        "  </properties>\n" for name, (layer, datatype) in sorted(kit.layers().items()))
    path = os.path.join(folder, "shifted.lyp")
    with open(path, "w", encoding="utf-8") as f:
        f.write(f'<?xml version="1.0" encoding="utf-8"?>\n<layer-properties>\n{entries}</layer-properties>\n')
    return path


def garbled_template(folder):
    """The committed template with its ring wall line missing its equals sign."""
    with open(template.DEFAULT, encoding="utf-8") as f:
        text = f.read()
    text, n = re.subn(r"^wall\s*=\s*", "wall ", text, flags=re.M)
    assert n == 1, "the template has no single ring wall line"
    path = os.path.join(folder, "garbled.toml")
    with open(path, "w", encoding="utf-8") as f:
        f.write(text)
    return path


def garbled_rules(folder):
    path = os.path.join(folder, "rules.json")
    with open(path, "w", encoding="utf-8") as f:
        f.write('{"drc_rules": {"V1_a": 0.19,\n')
    return path
