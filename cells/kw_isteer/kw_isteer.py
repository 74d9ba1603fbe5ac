from kw import cells, geom, kit, limits, prims
from kw.geom import snap

# NMOS and PMOS band heights: one finger of the drivers' NMOS and of the strip, from the schematic
BANDS = tuple(snap(w / ng) for _, w, _, ng in (cells.devices("kw_isteer")[n] for n in ("MNQ0N", "MS0")))
PINS = ["Q1", "Q0", "IREF", "OUT", "VDD", "VSS", "VPW"]
USES = {"Q1": ("INPUT", "SIGNAL"), "Q0": ("INPUT", "SIGNAL"),
        "IREF": ("INPUT", "ANALOG"), "OUT": ("OUTPUT", "ANALOG")}
LAYERS = ("GatPoly", "pSD", "Via1", "Metal2")

# One instance per finger, left to right. The strip keeps the six IREF gates together, and MO0 and
# MO1 sit over the NMOS of the second inverters and share their gate poly.
STRIP = ("MD0", "MS0", "MP0", "MP0", "MS1", "MS1", "MS0", "MO0", "MO1", "MD1")
N_SECOND = ("MNQ0B", "MNQ1B")  # under MO0 and MO1
N_FIRST = ("MNQ1N", "MNQ0N")
P_TOP = ("MPQ0B", "MPQ0N")     # top band, left of the strip
P_POCKET = ("MPQ1B", "MPQ1N")  # NWell pocket under P_TOP

# the nets the wiring below is drawn for
DRAWN = {
    STRIP: (["VSS", "S0", "VDD", "IREF", "VDD", "S1", "VDD", "S0", "OUT", "S1", "VSS"],
            ["Q0B", "IREF", "IREF", "IREF", "IREF", "IREF", "IREF", "Q0N", "Q1N", "Q1B"]),
    N_SECOND: (["Q0B", "VSS", "Q1B"], ["Q0N", "Q1N"]),
    N_FIRST: (["Q1N", "VSS", "Q0N"], ["Q1", "Q0"]),
    P_TOP: (["Q0B", "VDD", "Q0N"], ["Q0N", "Q0"]),
    P_POCKET: (["Q1B", "VDD", "Q1N"], ["Q1N", "Q1"]),
}


# SCHEMATIC

def terminals(path=None):
    """Drain, gate and source of every device of the schematic: {instance: (d, g, s)}."""
    return cells.terminals("kw_isteer", path)


def finger(dev, name):
    """Width and length of one finger, and the finger count, of a schematic device."""
    if name not in dev:
        raise ValueError(f"kw_isteer: the schematic has no device {name}")
    _, w, l, ng = dev[name]
    return snap(w / ng), l, ng


def same_size(dev, names):
    """The one finger width and length of devices drawn in one strip."""
    w0, l0, _ = finger(dev, names[0])
    for name in names[1:]:
        w, l, _ = finger(dev, name)
        if abs(w - w0) > 1e-9 or abs(l - l0) > 1e-9:
            raise ValueError(f"kw_isteer: {names[0]} (finger {w0}/{l0} um) and {name} (finger "
                             f"{w}/{l} um) sit in one strip, so need one finger width and length")
    return w0, l0


def sizes(dev):
    """Finger width and length of every strip, refused where the drawing cannot follow them."""
    out = {order: same_size(dev, list(dict.fromkeys(order))) for order in DRAWN}
    switch, second = out[STRIP][1], out[N_SECOND][1]
    if second < switch - 1e-9:
        raise ValueError(f"kw_isteer: {N_SECOND[0]} and {N_SECOND[1]} share their gates with MO0 "
                         f"and MO1, so their length ({second} um) must be at least the switches' "
                         f"({switch} um)")
    return out


