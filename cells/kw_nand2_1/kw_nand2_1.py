"""kw_nand2_1: Y = !(A & B). Two hv NMOS in series in the shared isolated p-well (body VPW),
two hv PMOS in parallel sharing the output diffusion.

The NMOS stack's inner diffusion is spaced so that its gates line up with the PMOS gates (one
poly column per input). Row cell: no side walls (ring shared_both).
"""
from kw import geom, prims
from kw.geom import snap

SITES = 7
PINS = ["A", "B", "Y", "VDD", "VSS", "VPW"]
LAYERS = ("GatPoly", "pSD", "Via1", "Metal2")
WN, WP = 0.68, 1.02


def draw(d, t, width):
    ln, lp = t.devices.l_nmos, t.devices.l_pmos
    # PMOS gate pitch: gate plus a contacted diffusion; the NMOS series gap matches it
    pitch = lp + geom.diff_shared()
    gap = snap(pitch - ln)
    n = prims.iso_nmos(d, t, 0.0, ln, WN, 2, ring="shared_both", stack="series", series_gap=gap)
    (a0, a1), (b0, b1) = n["gates"]
    xa, xb = (a0 + a1) / 2, (b0 + b1) / 2
    p_x0 = snap(xa - lp / 2 - geom.diff_end())
    p = prims.hv_pmos(d, t, p_x0, lp, WP, 2)
    h = t.height
    a = 0.08
    # NMOS source (left) to VSS; PMOS outer diffusions to VDD
    xs = n["diff"][0]
    d.pin("Metal1", "VSS", xs - a, 0, xs + a, n["y1"])
    for xc in (p["diff"][0], p["diff"][2]):
        d.pin("Metal1", "VDD", xc - a, p["y0"], xc + a, h)
    # output: PMOS middle diffusion down between the gate pads, across to the NMOS drain
    xm, xd = p["diff"][1], n["diff"][2]
    yj = n["y1"] - 0.16
    d.pin("Metal1", "Y", xm - a, yj, xm + a, p["y1"] - 0.02)
    d.pin("Metal1", "Y", xm - a, yj, xd + a, yj + 0.16)
    d.pin("Metal1", "Y", xd - a, n["y0"] + 0.02, xd + a, yj + 0.16)
    gy = t.bands.gate_y
    d.pin("Metal1", "A", xa - 0.13, gy - 0.175, xa + 0.13, gy + 0.175)
    d.pin("Metal1", "B", xb - 0.13, gy - 0.175, xb + 0.13, gy + 0.175)
    prims.vpw_pin(d, t, n["tie_x"])
    prims.ntie(d, t, 0.0, width)
