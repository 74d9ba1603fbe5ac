import math
import re

from kw import kit, template

PRIMITIVES = ("kw_iso_nmos", "kw_hv_pmos", "kw_iso_ring", "kw_tap")
RINGS = ("full", "shared_left", "shared_right", "shared_both")
STACKS = ("parallel", "series")
TAP_KINDS = ("nwell", "iso", "sub")
TIES = ("true", "false")
NF_MAX = 64
LENGTH_MAX = 100.0  # um, a sanity bound on any length parameter


class ParamError(ValueError):
    """A primitive parameter is unknown, unreadable or past its limit."""


# UNITS

def parse_length(name, value):
    """'0.45u', '450n', '0.45um' -> 0.45 (um). A bare number is refused: lengths carry a unit."""
    if not isinstance(value, str):
        raise ParamError(f"parameter {name}: value {value!r} is not a string with a unit (e.g. '0.6u')")
    m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(um|u|nm|n)\s*", value)
    if not m:
        raise ParamError(f"parameter {name}: value {value!r} is not a length with a unit (e.g. '0.6u')")
    num = float(m.group(1))
    scale = {"u": 1.0, "um": 1.0, "n": 1e-3, "nm": 1e-3}[m.group(2)]
    return round(num * scale, 6)


def parse_int(name, value):
    if not isinstance(value, str) or not re.fullmatch(r"\s*[0-9]+\s*", value):
        raise ParamError(f"parameter {name}: value {value!r} is not a whole number")
    return int(value)


def um(value):
    """0.68 -> '0.68u'."""
    return f"{round(value, 6):g}u"


def _on_grid(name, v):
    g = kit.rule("grid")
    if abs(round(v / g) * g - v) > 1e-9:
        raise ParamError(f"parameter {name}: value {v}u is off the kit's {g} um grid")


# LIMITS FROM THE KIT AND THE TEMPLATE

