"""kw_tap_iso: end cap and tap. Both side walls lie wholly inside it; it ties the ring (N+ under
the VDD rail, in the NWell that the walls, the bottom wall and the PMOS band make one) and, in the
window between its walls where no nBuLay is drawn, ties the global substrate to VSS.

A run of row cells, whose p-wells merge into one, is closed on each side by one of its walls.
"""
from kw import kit, prims
from kw.geom import snap



def SITES(t):
    """The tap's width is the template's (tap.sites)."""
    return t.tap.sites


PINS = ["VDD", "VSS"]
LAYERS = ("pSD",)
FRAME = {"psd_band": False, "nbulay": False}


def draw(d, t, width):
    wall = t.ring.wall
    inset = t.tap.wall_inset
    h = t.height
    nbl_a = kit.rule("NBL_a")
    # walls: NWell from the bottom wall up into the PMOS band's NWell
    for x0 in (inset, width - inset - wall):
        d.box("NWell", x0, -wall / 2, x0 + wall, t.bands.nwell_bottom)
    # nBuLay under each wall, at least NBL.a wide, and none in the window between them
    # ... and reaching nmosi.b past the nearest iso-PWell Activ of a neighbour (edge_n inside it)
    left = max(inset + wall, nbl_a, kit.deck_value("nmosi.b") - t.devices.edge_n)
    d.box("nBuLay", 0, t.ring.nbulay_bottom, left, h)
    d.box("nBuLay", width - left, t.ring.nbulay_bottom, width, h)
    # The band that every cell's nBuLay makes across the VSS edge (nbulay_bottom on both sides of
    # it, the row below mirroring this one) runs on through the window: the window's edges never
    # face another row's nBuLay across a notch.
    band = max(-t.ring.nbulay_bottom, nbl_a / 2)
    d.box("nBuLay", 0, -band, width, band)
    # substrate tie in the window, kept NW.f1 (or its DigiBnd value) from the NWell
    from kw import stack
    nwf = stack.rules_for(t.cell.digibnd)["nw_f"][0]
    y0 = snap(max(wall / 2 + nwf, band + kit.rule("NBL_f")), "up")
    y1 = snap(t.bands.nwell_bottom - nwf, "down")
    # The window is a hole in the nBuLay: closed above too, inside the NWell band, so that the
    # ring's NWell and nBuLay run unbroken along the VDD edge (nmosi.d) whatever stands above.
    top = snap(max(band + kit.rule("NBL_b"), y1 + kit.rule("NBL_f")), "up")
    d.box("nBuLay", 0, top, width, h)
    xc = width / 2
    # the tie wide enough for its pSD to reach pSD.k in area
    e = kit.rule("pSD_c1")
    wt = max(t.body.tie_width, snap(kit.rule("pSD_k") / (y1 - y0 + 2 * e) - 2 * e, "up"))
    hw = wt / 2
    d.box("Activ", xc - hw, y0, xc + hw, y1)
    d.box("pSD", xc - hw - e, y0 - e, xc + hw + e, y1 + e)
    from kw.geom import cont_column
    c0, c1 = cont_column(d, xc, y0, y1)
    prims.strap(d, "VSS", xc, 0, c1 + kit.rule("M1_c1"))
    # the tie stops short of the tap's sides by TGO.a and by NW.e1 (or its DigiBnd value): at a
    # row end nothing covers beyond them
    from kw import stack as _stack
    inset_tie = max(kit.rule("TGO_a"), _stack.rules_for(t.cell.digibnd)["nw_e"][0])
    prims.ntie(d, t, inset_tie, width - inset_tie)
