import json
import os
import re
from functools import lru_cache


class KitError(RuntimeError):
    """The kit, or one of its tables, is missing or unreadable."""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit ihp-sg13g2 cannot be found (set it to the "
                       "folder that holds ihp-sg13g2)")
    path = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(path):
        raise KitError(f"kit ihp-sg13g2 not found under PDK_ROOT ({root})")
    return path


def klayout_tech():
    return os.path.join(kit_root(), "libs.tech", "klayout", "tech")


@lru_cache(maxsize=None)
def rules(path=None):
    """Rule values by the kit's key (for instance 'NW_c1'), in um."""
    path = path or os.path.join(klayout_tech(), "drc", "rule_decks", "sg13g2_tech_default.json")
    try:
        with open(path, encoding="utf-8") as f:
            data = json.load(f)
        table = data["drc_rules"]
    except (OSError, ValueError, KeyError) as e:
        raise KitError(f"cannot read the kit's rule table {path}: {e}") from e
    return {k: float(v) for k, v in table.items() if isinstance(v, (int, float))}


def rule(key):
    table = rules()
    if key not in table:
        raise KitError(f"rule {key} is not in the kit's rule table")
    return table[key]


@lru_cache(maxsize=None)
def layers(path=None):
    """Layer 'Name.purpose' -> (layer, datatype), from the kit's layer properties file."""
    path = path or os.path.join(klayout_tech(), "sg13g2.lyp")
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise KitError(f"cannot read the kit's layer properties {path}: {e}") from e
    out = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)[^<]*</source>", text):
        lay, dt = src.split("/")
        out.setdefault(name, (int(lay), int(dt)))
    if not out:
        raise KitError(f"no layers found in {path}")
    return out


def layer(name, path=None):
    table = layers(path)
    if name not in table:
        where = f"the layer map {path}" if path else "the kit's layer properties"
        raise KitError(f"layer {name} is not in {where}")
    return table[name]


@lru_cache(maxsize=None)
def deck_value(rule_name, path=None):
    """A rule value that the kit states only in its full deck (sg13g2_maximal.drc), for instance
    'NW.c1.dig', read from the deck's own message '... = 0.31'."""
    path = path or os.path.join(klayout_tech(), "drc", "rule_decks", "sg13g2_maximal.drc")
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise KitError(f"cannot read the kit's full deck {path}: {e}") from e
    m = re.search(r'output\("' + re.escape(rule_name) + r'",\s*"[^"]*=\s*([0-9.]+)"\)', text)
    if not m:
        raise KitError(f"rule {rule_name} is not stated in the kit's full deck")
    return float(m.group(1))
