"""kw_inv_1: Y = !A. One hv NMOS in the shared isolated p-well (body VPW), one hv PMOS.

Assembled from the primitives kw_iso_nmos (with its body tie beside it) and kw_hv_pmos; the
template gives every height. Row cell: no side walls (ring shared_both).
"""
from kw import prims
from kw.geom import snap

SITES = 5
PINS = ["A", "Y", "VDD", "VSS", "VPW"]
LAYERS = ("GatPoly", "pSD", "Via1", "Metal2")
WN, WP = 0.68, 1.02


def draw(d, t, width):
    ln, lp = t.devices.l_nmos, t.devices.l_pmos
    n = prims.iso_nmos(d, t, 0.0, ln, WN, 1, ring="shared_both")
    g0, g1 = n["gates"][0]
    xg = (g0 + g1) / 2
    # PMOS gate centred on the NMOS gate
    from kw import geom
    p_x0 = snap(xg - lp / 2 - geom.diff_end())
    p = prims.hv_pmos(d, t, p_x0, lp, WP, 1)
    rw = t.rails.width / 2
    h = t.height
    # sources to the rails
    xs_n, xs_p = n["diff"][0], p["diff"][0]
    a = 0.08
    d.pin("Metal1", "VSS", xs_n - a, 0, xs_n + a, n["y1"])
    d.pin("Metal1", "VDD", xs_p - a, p["y0"], xs_p + a, h)
    # output: both drains joined by one strip
    xd_n, xd_p = n["diff"][1], p["diff"][1]
    x0, x1 = min(xd_n, xd_p) - a, max(xd_n, xd_p) + a
    y0, y1 = n["y0"] + 0.02, p["y1"] - 0.02
    d.pin("Metal1", "Y", x0, y0, x1, y1)
    # input on the gate contact
    gy = t.bands.gate_y
    d.pin("Metal1", "A", xg - 0.13, gy - 0.175, xg + 0.13, gy + 0.175)
    # body: the tie beside the NMOS, to VPW on Metal2
    prims.vpw_pin(d, t, n["tie_x"])
    prims.ntie(d, t, 0.0, width)
