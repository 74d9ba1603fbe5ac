import math

from kw import geom, kit, limits
from kw.geom import cont_column, cont_row, finger_row, snap
from kw.stack import rules_for, wall_gap

RINGS = limits.RINGS


def _gate_list(l, nf, stack):
    """(l, contacted_after) for nf fingers; a series stack leaves the inner diffusions uncontacted."""
    return [(l, stack != "series") for _ in range(nf)]


def wall_room(t):
    """Width a side wall takes from a primitive's extent: the wall and the space from it to the
    nearest iso-PWell Activ (nmosi.c, NW.d1 or NW.d1.dig, NW.f1 by the template's DigiBnd choice)."""
    return t.ring.wall, wall_gap(t.cell.digibnd)


def tie_beside_room(t):
    """x from a primitive's left end to its first N+ Activ when the body tie sits beside the NMOS."""
    half_psd = kit.rule("pSD_b") / 2
    a0 = half_psd + kit.rule("pSD_c1")
    a1 = a0 + t.body.tie_width
    psd1 = a1 + kit.rule("pSD_c1")
    n0 = max(a1 + kit.rule("Act_b"), psd1 + kit.rule("pSD_d"))
    return snap(a0), snap(a1), snap(psd1), snap(n0, "up")


def draw_body_tie(d, t, x0, x1, y0, y1):
    """P+ tie in the p-well: Activ, pSD over it (pSD.c1, and at least pSD.k in area), contacts and
    Metal1 over them. Returns the contact column's x (beside) or the row's y (strip)."""
    d.box("Activ", x0, y0, x1, y1)
    e = kit.rule("pSD_c1")
    px0, px1, py0, py1 = x0 - e, x1 + e, y0 - e, y1 + e
    need = kit.rule("pSD_k")
    if (px1 - px0) * (py1 - py0) < need:
        py0 = snap(py1 - need / (px1 - px0), "down")
    d.box("pSD", px0, py0, px1, py1)
    if (x1 - x0) <= (y1 - y0):
        xc = (x0 + x1) / 2
        c0, c1 = cont_column(d, xc, y0, y1)
        m = kit.rule("M1_c1")
        a = geom.cont_size() / 2
        m0, m1 = _min_area_span(c0 - m, c1 + m, 2 * a)
        d.box("Metal1", xc - a, m0, xc + a, m1)
        return xc, (m0, m1)
    yc = (y0 + y1) / 2
    c0, c1 = cont_row(d, yc, x0, x1)
    m = kit.rule("M1_c1")
    a = geom.cont_size() / 2
    m0, m1 = _min_area_span(c0 - m, c1 + m, 2 * a)
    d.box("Metal1", m0, yc - a, m1, yc + a)
    return yc, (m0, m1)


def sd_metal(d, xc, y0, y1):
    """Metal1 over a contact column of an Activ strip from y0 to y1, at least M1.d in area."""
    m = kit.rule("M1_c1")
    a = geom.cont_size() / 2
    c0, c1 = _column_span(y0, y1)
    m0, m1 = _min_area_span(c0 - m, c1 + m, 2 * a)
    d.box("Metal1", xc - a, m0, xc + a, m1)
    return m0, m1


def _min_area_span(y0, y1, w):
    need = kit.rule("M1_d") / w
    if y1 - y0 >= need:
        return y0, y1
    grow = snap((need - (y1 - y0)) / 2, "up")
    return y0 - grow, y1 + grow


def _column_span(y0, y1):
    ys, _, span = geom.cont_span(y0, y1)
    return ys, ys + span


def strap(d, net, xc, y0, y1):
    """A Metal1 strap one contact wide on a contact column, as a pin of net (a rail strap or an
    output), from y0 to y1."""
    a = geom.cont_size() / 2
    d.pin("Metal1", net, xc - a, y0, xc + a, y1)


