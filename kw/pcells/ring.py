from kw import geom, kit
from kw.geom import cont_row, snap


def ring_rules(t):
    wall = t.ring.wall                      # template: nmosi.d (ring at least 0.62 um, unbroken)
    e1 = kit.rule("NW_e1")                  # NWell enclosure of an N+ tie in ThickGateOx
    tie_w = t.body.tie_width                # template: one contact wide
    nmosi_b = kit.deck_value("nmosi.b")     # nBuLay enclosure of iso-PWell Activ
    nmosi_c = kit.deck_value("nmosi.c")     # NWell space to iso-PWell Activ (the nearest it may be)
    # nBuLay past the inner edge: nmosi.b for an Activ as near the wall as nmosi.c allows
    ext = snap(max(wall, nmosi_b - nmosi_c), "up")
    # the tie's Activ: at least one contact, and at least Act.d in area
    act_min = max(geom.cont_size() + 2 * kit.rule("Cnt_c"),
                  snap(kit.rule("Act_d") / tie_w, "up"))
    return {"wall": wall, "e1": e1, "tie_w": tie_w, "ext": ext, "act_min": act_min,
            "tie_wall": snap(max(wall, tie_w + 2 * e1), "up")}


def _metal_over(d, c0, c1, yc):
    """Metal1 over a row of contacts from c0 to c1 (M1.c1 at the ends), grown to M1.d in area.
    Returns the box (x0, y0, x1, y1)."""
    a = geom.cont_size()
    m = kit.rule("M1_c1")
    x0, x1 = c0 - m, c1 + m
    need = kit.rule("M1_d") / a
    if x1 - x0 < need:
        grow = snap((need - (x1 - x0)) / 2, "up")
        x0, x1 = x0 - grow, x1 + grow
    return x0, yc - a / 2, x1, yc + a / 2


def draw_ring(d, t, w, h, x=0.0, y=0.0):
    """Draws the ring into Drawer d around the inner rectangle (x, y)-(x + w, y + h). Returns a dict
    with the NWell outline ('outer'), the nBuLay box, the tie's Activ box and its Metal1 (the VDD
    pin).

    The ring carries no DigiBnd (blocks never do), so it takes the NWell rules outside DigiBnd
    (NW.e1), which hold inside DigiBnd too."""
    r = ring_rules(t)
    wall, e1, tie_w, ext, tw = r["wall"], r["e1"], r["tie_w"], r["ext"], r["tie_wall"]
    # the N+ tie in the bottom wall: as long as the wall allows, at least act_min, centred
    xc = x + w / 2
    length = max(w + 2 * (wall - e1), r["act_min"])
    tx0, tx1 = snap(xc - length / 2, "down"), snap(xc + length / 2, "up")
    ty1 = y - e1
    ty0 = ty1 - tie_w
    # NWell: the widened bottom wall (reaching NW.e1 past the tie), the side walls, the top wall
    bx0, bx1 = min(x - wall, tx0 - e1), max(x + w + wall, tx1 + e1)
    d.box("NWell", bx0, y - tw, bx1, y)
    d.box("NWell", x - wall, y - tw, x, y + h + wall)
    d.box("NWell", x + w, y - tw, x + w + wall, y + h + wall)
    d.box("NWell", x - wall, y + h, x + w + wall, y + h + wall)
    # nBuLay under the ring and the whole inside
    nx0, nx1 = min(x - ext, bx0), max(x + w + ext, bx1)
    ny0, ny1 = y - max(ext, tw), y + h + ext
    d.box("nBuLay", nx0, ny0, nx1, ny1)
    # ThickGateOx over all (it encloses the tie by NW.e1, more than TGO.a)
    d.box("ThickGateOx", min(nx0, bx0), min(ny0, y - tw), max(nx1, bx1), max(ny1, y + h + wall))
    # the tie: Activ (N+: no pSD), a row of contacts, Metal1 over them, pin VDD
    d.box("Activ", tx0, ty0, tx1, ty1)
    yc = (ty0 + ty1) / 2
    c0, c1 = cont_row(d, yc, tx0, tx1)
    m = _metal_over(d, c0, c1, yc)
    d.pin("Metal1", "VDD", *m)
    return {"outer": (x - wall, y - tw, x + w + wall, y + h + wall), "nbulay": (nx0, ny0, nx1, ny1),
            "tie": (tx0, ty0, tx1, ty1), "vdd": m}