def row_nets(dev, ends, order):
    """Diffusion and gate nets of a strip that draws one finger of order[k] at a time, left to
    right, each diffusion shared by its two fingers. ends: {instance: (drain, gate, source)}."""
    for name in dict.fromkeys(order):
        if name not in ends:
            raise ValueError(f"kw_isteer: the schematic has no device {name}")
        drawn = order.count(name)
        ng = finger(dev, name)[2]
        if ng != drawn:
            why = " (an odd count cannot share its sources)" if ng % 2 and drawn % 2 == 0 else ""
            raise ValueError(f"kw_isteer: {name} has ng = {ng}{why}, but the strip draws it as "
                             f"{drawn} finger{'s' if drawn > 1 else ''} with shared diffusions")
    first = [ends[order[0]][0], ends[order[0]][2]]
    shared = [n for n in first if n in (ends[order[1]][0], ends[order[1]][2])]
    if len(shared) != 1:
        raise ValueError(f"kw_isteer: {order[0]} and {order[1]} share no single diffusion")
    diffs = [first[0] if first[1] == shared[0] else first[1]]
    gates = []
    for name in order:
        d, g, s = ends[name]
        if diffs[-1] not in (d, s):
            raise ValueError(f"kw_isteer: {name} cannot take the diffusion {diffs[-1]} on its left")
        diffs.append(s if diffs[-1] == d else d)
        gates.append(g)
    return diffs, gates


def strips(dev, ends):
    """Every strip's nets from the schematic, refused unless they are the drawn ones."""
    out = {}
    for order, drawn in DRAWN.items():
        nets = row_nets(dev, ends, order)
        if nets != (drawn[0], drawn[1]):
            raise ValueError(f"kw_isteer: the strip of {', '.join(dict.fromkeys(order))} has "
                             f"diffusions {nets[0]} and gates {nets[1]}, but the layout is drawn for "
                             f"{drawn[0]} and {drawn[1]}")
        out[order] = nets
    return out


# WIRES

