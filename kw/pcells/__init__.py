import math
import re

from kw import kit

PRIMITIVES = ("kw_iso_nmos", "kw_hv_pmos", "kw_iso_ring", "kw_tap")
RINGS = ("full", "shared_left", "shared_right", "shared_both")
STACKS = ("parallel", "series")
TAP_KINDS = ("nwell", "iso", "sub")
NF_MAX = 64
LENGTH_MAX = 100.0  # um: a sanity bound on any length parameter

class ParamError(ValueError):
    """A primitive parameter is missing, unreadable or past its limit."""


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


def _on_grid(name, v):
    g = kit.rule("grid")
    if abs(round(v / g) * g - v) > 1e-9:
        raise ParamError(f"parameter {name}: value {v}u is off the kit's {g} um grid")


def limits(name):
    """(min l, min w) for a device primitive, from the kit's rule table: Gat.a3 (3.3 V NFET) and
    Gat.a4 (3.3 V PFET) for l; Act.a with one contact (Cnt.a + 2 Cnt.c) for w."""
    wmin = round(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"), 6)
    if name == "kw_iso_nmos":
        return kit.rule("Gat_a3"), wmin
    return kit.rule("Gat_a4"), wmin


def check(name, params):
    """Returns the parsed parameters, or raises ParamError naming parameter, value and limit.

    Call it before placing a PCell. KLayout swallows an exception raised inside a PCell, so the
    cell comes out empty and `klayout -zz` still exits 0."""
    if name not in PRIMITIVES:
        raise ParamError(f"unknown primitive {name!r}; primitives: {', '.join(PRIMITIVES)}")
    if not isinstance(params, dict):
        raise ParamError(f"{name}: parameters must be a dict of strings")
    p = dict(params)
    out = {}

    def need(key, default=None):
        if key in p:
            return p.pop(key)
        if default is None:
            raise ParamError(f"{name}: parameter {key} is missing")
        return default

    if name in ("kw_iso_nmos", "kw_hv_pmos"):
        lmin, wmin = limits(name)
        l = parse_length("l", need("l"))
        w = parse_length("w", need("w"))
        nf = parse_int("nf", need("nf", "1"))
        if l < lmin - 1e-9:
            raise ParamError(f"{name}: parameter l = {l}u is under the kit's minimum {lmin}u")
        if w < wmin - 1e-9:
            raise ParamError(f"{name}: parameter w = {w}u is under the minimum {wmin}u (one contact)")
        for k, v in (("l", l), ("w", w)):
            if v > LENGTH_MAX:
                raise ParamError(f"{name}: parameter {k} = {v}u is over the maximum {LENGTH_MAX}u")
            _on_grid(k, v)
        if not 1 <= nf <= NF_MAX:
            raise ParamError(f"{name}: parameter nf = {nf} is outside 1 to {NF_MAX}")
        stack = need("stack", "parallel")
        if stack not in STACKS:
            raise ParamError(f"{name}: parameter stack = {stack!r} is not one of {', '.join(STACKS)}")
        out.update(l=l, w=w, nf=nf, stack=stack)
        if name == "kw_iso_nmos":
            ring = need("ring", "shared_both")
            if ring not in RINGS:
                raise ParamError(f"{name}: parameter ring = {ring!r} is not one of {', '.join(RINGS)}")
            out["ring"] = ring
    elif name == "kw_iso_ring":
        w = parse_length("w", need("w"))
        h = parse_length("h", need("h"))
        # the ring's hole is a notch of its NWell: NW.b (NWell space or notch) bounds it below
        hole_min = kit.rule("NW_b")
        for k, v in (("w", w), ("h", h)):
            if v <= 0 or v > LENGTH_MAX:
                raise ParamError(f"{name}: parameter {k} = {v}u is outside (0, {LENGTH_MAX}]u")
            if v < hole_min - 1e-9:
                raise ParamError(f"{name}: parameter {k} = {v}u is under the minimum {hole_min}u "
                                 f"(NW.b, the ring's hole is an NWell notch)")
            _on_grid(k, v)
        out.update(w=w, h=h)
    elif name == "kw_tap":
        kind = need("kind", "nwell")
        if kind not in TAP_KINDS:
            raise ParamError(f"{name}: parameter kind = {kind!r} is not one of {', '.join(TAP_KINDS)}")
        length = parse_length("length", need("length", "1u"))
        wmin = round(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"), 6)
        # one contact long, and a tie one contact wide at least Act.d in area
        g = kit.rule("grid")
        amin = round(math.ceil(kit.rule("Act_d") / wmin / g - 1e-6) * g, 6)
        lmin = max(wmin, amin)
        if length < lmin - 1e-9:
            raise ParamError(f"{name}: parameter length = {length}u is under the minimum {lmin}u "
                             f"(one contact, and Act.d for a tie {wmin}u wide)")
        if length > LENGTH_MAX:
            raise ParamError(f"{name}: parameter length = {length}u is over the maximum {LENGTH_MAX}u")
        _on_grid("length", length)
        out.update(kind=kind, length=length)
    if p:
        raise ParamError(f"{name}: unknown parameter {sorted(p)[0]}")
    return out
