"""Draws two NMOS whose gates hang on long met1 strips with no diffusion, for violations.log."""

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("antenna_fails")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


DIFF, POLY, LICON, LI, MCON, MET1, NSDM = (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (93, 44)

# each gate: poly to a contact, then a met1 strip and a 20 um flag
for index, x in enumerate((0.0, 30.0)):
    box(DIFF, x, 0, x + 1.0, 0.42)
    box(NSDM, x - 0.2, -0.2, x + 1.2, 0.62)
    box(POLY, x + 0.425, -0.13, x + 0.575, 1.5)
    box(POLY, x + 0.3, 1.0, x + 0.7, 1.5)
    box(LICON, x + 0.415, 1.165, x + 0.585, 1.335)
    box(LI, x + 0.33, 1.08, x + 0.67, 1.42)
    box(MCON, x + 0.415, 1.165, x + 0.585, 1.335)
    box(MET1, x + 0.3, 1.0, x + 0.7, 200.0 + 100 * index)
    box(MET1, x + 0.3, 190.0, x + 20.0, 200.0 + 100 * index)

layout.write("antenna_fails.gds")