def line(d, layer, x0, y0, x1, y1, width):
    """A straight wire between two points on one axis, its ends square by half its width."""
    h = width / 2
    d.box(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def m1(d, x0, y0, x1, y1):
    line(d, "Metal1", x0, y0, x1, y1, geom.cont_size())


def m2(d, x0, y0, x1, y1):
    line(d, "Metal2", x0, y0, x1, y1, kit.rule("Mn_a"))


def pin_on_track(d, net, xc, y):
    """A pin along a Metal2 track over the Via1 at (xc, y), 20 nm longer at each end than Mn.d
    asks of a piece that stands alone."""
    w = kit.rule("Mn_a")
    half = snap(kit.rule("Mn_d") / w / 2, "up") + 0.02
    geom.via1(d, xc, y)
    d.pin("Metal2", net, xc - half, y - w / 2, xc + half, y + w / 2)


def centre(span):
    return (span[0] + span[1]) / 2


# DRAWING

def draw(d, t):
    dev = cells.devices("kw_isteer")
    nets = strips(dev, terminals())
    size = sizes(dev)
    ws, ls = size[STRIP]
    wa, la = size[N_SECOND]
    wb, lb = size[N_FIRST]
    wt, lt = size[P_TOP]
    wq, lq = size[P_POCKET]

    h = t.height
    a = geom.cont_size() / 2
    wall = t.ring.wall
    gap = prims.wall_room(t)[1]
    nwc = kit.rule("NW_c1")
    space = kit.rule("Act_b")
    endcap = kit.rule("Gat_c")
    pitch = kit.rule("Mn_a") + kit.rule("Mn_b")
    land = prims.via_landing(0, 0)
    nb, nt, pb = t.bands.nmos_bottom, t.bands.nmos_top, t.bands.pmos_bottom

    # ROWS
    # gate contacts of the lower devices on low and of the upper ones on high, Metal2 tracks t1 to
    # t3 below low and b1 to b5 across the strip
    low = snap(nt + kit.rule("Cnt_e") + a + 0.01, "up")
    high = snap(pb - kit.rule("Cnt_e") - a - 0.01, "down")
    t3, t2, t1 = (round(low - k * pitch, 3) for k in (1, 2, 3))
    b1 = snap(pb + kit.rule("Mn_b"), "up")
    b2, b3, b4, b5 = (round(b1 + k * pitch, 3) for k in (1, 2, 3, 4))
    # the IREF contact's poly ends where the gates' end caps do
    bar = snap(pb - endcap - a - kit.rule("Cnt_d"), "down")
    if t1 + land[1] < t.rails.width / 2 + kit.rule("M1_b") - 1e-9:
        raise ValueError("kw_isteer: the gap between the bands cannot hold the gate rows and tracks")

    # PMOS ON THE LEFT: top band and pocket
    xp = nwc
    top = prims.hv_pmos(d, t, xp, lt, wt, 2, gate_to="none")
    pocket_y = snap(nt - wq)
    if pocket_y - nwc < -wall / 2 - 1e-9:
        raise ValueError(f"kw_isteer: the pocket's PMOS ({wq} um) do not fit under the gap")
    pocket = geom.finger_row(d, xp, pocket_y, wq, [(lq, True)] * 2, "p")
    pocket["m1"] = [prims.sd_metal(d, x, pocket_y, nt) for x in pocket["diff"]]
    d.box("pSD", xp - kit.rule("pSD_i1"), pocket_y - kit.rule("pSD_i1"),
          pocket["x1"] + kit.rule("pSD_i1"), t.bands.psd_bottom)

    # STRIP
    strip = prims.hv_pmos(d, t, top["x1"] + space, ls, ws, len(STRIP), gate_to="none")

    # NMOS: the second inverters under MO0 and MO1, the first ones and the body tie on their left
    mo0 = STRIP.index("MO0")
    xa = strip["gates"][mo0][0] - (la - ls) - geom.diff_end()
    na = prims.iso_nmos(d, t, xa, la, wa, 2, ring="shared_both", tie=False, gate_to="none")
    for k, (g0, g1) in zip((mo0, mo0 + 1), na["gates"]):
        s0, s1 = strip["gates"][k]
        if s0 < g0 - 1e-9 or s1 > g1 + 1e-9:
            raise ValueError(f"kw_isteer: {STRIP[k]}'s gate does not lie on the NMOS gate under it")
    a0, a1, _, n0 = prims.tie_beside_room(t)
    xb = xa - space - geom.finger_row_width([(lb, True)] * 2)
    nbr = prims.iso_nmos(d, t, xb, lb, wb, 2, ring="shared_both", tie=False, gate_to="none")
    tie_x1 = xb - (n0 - a1)
    tie_x0 = tie_x1 - t.body.tie_width
    edge = tie_x0 - a0 - gap  # the pocket's NWell ends here
    if pocket["x1"] + nwc > edge + 1e-9:
        raise ValueError("kw_isteer: the pocket's PMOS reach into the NMOS p-well")
    tie_top = nb + max(wb, t.body.tie_width, limits.tie_min_length(t))
    tie_column, tie_metal = prims.draw_body_tie(d, t, tie_x0, tie_x1, nb, tie_top)

    # OUTLINE: pocket NWell, right wall, frame
    width = snap(max(strip["x1"] + nwc, na["x1"] + gap + wall), "up")
    d.box("NWell", 0, -wall / 2, edge, t.bands.nwell_bottom)
    prims.side_wall(d, t, width - wall, width)
    prims.frame(d, t, width)
    e = kit.rule("NW_e1")
    prims.ntie(d, t, e, width - e)

    sx = strip["diff"]
    sg = [centre(g) for g in strip["gates"]]
    sm = strip["m1"]
    diffs = nets[STRIP][0]

    # SUPPLIES
    for x, net, m in zip(sx, diffs, sm):
        if net == "VDD":
            prims.strap(d, "VDD", x, m[0], h)
        elif net == "VSS":
            prims.strap(d, "VSS", x, 0, m[1])
    prims.strap(d, "VDD", top["diff"][1], pocket["m1"][1][0], h)
    prims.strap(d, "VSS", na["diff"][1], 0, na["m1"][1][1])
    prims.strap(d, "VSS", nbr["diff"][1], 0, nbr["m1"][1][1])

    # IREF: the six gates on one poly bar, the diode's drain onto it, the pin
    iref = [k for k, n in enumerate(nets[STRIP][1]) if n == "IREF"]
    g_lo, g_hi = strip["gates"][iref[0]][0], strip["gates"][iref[-1]][1]
    d.box("GatPoly", g_lo, bar - a - kit.rule("Cnt_d"), g_hi, pb - endcap)
    x_iref = sx[diffs.index("IREF")]
    prims.gate_contact(d, t, x_iref, bar)
    m1(d, x_iref, bar, x_iref, sm[diffs.index("IREF")][0])
    pin_on_track(d, "IREF", x_iref, b2)

    # OUT, S0, S1
    pin_on_track(d, "OUT", sx[diffs.index("OUT")], b3)
    for net, y in (("S0", b1), ("S1", b2)):
        columns = [x for x, n in zip(sx, diffs) if n == net]
        for x in columns:
            geom.via1(d, x, y)
        m2(d, columns[0], y, columns[-1], y)

    # SWITCH GATES: MO0 and MO1 on the NMOS gates below, MD0 and MD1 on contacts
    for k, (g0, g1) in zip((mo0, mo0 + 1), na["gates"]):
        d.box("GatPoly", g0, nt, g1, pb - endcap)
    md0, md1 = STRIP.index("MD0"), STRIP.index("MD1")
    for k in (md0, md1):
        d.box("GatPoly", strip["gates"][k][0], high, strip["gates"][k][1], pb)
        prims.gate_contact(d, t, sg[k], high)
    prims.gate_contact(d, t, sg[mo0], high)
    x_mo1 = centre(na["gates"][1])
    prims.gate_contact(d, t, x_mo1, low)

    # DRIVER GATES: the top row's contacts on high, the pocket's and NB's on low
    for g0, g1 in top["gates"]:
        d.box("GatPoly", g0, high, g1, pb)
        prims.gate_contact(d, t, centre((g0, g1)), high)
    for g0, g1 in pocket["gates"]:
        d.box("GatPoly", g0, pocket_y - endcap, g1, low)
        prims.gate_contact(d, t, centre((g0, g1)), low)
    for g0, g1 in nbr["gates"]:
        d.box("GatPoly", g0, nt, g1, low)
        prims.gate_contact(d, t, centre((g0, g1)), low)

    # FEEDTHROUGHS: Metal1 over an IREF gate, a via's landing clear of the strip's columns
    clear = a + kit.rule("M1_b") + land[2]

    def between(k, side):
        if side == "left":
            return snap(sx[k] + clear, "up")
        return snap(sx[k + 1] - clear, "down")

    # Q0B: top drain to MD0 on high, down MD0's column, along t2 to NA's first drain. Q0B is kept
    # off high beside S0's track (b1), because its 3.3 V edge couples into S0 and reaches OUT
    x_top_q0b, x_na_q0b = top["diff"][0], na["diff"][0]
    m1(d, x_top_q0b, high, x_top_q0b, top["m1"][0][0])
    m2(d, x_top_q0b, high, sg[md0], high)
    m1(d, sg[md0], t2, sg[md0], high)
    m2(d, sg[md0], t2, x_na_q0b, t2)
    for x, y in ((x_top_q0b, high), (sg[md0], high), (sg[md0], t2), (x_na_q0b, t2)):
        geom.via1(d, x, y)

    # Q1B: pocket drain, NA's last drain, MD1, on t1
    x_pocket_q1b, x_na_q1b = pocket["diff"][0], na["diff"][2]
    for x, y_from in ((x_pocket_q1b, pocket["m1"][0][1]), (x_na_q1b, na["m1"][2][1])):
        m1(d, x, t1, x, y_from)
        geom.via1(d, x, t1)
    m1(d, sg[md1], t1, sg[md1], high)
    d.box("Metal1", x_na_q1b + land[0], t1 + land[1], sg[md1] + land[2], t1 + land[3])
    m2(d, x_pocket_q1b, t1, x_na_q1b, t1)

    # Q1N: pocket drain and gate, NB's first drain, MO1's contact, on low
    x_pocket_q1n = pocket["diff"][2]
    x_nb_q1n = nbr["diff"][0]
    for x, y_from in ((x_pocket_q1n, pocket["m1"][2][0]), (x_nb_q1n, nbr["m1"][0][0])):
        m1(d, x, y_from, x, low)
    x_pocket_gate_q1n = centre(pocket["gates"][0])
    for x in (x_pocket_q1n, x_nb_q1n, x_pocket_gate_q1n, x_mo1):
        geom.via1(d, x, low)
    m2(d, x_pocket_gate_q1n, low, x_mo1, low)

    # Q1: pocket gate and NB's first gate, on t3, with its pin
    x_pocket_gate_q1 = centre(pocket["gates"][1])
    x_nb_gate_q1 = centre(nbr["gates"][0])
    for x in (x_pocket_gate_q1, x_nb_gate_q1):
        pad = prims.gate_pad(t, x, low)
        d.box("Metal1", pad[0], t3, pad[2], pad[3])  # as wide as the pad, to leave no notch
        geom.via1(d, x, t3)
    m2(d, x_pocket_gate_q1, t3, x_nb_gate_q1, t3)
    pin_on_track(d, "Q1", x_pocket_gate_q1, t3)

    # Q0: top gate and NB's second gate, on b4 over an IREF gate, with its pin
    x_top_gate_q0 = centre(top["gates"][1])
    x_nb_gate_q0 = centre(nbr["gates"][1])
    x_feed_q0 = between(max(k for k in iref if sg[k] < x_nb_gate_q0 + 1e-9), "right")
    pad = prims.gate_pad(t, x_nb_gate_q0, low)
    d.box("Metal1", min(x_feed_q0 - a, pad[0]), pad[1], max(x_feed_q0 + a, pad[2]), pad[3])
    m1(d, x_feed_q0, low, x_feed_q0, b4)
    m1(d, x_top_gate_q0, high, x_top_gate_q0, b4)
    geom.via1(d, x_feed_q0, b4)
    m2(d, x_top_gate_q0, b4, x_feed_q0, b4)
    pin_on_track(d, "Q0", x_top_gate_q0, b4)

    # Q0N: top gate and drain, NB's second drain, MO0's contact, on b5 over an IREF gate
    x_top_gate_q0n = centre(top["gates"][0])
    x_top_q0n = top["diff"][2]
    x_nb_q0n = nbr["diff"][2]
    x_feed_q0n = between(min(k for k in iref if sg[k] > x_nb_q0n - 1e-9), "left")
    d.box("Metal1", x_nb_q0n - a, nbr["m1"][2][0], x_feed_q0n + a, nbr["m1"][2][1])
    m1(d, x_feed_q0n, nbr["m1"][2][0], x_feed_q0n, b5)
    m1(d, x_top_gate_q0n, high, x_top_gate_q0n, b5)
    m1(d, x_top_q0n, top["m1"][2][1], x_top_q0n, b5)
    m1(d, sg[mo0], high, sg[mo0], b5)
    for x in (x_top_gate_q0n, x_top_q0n, x_feed_q0n, sg[mo0]):
        geom.via1(d, x, b5)
    m2(d, x_top_gate_q0n, b5, sg[mo0], b5)

    # VPW: the tie's column up to a pin on high, since Q0B takes t2
    m1(d, tie_column, tie_metal[1], tie_column, high)
    pin_on_track(d, "VPW", tie_column, high)
    return width