def gate_pad(t, xc, y=None):
    """The Metal1 pad of a gate contact at gate_y (or y): the contact with M1.c1 at its ends, at
    least M1.d in area. Returns (x0, y0, x1, y1)."""
    a = geom.cont_size()
    w = a + 2 * kit.rule("M1_c1")
    h = max(a, snap(kit.rule("M1_d") / w, "up"))
    gy = t.bands.gate_y if y is None else y
    return xc - w / 2, gy - h / 2, xc + w / 2, gy + h / 2


def grid_x(t, x, side):
    """The pin grid's x at or left of x (side 'left') or at or right of it ('right')."""
    g, o = t.pins.x_grid, t.pins.x_offset
    k = (x - o) / g
    k = math.floor(k + 1e-9) if side == "left" else math.ceil(k - 1e-9)
    return round(o + k * g, 6)


def via_landing(xc, yc):
    """Metal1 room for a Via1 centred at (xc, yc): V1.c at its sides, V1.c1 at its ends (along y).
    Returns (x0, y0, x1, y1)."""
    a = kit.rule("V1_a") / 2
    hx, hy = a + kit.rule("V1_c"), a + kit.rule("V1_c1")
    return xc - hx, yc - hy, xc + hx, yc + hy


def gate_pin(d, t, net, xc, side="left"):
    """The pin on a gate contact's pad, reaching over the pin grid's x at or left of the pad's
    centre (side 'left') or at or right of it ('right') far enough for a Via1."""
    pad = gate_pad(t, xc)
    land = via_landing(grid_x(t, xc, side), (pad[1] + pad[3]) / 2)
    d.pin("Metal1", net, min(pad[0], land[0]), pad[1], max(pad[2], land[2]), pad[3])
    return pad


def strap_tab(d, t, net, x_strap, y_above):
    """A pin tab on the left of a vertical strap centred at x_strap: room for a Via1 on the pin
    grid's x at or left of the strap, its bottom y_above."""
    a = geom.cont_size() / 2
    xg = grid_x(t, x_strap, "left")
    land = via_landing(xg, 0)
    yc = y_above - land[1]
    d.pin("Metal1", net, land[0], y_above, x_strap + a, yc + land[3])


def gate_contact(d, t, xc, y=None, pad=True):
    """Poly contact on a gate column at the template's gate_y (or y), with its Metal1 pad unless
    pad is False (a wider strap covers it)."""
    a = geom.cont_size()
    enc = kit.rule("Cnt_d")
    gy = t.bands.gate_y if y is None else y
    d.box("GatPoly", xc - a / 2 - enc, gy - a / 2 - enc, xc + a / 2 + enc, gy + a / 2 + enc)
    d.box("Cont", xc - a / 2, gy - a / 2, xc + a / 2, gy + a / 2)
    box = gate_pad(t, xc, gy)
    if pad:
        d.box("Metal1", *box)
    return box


