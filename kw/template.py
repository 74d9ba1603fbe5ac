import os
import sys

try:
    import tomllib
except ImportError:  # pragma: no cover - Python before 3.11
    import tomli as tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT = os.path.join(os.path.dirname(HERE), "template", "kw_template.toml")

NUM = (int, float)

# section -> key -> type
SCHEMA = {
    "grid": {"track": NUM, "site": NUM},
    "cell": {"height_tracks": int, "digibnd": bool},
    "rails": {"layer": str, "width": NUM},
    "pins": {"layer": str, "x_grid": NUM, "x_offset": NUM},
    "devices": {"l_nmos": NUM, "l_pmos": NUM, "edge_n": NUM, "edge_p": NUM},
    "bands": {
        "nmos_bottom": NUM, "nmos_top": NUM, "nwell_bottom": NUM, "pmos_bottom": NUM,
        "pmos_top": NUM, "psd_bottom": NUM, "psd_top": NUM, "ntie_bottom": NUM, "nwell_top": NUM,
        "gate_y": NUM,
    },
    "ring": {"wall": NUM, "nbulay_bottom": NUM, "tgo_bottom": NUM, "tgo_top": NUM},
    "body": {"tie": str, "track_y": NUM, "track_layer": str, "tie_width": NUM},
    "tap": {"cell": str, "policy": str, "wall_inset": NUM, "sites": int},
}

CHOICES = {
    ("body", "tie"): ("beside", "strip"),
    ("rails", "layer"): ("Metal1",),
    ("pins", "layer"): ("Metal1",),
    ("body", "track_layer"): ("Metal2",),
}


class TemplateError(ValueError):
    """The template file is missing, unreadable, or a key in it is missing or wrong."""


class Template:
    """Attribute access by section: t.bands.nmos_bottom."""

    def __init__(self, data, path):
        self._data = data
        self.path = path
        for sec, keys in data.items():
            setattr(self, sec, _Section(sec, keys))

    @property
    def height(self):
        return round(self.cell.height_tracks * self.grid.track, 6)

    def width(self, sites):
        return round(sites * self.grid.site, 6)

    def as_dict(self):
        return {s: dict(k) for s, k in self._data.items()}


class BlockTemplate(Template):
    """A block's stack: the row template's numbers with the block's own bands and height, and no
    DigiBnd (blocks never carry it). Its height need not be whole tracks."""

    def __init__(self, data, path, height):
        super().__init__(data, path)
        self._height = height

    @property
    def height(self):
        return self._height


def block(t, stack):
    """A BlockTemplate from row template t and a stack (kw.stack.derive with bands given)."""
    import copy
    data = copy.deepcopy(t.as_dict())
    data["cell"]["digibnd"] = False
    for key, (value, _) in stack.items():
        sec, _, k = key.partition(".")
        if sec in data and k in data[sec] and key != "cell.height_tracks":
            data[sec][k] = value
    return BlockTemplate(data, t.path, stack["_h"][0])


class _Section:
    def __init__(self, name, keys):
        self._name = name
        for k, v in keys.items():
            setattr(self, k, v)

    def __iter__(self):
        return iter(vars(self).items())


def _type_ok(value, typ):
    if typ is int:
        return isinstance(value, int) and not isinstance(value, bool)
    if typ is NUM:
        return isinstance(value, NUM) and not isinstance(value, bool)
    return isinstance(value, typ)


def validate(data, path="template"):
    """Every key of SCHEMA is required and no other is allowed; there are no defaults."""
    for sec, keys in SCHEMA.items():
        if sec not in data or not isinstance(data[sec], dict):
            raise TemplateError(f"{path}: section [{sec}] is missing")
        for key, typ in keys.items():
            if key not in data[sec]:
                raise TemplateError(f"{path}: key {sec}.{key} is missing")
            if not _type_ok(data[sec][key], typ):
                raise TemplateError(
                    f"{path}: key {sec}.{key} has value {data[sec][key]!r}, which is not a "
                    f"{'number' if typ is NUM else typ.__name__}")
        for key in data[sec]:
            if key not in keys:
                raise TemplateError(f"{path}: key {sec}.{key} is not a template key")
    for sec in data:
        if sec not in SCHEMA:
            raise TemplateError(f"{path}: section [{sec}] is not a template section")
    for (sec, key), allowed in CHOICES.items():
        if data[sec][key] not in allowed:
            raise TemplateError(
                f"{path}: key {sec}.{key} is {data[sec][key]!r}; allowed: {', '.join(allowed)}")
    for sec, key in (("grid", "track"), ("grid", "site"), ("rails", "width"), ("ring", "wall"),
                     ("devices", "l_nmos"), ("devices", "l_pmos"), ("body", "tie_width")):
        if data[sec][key] <= 0:
            raise TemplateError(f"{path}: key {sec}.{key} must be above 0, is {data[sec][key]}")
    if data["cell"]["height_tracks"] < 1:
        raise TemplateError(f"{path}: key cell.height_tracks must be at least 1")
    h = data["cell"]["height_tracks"] * data["grid"]["track"]
    b = data["bands"]
    order = ["nmos_bottom", "nmos_top", "nwell_bottom", "pmos_bottom", "pmos_top", "ntie_bottom"]
    for lo, hi in zip(order, order[1:]):
        if not b[lo] < b[hi]:
            raise TemplateError(f"{path}: key bands.{hi} ({b[hi]}) must lie above bands.{lo} ({b[lo]})")
    if not b["ntie_bottom"] < h:
        raise TemplateError(f"{path}: key bands.ntie_bottom ({b['ntie_bottom']}) must lie below the "
                            f"cell height ({h:.3f})")
    if not b["nwell_top"] > h:
        raise TemplateError(f"{path}: key bands.nwell_top ({b['nwell_top']}) must lie above the cell "
                            f"height ({h:.3f})")
    if not (b["nmos_top"] < b["gate_y"] < b["pmos_bottom"]):
        raise TemplateError(f"{path}: key bands.gate_y ({b['gate_y']}) must lie between the NMOS and "
                            f"PMOS bands")
    if not (0 < data["body"]["track_y"] < h):
        raise TemplateError(f"{path}: key body.track_y ({data['body']['track_y']}) must lie inside the cell")
    return data


def load(path=None):
    path = path or os.environ.get("KW_TEMPLATE") or DEFAULT
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError:
        raise TemplateError(f"template file {path} not found") from None
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise TemplateError(f"template file {path} cannot be read: {e}") from None
    validate(data, path)
    return Template(data, path)


if __name__ == "__main__":
    try:
        t = load(sys.argv[1] if len(sys.argv) > 1 else None)
    except TemplateError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"{t.path}: height {t.height} um ({t.cell.height_tracks} tracks), site {t.grid.site} um")
