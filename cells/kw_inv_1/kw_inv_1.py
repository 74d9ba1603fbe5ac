from kw import cells, geom, kit, prims
from kw.geom import snap

SITES = 5
PINS = ["A", "Y", "VDD", "VSS", "VPW"]
LAYERS = ("GatPoly", "pSD", "Via1", "Metal2")


def draw(d, t, width):
    ln, lp = t.devices.l_nmos, t.devices.l_pmos
    sizes = cells.devices("kw_inv_1")  # device widths from the schematic
    WN, WP = sizes["MN0"][1], sizes["MP0"][1]
    n = prims.iso_nmos(d, t, 0.0, ln, WN, 1, ring="shared_both")
    g0, g1 = n["gates"][0]
    xg = (g0 + g1) / 2
    # PMOS gate centred on the NMOS gate
    p_x0 = snap(xg - lp / 2 - geom.diff_end())
    p = prims.hv_pmos(d, t, p_x0, lp, WP, 1)
    h = t.height
    # sources to the rails
    prims.strap(d, "VSS", n["diff"][0], 0, n["y1"])
    prims.strap(d, "VDD", p["diff"][0], p["y0"], h)
    # output: both drains joined by one strip over their Metal1
    a = geom.cont_size() / 2
    xd_n, xd_p = n["diff"][1], p["diff"][1]
    d.pin("Metal1", "Y", min(xd_n, xd_p) - a, n["m1"][1][0], max(xd_n, xd_p) + a, p["m1"][1][1])
    # input on the gate contact's pad; each pin holds a Via1 on the pin grid
    pad = prims.gate_pin(d, t, "A", xg)
    prims.strap_tab(d, t, "Y", (xd_n + xd_p) / 2, pad[3] + kit.rule("M1_b"))
    # body: the tie beside the NMOS, to VPW on Metal2
    prims.vpw_pin(d, t, n["tie_x"])
    prims.ntie(d, t, 0.0, width)