def iso_nmos(d, t, x0, l, w, nf, ring="shared_both", stack="parallel", tie=True, series_gap=None,
             gate_to="contact", joints=None, pitch=None, spans=None):
    """hv NMOS fingers in the isolated p-well, with the body tie and walls as `ring` says. The
    side walls close into a ring only with the row's frame (kw.pcells draws a lone full ring).

    Activ top at the template's nmos_top (the gate side); gates run up to gate_y and end in a
    contact unless gate_to is 'none' (the cell wires them). joints (in place of stack), pitch and
    spans place a mixed stack (see pitched_row). Returns a dict of positions."""
    limits.check("kw_iso_nmos", {"l": f"{l}u", "w": f"{w}u", "nf": str(nf), "ring": ring,
                                 "stack": stack}, t)
    wall, gap = wall_room(t)
    x = x0
    walls = []
    if ring in ("full", "shared_left"):
        walls.append((x, x + wall))
        x += wall + gap
    info = {"walls": walls}
    yt = t.bands.nmos_top
    yb = snap(yt - w)
    if tie and t.body.tie == "beside":
        a0, a1, p1, n0 = tie_beside_room(t)
        ty0 = t.bands.nmos_bottom
        # a narrow finger's tie grows to Act.d, up into the band
        ty1 = ty0 + max(w, t.body.tie_width, limits.tie_min_length(t))
        tx, span = draw_body_tie(d, t, x + a0, x + a1, ty0, ty1)
        info["tie_x"] = tx
        info["tie_m1"] = span
        x += n0
    if joints is None and pitch is None and not spans:
        gates = _gate_list(l, nf, stack)
        if stack == "series" and series_gap:
            gl = [(l, False) for _ in range(nf)]
        else:
            gl = gates
        row = _finger_row(d, x, yb, w, gl, series_gap)
    else:
        row = pitched_row(d, x, yb, w, l, _joints(nf, stack, joints), pitch, spans)
    info.update(row)
    info["y0"], info["y1"] = yb, yt
    endcap = kit.rule("Gat_c")
    gy = t.bands.gate_y
    for (gx0, gx1) in row["gates"]:
        ytop = gy if gate_to != "none" else yt + endcap
        d.box("GatPoly", gx0, yb - endcap, gx1, max(ytop, yt + endcap))
        if gate_to == "contact":
            gate_contact(d, t, (gx0 + gx1) / 2)
    info["m1"] = _row_metal(d, row["diff"], yb, yt, spans)
    x = row["x1"]
    if ring in ("full", "shared_right"):
        x += gap
        walls.append((x, x + wall))
        x += wall
    for (w0, w1) in walls:
        side_wall(d, t, w0, w1)
    info["x1"] = x
    return info


def side_wall(d, t, x0, x1):
    """A side wall of the ring: NWell over nBuLay from the bottom wall up into the NWell band."""
    d.box("NWell", x0, -t.ring.wall / 2, x1, t.bands.nwell_bottom)
    d.box("nBuLay", x0, t.ring.nbulay_bottom, x1, t.height)


def _finger_row(d, x, y0, w, gl, series_gap):
    if not series_gap:
        return finger_row(d, x, y0, w, gl, "n")
    # a series stack with a given uncontacted gap between gates
    ce = geom.diff_end()
    xs = x
    diffs = [x + kit.rule("Cnt_c") + geom.cont_size() / 2]
    x += ce
    spans = []
    for i, (l, _) in enumerate(gl):
        spans.append((x, x + l))
        x += l
        if i < len(gl) - 1:
            diffs.append(None)
            x += series_gap
    diffs.append(x + kit.rule("Cnt_f") + geom.cont_size() / 2)
    x += ce
    d.box("Activ", xs, y0, x, y0 + w)
    for xc in diffs:
        if xc is not None:
            cont_column(d, xc, y0, y0 + w)
    return {"diff": diffs, "gates": spans, "x1": x}


def _joints(nf, stack, joints):
    if joints is None:
        return [stack != "series"] * (nf - 1)
    if len(joints) != nf - 1:
        raise ValueError(f"{nf} fingers have {nf - 1} joints, not {len(joints)}")
    return list(joints)


