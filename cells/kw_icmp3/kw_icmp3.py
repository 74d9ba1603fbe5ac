from kw import cells, geom, kit, prims
from kw.geom import snap

BANDS = (1.0, 1.0)  # NMOS and PMOS band heights, one finger of the mirror devices each
PINS = ["IIN", "IREF", "A", "B", "VDD", "VSS", "VPW"]
USES = {"IIN": ("INPUT", "ANALOG"), "IREF": ("INPUT", "ANALOG"),
        "A": ("OUTPUT", "SIGNAL"), "B": ("OUTPUT", "SIGNAL")}
LAYERS = ("GatPoly", "pSD", "Via1", "Metal2")


def _fingers(dev, name):
    """Finger width and count of a schematic device."""
    _, w, l, ng = dev[name]
    return snap(w / ng), l, ng


def _same(dev, names):
    sizes = {(_fingers(dev, n)[0], _fingers(dev, n)[1]) for n in names}
    if len(sizes) != 1:
        raise ValueError(f"kw_icmp3: devices {', '.join(names)} must share finger width and length "
                         f"to sit in one strip, have {sorted(sizes)}")
    return sizes.pop()


def m2_line(d, x0, y0, x1, y1):
    """A Metal2 wire of minimum width between two points on one axis, with square ends so that two
    wires meeting at a point make a full corner."""
    h = kit.rule("Mn_a") / 2
    if abs(y1 - y0) < 1e-9:
        d.box("Metal2", min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    else:
        d.box("Metal2", x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)


def chain(d, t, x0, n_w, p_w, l, rows, order, ring, tie):
    """Two inverters in series on one NMOS and one PMOS strip, gates shared across the bands.

    order 'left': diffusions OUT, S, MID with gates g2 (in MID) and g1 (the input), the input coming
    from the right; 'right' mirrors it. Returns the positions the caller wires to."""
    n = prims.iso_nmos(d, t, x0, l, n_w, 2, ring=ring, tie=tie, gate_to="none")
    act_x0 = n["diff"][0] - kit.rule("Cnt_c") - geom.cont_size() / 2
    p = prims.hv_pmos(d, t, act_x0, l, p_w, 2, gate_to="none")
    for (g0, g1) in n["gates"]:
        d.box("GatPoly", g0, n["y1"], g1, p["y0"])
    if order == "left":
        out_i, mid_i, g_in, g_mid = 0, 2, 1, 0
    else:
        out_i, mid_i, g_in, g_mid = 2, 0, 0, 1
    h = t.height
    a = geom.cont_size() / 2
    xs = n["diff"][1]
    prims.strap(d, "VSS", xs, 0, n["m1"][1][1])
    prims.strap(d, "VDD", p["diff"][1], p["m1"][1][0], h)
    # outputs: the drains joined across the gap
    for i in (out_i, mid_i):
        d.box("Metal1", n["diff"][i] - a, n["m1"][i][0], n["diff"][i] + a, p["m1"][i][1])
    xin = sum(n["gates"][g_in]) / 2
    xmid = sum(n["gates"][g_mid]) / 2
    prims.gate_contact(d, t, xin, rows["mid"])
    geom.via1(d, xin, rows["mid"])
    prims.gate_contact(d, t, xmid, rows["low"])
    geom.via1(d, xmid, rows["low"])
    geom.via1(d, n["diff"][mid_i], rows["low"])
    m2_line(d, xmid, rows["low"], n["diff"][mid_i], rows["low"])
    return {"n": n, "p": p, "in": xin, "out": n["diff"][out_i], "x1": n["x1"]}


def mirror_strips(dev):
    """Diffusion nets of the mirror's NMOS and PMOS strips, left to right, from the schematic."""
    nets_n = ["VSS"]
    for name, drain in (("MN1", "IIN"), ("MN2", "NA"), ("MN3", "NB")):
        _, _, ng = _fingers(dev, name)
        if ng % 2:
            raise ValueError(f"kw_icmp3: {name} needs an even finger count (ng = {ng}) to share its "
                             f"sources")
        nets_n += [drain, "VSS"] * (ng // 2)
    if _fingers(dev, "MP1")[2] != 1 or _fingers(dev, "MP0")[2] != 2:
        raise ValueError("kw_icmp3: the PMOS strip is drawn for MP1 with one finger and MP0 with two")
    nets_p = ["NA", "VDD", "IREF", "VDD"]
    for i in range(_fingers(dev, "MP2")[2]):
        nets_p.append("NB" if i % 2 == 0 else "VDD")
    return nets_n, nets_p


def draw(d, t):
    dev = cells.devices("kw_icmp3")
    wn, ln = _same(dev, ["MN1", "MN2", "MN3"])
    wp, lp = _same(dev, ["MP0", "MP1", "MP2"])
    wni, lni = _same(dev, ["MNA1", "MNA2", "MNB1", "MNB2"])
    wpi, lpi = _same(dev, ["MPA1", "MPA2", "MPB1", "MPB2"])
    if abs(lni - lpi) > 1e-9:
        raise ValueError("kw_icmp3: the buffers' NMOS and PMOS share their gates, so need one length")
    nets_n, nets_p = mirror_strips(dev)
    h = t.height
    a = geom.cont_size() / 2
    cnt = kit.rule("Cnt_c") + a
    space = kit.rule("Act_b")

    # CONTACT ROWS IN THE GAP
    # low and mid carry the buffers' gate contacts and two Metal2 wires; the IIN and IREF bars
    # run on Metal1 over the mirror's gate contacts
    nt, pb = t.bands.nmos_top, t.bands.pmos_bottom
    low = snap(nt + kit.rule("Cnt_e") + a + 0.01, "up")  # 10 nm clear of Cnt.e
    mid = snap(low + kit.rule("Mn_a") + kit.rule("Mn_b"), "up")
    bar = 2 * a + 2 * kit.rule("M1_c1")
    rows = {"low": low, "mid": mid}

    # CHAIN A, MIRROR, CHAIN B
    ca = chain(d, t, 0.0, wni, wpi, lni, rows, "left", "shared_left", True)
    xm = ca["x1"] + space
    n = prims.iso_nmos(d, t, xm, ln, wn, len(nets_n) - 1, ring="shared_both", tie=False,
                       gate_to="none")
    p = prims.hv_pmos(d, t, xm, lp, wp, len(nets_p) - 1, gate_to="none")
    xb = max(n["x1"], p["x1"]) + space
    cb = chain(d, t, xb, wni, wpi, lni, rows, "right", "shared_right", False)
    width = cb["x1"]

    # MIRROR GATES: IIN bar over the NMOS gates, IREF bar over the PMOS gates
    n_top = max(m[1] for m in n["m1"] if m)
    p_bot = min(m[0] for m in p["m1"] if m)
    y_in = snap(n_top + kit.rule("M1_b") + bar / 2, "up")
    y_ref = snap(p_bot - kit.rule("M1_b") - bar / 2, "down")
    if y_ref - y_in < bar + kit.rule("M1_b"):
        raise ValueError("kw_icmp3: the gap between the bands cannot hold both gate bars")
    for (g0, g1) in n["gates"]:
        xc = (g0 + g1) / 2
        d.box("GatPoly", g0, n["y1"], g1, y_in + a + kit.rule("Cnt_d"))
        prims.gate_contact(d, t, xc, y_in, pad=False)
    for (g0, g1) in p["gates"]:
        xc = (g0 + g1) / 2
        d.box("GatPoly", g0, y_ref - a - kit.rule("Cnt_d"), g1, p["y0"])
        prims.gate_contact(d, t, xc, y_ref, pad=False)
    gx = [sum(g) / 2 for g in n["gates"]]
    d.box("Metal1", gx[0] - bar / 2, y_in - bar / 2, gx[-1] + bar / 2, y_in + bar / 2)
    gx = [sum(g) / 2 for g in p["gates"]]
    d.box("Metal1", gx[0] - bar / 2, y_ref - bar / 2, gx[-1] + bar / 2, y_ref + bar / 2)

    # MIRROR DIFFUSIONS
    yn = (n["y0"] + n["y1"]) / 2
    yp = (p["y0"] + p["y1"]) / 2
    for x, net, m in zip(n["diff"], nets_n, n["m1"]):
        if net == "VSS":
            prims.strap(d, "VSS", x, 0, m[1])
        elif net == "IIN":
            d.box("Metal1", x - a, m[0], x + a, y_in)     # the diode: drain onto the gate bar
            prims.metal2_pin(d, "IIN", x, yn)
        else:
            geom.via1(d, x, yn, "y")
            m2_line(d, x, yn, x, mid)
    for x, net, m in zip(p["diff"], nets_p, p["m1"]):
        if net == "VDD":
            prims.strap(d, "VDD", x, m[0], h)
        elif net == "IREF":
            d.box("Metal1", x - a, y_ref, x + a, m[1])
            prims.metal2_pin(d, "IREF", x, yp)
        else:
            geom.via1(d, x, yp, "y")
            m2_line(d, x, yp, x, mid)

    # NA AND NB ON THE MID ROW
    xs_na = [x for x, net in zip(n["diff"], nets_n) if net == "NA"]
    xs_na += [x for x, net in zip(p["diff"], nets_p) if net == "NA"]
    xs_nb = [x for x, net in zip(n["diff"], nets_n) if net == "NB"]
    xs_nb += [x for x, net in zip(p["diff"], nets_p) if net == "NB"]
    m2_line(d, ca["in"], mid, max(xs_na), mid)
    m2_line(d, min(xs_nb), mid, cb["in"], mid)

    # OUTPUTS AND BODY
    prims.metal2_pin(d, "A", ca["out"], yp)
    prims.metal2_pin(d, "B", cb["out"], yp)
    tie = ca["n"]["tie_m1"]
    prims.metal2_pin(d, "VPW", ca["n"]["tie_x"], (tie[0] + tie[1]) / 2)

    # FRAME: rails, ring and N+ tie under VDD
    prims.frame(d, t, width)
    e = kit.rule("NW_e1")
    prims.ntie(d, t, e, width - e)
    return width