def one_contact():
    """Activ width that holds one contact: Cnt.a with Cnt.c on both sides."""
    return round(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"), 6)


def tie_min_length(t):
    """Least length of a tie of the template's tie width: one contact, and Act.d in area."""
    g = kit.rule("grid")
    area = round(math.ceil(kit.rule("Act_d") / t.body.tie_width / g - 1e-6) * g, 6)
    return max(one_contact(), area)


def nmos_band(t):
    return round(t.bands.nmos_top - t.bands.nmos_bottom, 6)


def pmos_band(t):
    return round(t.bands.pmos_top - t.bands.pmos_bottom, 6)


class Param:
    """One PCell parameter. default(t) gives the declared string; low(t) and high(t) give
    (limit, why) with why a phrase holding {limit}; choices lists the allowed words."""

    def __init__(self, name, text, kind, default, low=None, high=None, choices=()):
        self.name = name
        self.text = text
        self.kind = kind  # length, count or choice
        self.default = default
        self.low = low
        self.high = high
        self.choices = tuple(choices)

    def parse(self, value):
        if self.kind == "length":
            return parse_length(self.name, value)
        if self.kind == "count":
            return parse_int(self.name, value)
        return value


def _length(name, text, default, low, high=None):
    return Param(name, text, "length", default, low,
                 high or (lambda t: (LENGTH_MAX, "over the maximum {limit}")))


def _fingers():
    return Param("nf", "Number of fingers (no unit)", "count", lambda t: "1",
                 lambda t: (1, None), lambda t: (NF_MAX, None))


def _stack():
    return Param("stack", "Fingers parallel or in series (no unit)", "choice", lambda t: "parallel",
                 choices=STACKS)


def _device(l_default, gate_rule, band, band_name):
    """l, w and nf of a device primitive: l from the kit's gate rule up, w from one contact up to
    the template's band."""
    rule_name = gate_rule.replace("_", ".")
    return [
        _length("l", "Gate length, with unit (u or n)", lambda t: um(l_default(t)),
                lambda t: (kit.rule(gate_rule), f"under the kit's minimum {{limit}} ({rule_name})")),
        _length("w", "Finger width, with unit (u or n)", lambda t: um(band(t)),
                lambda t: (one_contact(), "under the minimum {limit} (one contact)"),
                lambda t: (band(t), f"over {{limit}}, so it does not fit the template's {band_name} band")),
        _fingers(),
    ]


def _hole(name, text, default):
    # the ring's hole is a notch of its NWell, so NW.b (NWell space or notch) bounds it below
    return _length(name, text, lambda t: default,
                   lambda t: (kit.rule("NW_b"), "under the minimum {limit} (NW.b, the ring's hole is "
                                                "an NWell notch)"))


TABLE = {
    "kw_iso_nmos": _device(lambda t: t.devices.l_nmos, "Gat_a3", nmos_band, "NMOS") + [
        Param("ring", "Isolation ring, no unit (full is closed and tied to VDD, clean alone. "
                      "shared_left and shared_right draw that side's wall and shared_both none, so "
                      "these need a row's frame and DigiBnd, and their neighbours' walls)",
              "choice", lambda t: "shared_both", choices=RINGS),
        _stack(),
    ],
    "kw_hv_pmos": _device(lambda t: t.devices.l_pmos, "Gat_a4", pmos_band, "PMOS") + [
        _stack(),
        Param("tie", "Own N+ tie to VDD, no unit (true is clean alone. false needs a row's N+ "
                     "tie in its NWell for LU.a, and DigiBnd over it for NW.c1.dig)",
              "choice", lambda t: "true", choices=TIES),
    ],
    "kw_iso_ring": [
        _hole("w", "Inner width of the ring, with unit (u or n)", "4u"),
        _hole("h", "Inner height of the ring, with unit (u or n)", "3u"),
    ],
    "kw_tap": [
        Param("kind", "Tie, no unit (nwell is N+ in its own NWell, iso is P+ for an isolated "
                      "p-well and needs a kw_iso_ring around it, sub is P+ in the substrate)",
              "choice", lambda t: "nwell", choices=TAP_KINDS),
        _length("length", "Length of the tie along x, with unit (u or n)", lambda t: "1u",
                lambda t: (tie_min_length(t), "under the minimum {limit} (one contact, and Act.d "
                                              f"for a tie {um(t.body.tie_width)} wide)")),
    ],
}


def declarations(name, t=None):
    """(name, description, default, choices) of each parameter of a primitive, in order."""
    t = t or template.load()
    return [(p.name, p.text, p.default(t), p.choices) for p in TABLE[name]]


# CHECK

def check(name, params, t=None):
    """The parameters with the declared defaults filled in, parsed; or ParamError naming the
    parameter, its value and the limit.

    Call it with the caller's own dict before placing a PCell (create() does). KLayout drops an
    unknown key before the PCell sees it, and swallows an exception raised inside a PCell, so the
    cell comes out as the default or empty and `klayout -zz` still exits 0. t is the template whose
    bands bound w (the row template unless given)."""
    if name not in PRIMITIVES:
        raise ParamError(f"unknown primitive {name!r}; primitives: {', '.join(PRIMITIVES)}")
    if not isinstance(params, dict):
        raise ParamError(f"{name}: parameters must be a dict of strings")
    table = TABLE[name]
    names = [p.name for p in table]
    unknown = sorted((k for k in params if k not in names), key=str)
    if unknown:
        raise ParamError(f"{name}: unknown parameter {unknown[0]}; parameters: {', '.join(names)}")
    t = t or template.load()
    out = {}
    for p in table:
        value = p.parse(params[p.name] if p.name in params else p.default(t))
        if p.kind == "choice":
            if value not in p.choices:
                raise ParamError(f"{name}: parameter {p.name} = {value!r} is not one of "
                                 f"{', '.join(p.choices)}")
        elif p.kind == "count":
            lo, hi = p.low(t)[0], p.high(t)[0]
            if not lo <= value <= hi:
                raise ParamError(f"{name}: parameter {p.name} = {value} is outside {lo} to {hi}")
        else:
            for bound, past in ((p.low, lambda v, lim: v < lim - 1e-9),
                                (p.high, lambda v, lim: v > lim + 1e-9)):
                limit, why = bound(t)
                if past(value, limit):
                    raise ParamError(f"{name}: parameter {p.name} = {um(value)} is "
                                     + why.format(limit=um(limit)))
            _on_grid(p.name, value)
        out[p.name] = value
    return out


def as_strings(name, values):
    """Parsed values (from check) back to the PCell's strings."""
    kinds = {p.name: p.kind for p in TABLE[name]}
    return {k: um(v) if kinds[k] == "length" else str(v) for k, v in values.items()}