def pitched_row(d, x, y0, w, l, joints, pitch=None, spans=None):
    """A row of len(joints) + 1 gates on one Activ strip from x, of width w from y0, a mixed stack.

    joints[i] says whether the diffusion between gates i and i + 1 is contacted (diff_shared) or
    not (diff_series). pitch, if given, is the gates' centre pitch, each joint widened to it.
    spans maps a diffusion's index to (y0, y1), the extent its contact column and Metal1 must
    keep to (the cell straps that column to a rail, which gives it its Metal1 area).
    Returns what finger_row returns."""
    ce = geom.diff_end()
    a = geom.cont_size()
    diffs = [x + kit.rule("Cnt_c") + a / 2]
    gate_spans = []
    g = x + ce
    for i in range(len(joints) + 1):
        gate_spans.append((g, g + l))
        if i == len(joints):
            break
        need = geom.diff_shared() if joints[i] else geom.diff_series()
        gap = need if pitch is None else snap(pitch - l)
        if gap < need - 1e-9:
            raise ValueError(f"gate pitch {pitch} um leaves a joint of {gap} um, under {need} um")
        diffs.append(snap(g + l + gap / 2) if joints[i] else None)
        g += l + gap
    diffs.append(g + l + kit.rule("Cnt_f") + a / 2)
    x1 = g + l + ce
    d.box("Activ", x, y0, x1, y0 + w)
    for i, xc in enumerate(diffs):
        if xc is None:
            continue
        lo, hi = _contact_range(y0, y0 + w, (spans or {}).get(i))
        cont_column(d, xc, lo, hi, enclosure=0)
    return {"diff": diffs, "gates": gate_spans, "x1": x1}


def _contact_range(y0, y1, span):
    """Where a contact column may lie on an Activ strip from y0 to y1, within span's Metal1."""
    lo, hi = y0 + kit.rule("Cnt_c"), y1 - kit.rule("Cnt_c")
    if span is not None:
        m = kit.rule("M1_c1")
        lo, hi = max(lo, span[0] + m), min(hi, span[1] - m)
    if hi - lo < geom.cont_size() - 1e-9:
        raise ValueError(f"no room for a contact between {lo} and {hi} um")
    return lo, hi


def _row_metal(d, diffs, y0, y1, spans):
    """Metal1 over each contact column; a column held to a span gets Metal1 over its contacts
    only."""
    out = []
    for i, xc in enumerate(diffs):
        if xc is None:
            out.append(None)
        elif spans and i in spans:
            lo, hi = _contact_range(y0, y1, spans[i])
            c0, c1 = _cont_span_within(lo, hi)
            m = kit.rule("M1_c1")
            a = geom.cont_size() / 2
            d.box("Metal1", xc - a, c0 - m, xc + a, c1 + m)
            out.append((c0 - m, c1 + m))
        else:
            out.append(sd_metal(d, xc, y0, y1))
    return out


def _cont_span_within(lo, hi):
    ys, _, span = geom.cont_span(lo, hi, 0)
    return ys, ys + span


def hv_pmos(d, t, x0, l, w, nf, stack="parallel", gate_to="contact", joints=None, pitch=None,
            spans=None):
    """hv PMOS fingers in the top NWell band, Activ bottom at pmos_bottom (the gate side).
    joints (in place of stack), pitch and spans place a mixed stack (see pitched_row)."""
    limits.check("kw_hv_pmos", {"l": f"{l}u", "w": f"{w}u", "nf": str(nf), "stack": stack,
                                "tie": "false"}, t)
    yb = t.bands.pmos_bottom
    yt = snap(yb + w)
    if joints is None and pitch is None and not spans:
        row = finger_row(d, x0, yb, w, _gate_list(l, nf, stack), "p")
    else:
        row = pitched_row(d, x0, yb, w, l, _joints(nf, stack, joints), pitch, spans)
    endcap = kit.rule("Gat_c")
    gy = t.bands.gate_y
    for (gx0, gx1) in row["gates"]:
        ybot = gy if gate_to != "none" else yb - endcap
        d.box("GatPoly", gx0, min(ybot, yb - endcap), gx1, yt + endcap)
        if gate_to == "contact":
            gate_contact(d, t, (gx0 + gx1) / 2)
    row["m1"] = _row_metal(d, row["diff"], yb, yt, spans)
    # NWell band and pSD over the PMOS (the cell frame draws them across the whole cell too);
    # NWell past the Activ's ends by NW.c1 (or its DigiBnd value, by the template)
    ps = kit.rule("pSD_i1")
    nwc = max(ps, rules_for(t.cell.digibnd)["nw_c"][0])
    d.box("pSD", x0 - ps, t.bands.psd_bottom, row["x1"] + ps, t.bands.psd_top)
    d.box("NWell", x0 - nwc, t.bands.nwell_bottom, row["x1"] + nwc, t.bands.nwell_top)
    row["y0"], row["y1"] = yb, yt
    return row


