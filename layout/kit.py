"""SG13G2 layers, rules and drawing helpers shared by the layout scripts"""

import gdstk
import numpy as np

# kit layers (GDS layer, datatype), from the kit's KLayout layer map
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
THICK_OXIDE = (44, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}

# kit rules, in um (SG13G2 layout rules)
GRID = 0.005
CONT_SIZE = 0.16          # Cnt.a
CONT_SPACE = 0.18         # Cnt.b
CONT_IN_ACTIV = 0.07      # Cnt.c
CONT_IN_POLY = 0.07       # Cnt.d
CONT_TO_GATE = 0.11       # Cnt.f
POLY_END_CAP = 0.18       # Gat.c
VIA_SIZE = 0.19           # V1.a, Vn.a
METAL_END_CAP = 0.05      # M1.c1, V1.c1, M2.c1
THICK_OXIDE_MARGIN = 1.0  # TGO.a 0.27 over Activ, TGO.c 0.34 over the gates


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))

    def vias(self, layer, xs, ys):
        for x in xs:
            for y in ys:
                self.box(layer, x, y, x + VIA_SIZE, y + VIA_SIZE)

    def via_array(self, layer, x0, y0, x1, y1, pitch):
        """Vias on a pitch, inset by the end cap, inside a box of two metals."""
        xs = np.arange(x0 + METAL_END_CAP, x1 - METAL_END_CAP - VIA_SIZE + 1e-9, pitch)
        ys = np.arange(y0 + METAL_END_CAP, y1 - METAL_END_CAP - VIA_SIZE + 1e-9, pitch)
        self.vias(layer, xs, ys)

    def pin(self, layer, name, x0, y0, x1, y1):
        pin_layer, text_layer = PIN[layer], TEXT[layer]
        self.box(pin_layer, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=text_layer[0], texttype=text_layer[1]))


def draw_layers(axes, cell, shown):
    """Fill each (layer, colour, alpha) of a cell into matplotlib axes, at the cell's extent."""
    from matplotlib.collections import PolyCollection

    for layer, colour, alpha in shown:
        polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    return x1 - x0, y1 - y0
