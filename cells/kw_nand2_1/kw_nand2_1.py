from kw import cells, geom, kit, prims
from kw.geom import snap

SITES = 7
PINS = ["A", "B", "Y", "VDD", "VSS", "VPW"]
LAYERS = ("GatPoly", "pSD", "Via1", "Metal2")


def draw(d, t, width):
    ln, lp = t.devices.l_nmos, t.devices.l_pmos
    sizes = cells.devices("kw_nand2_1")  # device widths from the schematic
    WN, WP = sizes["MN0"][1], sizes["MP0"][1]
    # PMOS gate pitch (gate plus a contacted diffusion); the NMOS series gap matches it so that
    # each input is one poly column
    pitch = lp + geom.diff_shared()
    gap = snap(pitch - ln)
    n = prims.iso_nmos(d, t, 0.0, ln, WN, 2, ring="shared_both", stack="series", series_gap=gap)
    (a0, a1), (b0, b1) = n["gates"]
    xa, xb = (a0 + a1) / 2, (b0 + b1) / 2
    p_x0 = snap(xa - lp / 2 - geom.diff_end())
    p = prims.hv_pmos(d, t, p_x0, lp, WP, 2)
    h = t.height
    # NMOS source (left) to VSS; PMOS outer diffusions to VDD
    prims.strap(d, "VSS", n["diff"][0], 0, n["y1"])
    for xc in (p["diff"][0], p["diff"][2]):
        prims.strap(d, "VDD", xc, p["y0"], h)
    # output: PMOS middle diffusion down between the gate pads, across over the NMOS Activ (below
    # the pads by M1.b) to the NMOS drain
    a = geom.cont_size() / 2
    m1w = kit.rule("M1_a")
    xm, xd = p["diff"][1], n["diff"][2]
    pad_a, pad_b = prims.gate_pad(t, xa), prims.gate_pad(t, xb)
    yj1 = min(n["m1"][2][1], pad_a[1] - kit.rule("M1_b"))
    yj0 = yj1 - m1w
    prims.strap(d, "Y", xm, yj0, p["m1"][1][1])
    d.pin("Metal1", "Y", xm - a, yj0, xd + a, yj1)
    prims.strap(d, "Y", xd, n["m1"][2][0], yj1)
    # each pin holds a Via1 on the pin grid
    prims.gate_pin(d, t, "A", xa)
    prims.gate_pin(d, t, "B", xb)
    prims.strap_tab(d, t, "Y", xm, pad_a[3] + kit.rule("M1_b"))
    prims.vpw_pin(d, t, n["tie_x"])
    prims.ntie(d, t, 0.0, width)