def ntie(d, t, x0, x1):
    """N+ tie centred on the VDD edge (kind nwell), contacts under the VDD rail.

    Contacts sit on the site centres, so that the ties of two rows sharing the rail, and of cells
    side by side in any flip, put their contacts on the same spots."""
    h = t.height
    hw = t.body.tie_width / 2
    d.box("Activ", x0, h - hw, x1, h + hw)
    a = geom.cont_size()
    enc = kit.rule("Cnt_c")
    site = t.grid.site
    k = 0
    placed = 0
    while True:
        xc = (k + 0.5) * site
        if xc + a / 2 + enc > x1 + 1e-9:
            break
        if xc - a / 2 - enc >= x0 - 1e-9:
            d.box("Cont", xc - a / 2, h - a / 2, xc + a / 2, h + a / 2)
            placed += 1
        k += 1
    if not placed:
        raise ValueError(f"N+ tie from {x0} to {x1} um holds no contact on the site centres")


def ptie_sub(d, t, x0, x1, yc):
    """P+ tie in the global substrate (kind sub), contacts on one row at yc."""
    hw = t.body.tie_width / 2
    d.box("Activ", x0, yc - hw, x1, yc + hw)
    e = kit.rule("pSD_c1")
    px0, px1 = x0 - e, x1 + e
    py = snap(max(hw + e, kit.rule("pSD_k") / (px1 - px0) / 2), "up")
    d.box("pSD", px0, yc - py, px1, yc + py)
    cont_row(d, yc, x0, x1)


def frame(d, t, width, psd_band=True, nbulay=True):
    """The row's continuous layers over [0, width]: the bottom wall, nBuLay, the NWell band, the PMOS
    pSD band, ThickGateOx, DigiBnd (by the template), the prBoundary, and the two rails."""
    h = t.height
    hw = t.ring.wall / 2
    d.box("NWell", 0, -hw, width, hw)
    if nbulay:
        d.box("nBuLay", 0, t.ring.nbulay_bottom, width, h)
    d.box("NWell", 0, t.bands.nwell_bottom, width, t.bands.nwell_top)
    if psd_band:
        d.box("pSD", 0, t.bands.psd_bottom, width, t.bands.psd_top)
    d.box("ThickGateOx", 0, t.ring.tgo_bottom, width, t.ring.tgo_top)
    if t.cell.digibnd:
        d.box("DigiBnd", 0, t.ring.tgo_bottom, width, t.ring.tgo_top)
    d.box("prBoundary", 0, 0, width, h)
    rw = t.rails.width / 2
    d.box(t.rails.layer, 0, -rw, width, rw)
    d.box(t.rails.layer, 0, h - rw, width, h + rw)


def rail_pins(d, t, width):
    rw = t.rails.width / 2
    h = t.height
    d.pin(t.rails.layer, "VSS", 0, -rw, width, rw)
    d.pin(t.rails.layer, "VDD", 0, h - rw, width, h + rw)


def vpw_pin(d, t, xc):
    """The body pin on the template's body track (body.track_y)."""
    metal2_pin(d, "VPW", xc, t.body.track_y)


def metal2_pin(d, net, xc, yc):
    """A pin on Metal2 over a Via1 on a Metal1 column at (xc, yc), tall enough for the Metal2 area
    rule."""
    geom.via1(d, xc, yc)
    a = kit.rule("V1_a")
    w = a + 2 * kit.deck_value("M2.c1")
    h = max(a + 2 * kit.rule("Mn_c"), snap(kit.rule("Mn_d") / w, "up"))
    d.pin("Metal2", net, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)
