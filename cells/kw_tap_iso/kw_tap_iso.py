from kw import kit, prims, stack
from kw.geom import snap


def SITES(t):
    return t.tap.sites


PINS = ["VDD", "VSS", "VPW"]
LAYERS = ("pSD", "Via1", "Metal2")
FRAME = {"psd_band": False}


def draw(d, t, width):
    wall = t.ring.wall
    inset = t.tap.wall_inset

    # walls, wholly inside the tap
    prims.side_wall(d, t, inset, inset + wall)
    prims.side_wall(d, t, width - inset - wall, width - inset)

    # P+ tie in the tap's own p-well, to VPW on the body track; with a strip template the track
    # lies below the NMOS band, so the tie reaches down to it
    xc = snap(width / 2)
    hw = t.body.tie_width / 2
    y0 = min(t.bands.nmos_bottom, t.body.track_y - hw)
    y1 = max(t.bands.nmos_top, t.body.track_y + hw)
    prims.draw_body_tie(d, t, xc - hw, xc + hw, y0, y1)
    prims.vpw_pin(d, t, xc)

    inset_tie = tie_inset(t, width)
    prims.ntie(d, t, inset_tie, width - inset_tie)


def tie_inset(t, width):
    """How far the N+ ring tie stops short of the tap's sides.

    At least TGO.a and NW.e1, because nothing covers beyond them at a row end. Two taps can also
    meet across VDD shifted by whole sites (a fill or a narrow cell in one row), and their ties lie
    on the same line there, so each shift must leave the two tie ends overlapping or Act.b apart."""
    rules = stack.rules_for(t.cell.digibnd)
    inset = max(rules["tgo_a"][0], rules["nw_e"][0])
    space = kit.rule("Act_b")
    shifts = [k * t.grid.site for k in range(1, t.tap.sites + 1)]
    while any(1e-9 < s - width + 2 * inset < space - 1e-9 for s in shifts):
        inset = snap(inset + kit.rule("grid"))
    return inset
