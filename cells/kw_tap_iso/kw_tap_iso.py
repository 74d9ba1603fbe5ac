from kw import prims, stack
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

    # N+ ring tie under the VDD rail, short of the sides by TGO.a and NW.e1 because nothing covers
    # beyond them at a row end
    rules = stack.rules_for(t.cell.digibnd)
    inset_tie = max(rules["tgo_a"][0], rules["nw_e"][0])
    prims.ntie(d, t, inset_tie, width - inset_tie)
