from kw import prims

SITES = 1
PINS = ["VDD", "VSS"]
LAYERS = ("pSD",)


def draw(d, t, width):
    # N+ tie under the VDD rail, across the whole site like a row cell's
    prims.ntie(d, t, 0.0, width)
