from kw import cells, geom, kit, prims
from kw.geom import snap

SITES = 11
PINS = ["S_N", "R_N", "Q", "Q_N", "VDD", "VSS", "VPW"]
LAYERS = ("GatPoly", "pSD", "Via1", "Metal2")
USES = {"Q_N": ("OUTPUT", "SIGNAL")}


def draw(d, t, width):
    ln, lp = t.devices.l_nmos, t.devices.l_pmos
    sizes = cells.devices("kw_srlatch")  # device widths from the schematic
    WN, WP = sizes["MN0"][1], sizes["MP0"][1]
    a = geom.cont_size() / 2
    m1w, m1b = kit.rule("M1_a"), kit.rule("M1_b")
    h = t.height

    # WIRING LEVELS
    # a low wire under the gate pads (over the NMOS Activ's top) and a high wire above them (over
    # the PMOS Activ's bottom), each M1.b from the pads
    pad = prims.gate_pad(t, 0.0)
    low1 = pad[1] - m1b
    low0 = low1 - m1w
    high0 = pad[3] + m1b
    high1 = high0 + m1w

    # DEVICES
    # columns S_N, Q_N, Q, R_N on one pitch, set by the NMOS joint contacted to VSS
    pitch = ln + geom.diff_shared()
    # the VSS contacts stay under the low wire and the middle VDD contacts above the high wire
    n = prims.iso_nmos(d, t, 0.0, ln, WN, 4, ring="shared_both", joints=[False, True, False],
                       pitch=pitch, spans={2: (0.0, low0 - m1b)})
    cols = [(g0 + g1) / 2 for g0, g1 in n["gates"]]
    p_x0 = snap(cols[0] - lp / 2 - geom.diff_end())
    p = prims.hv_pmos(d, t, p_x0, lp, WP, 4, joints=[True, True, True], pitch=pitch,
                      spans={2: (high1 + m1b, h)})
    xl, _, xv, _, xr = n["diff"]
    xp = p["diff"]

    # RAILS
    prims.strap(d, "VSS", xv, 0, n["m1"][2][1])
    for xc in (xp[0], xp[4]):
        prims.strap(d, "VDD", xc, p["y0"], h)
    prims.strap(d, "VDD", xp[2], p["m1"][2][0], h)

    # Q
    # PMOS x1 down to the low wire, left to the NMOS end; the high wire right into c3's pad
    prims.strap(d, "Q", xp[1], low0, p["m1"][1][1])
    d.pin("Metal1", "Q", xl - a, low0, xp[1] + a, low1)
    prims.strap(d, "Q", xl, n["m1"][0][0], low1)
    d.pin("Metal1", "Q", xp[1] - a, high0, cols[2] + a, high1)
    prims.strap(d, "Q", cols[2], t.bands.gate_y, high1)
    d.pin("Metal1", "Q", *prims.gate_pad(t, cols[2]))

    # Q_N
    # PMOS x3 down to the low wire, right to the NMOS end and left under c3 up into c2's pad
    prims.strap(d, "Q_N", xp[3], low0, p["m1"][3][1])
    d.pin("Metal1", "Q_N", cols[1] - a, low0, xr + a, low1)
    prims.strap(d, "Q_N", xr, n["m1"][4][0], low1)
    prims.strap(d, "Q_N", cols[1], low0, t.bands.gate_y)
    d.pin("Metal1", "Q_N", *prims.gate_pad(t, cols[1]))

    # PINS
    # each pin holds a Via1 on the pin grid; R_N reaches right, away from the Q_N strap, and the
    # outputs hang their tabs from the low wire over the uncontacted series diffusions
    prims.gate_pin(d, t, "S_N", cols[0])
    prims.gate_pin(d, t, "R_N", cols[3], side="right")
    land = prims.via_landing(0.0, 0.0)
    tab_y = low1 - (land[3] - land[1])
    prims.strap_tab(d, t, "Q", xp[1], tab_y)
    prims.strap_tab(d, t, "Q_N", xp[3], tab_y)
    prims.vpw_pin(d, t, n["tie_x"])
    prims.ntie(d, t, 0.0, width)
