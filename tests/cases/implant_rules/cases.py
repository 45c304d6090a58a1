"""Layouts for the tests of tools/implant_rules.py, as (layer, x1, y1, x2, y2) boxes in um.

Each case is one cell. A 1 um square tap or diffusion sits at (1, 1); its markers are drawn with the
enclosure that the case names on each side, so the answer is known from the drawing.
"""

DIFF, TAP, HVI, NSDM, PSDM = (65, 20), (65, 44), (75, 20), (93, 44), (94, 20)


def around(layer, x1, y1, x2, y2, left, bottom, right, top):
    return (layer, x1 - left, y1 - bottom, x2 + right, y2 + top)


def device(active, implant, hvi=(0.18, 0.18, 0.18, 0.18), sdm=(0.125, 0.125, 0.125, 0.125), x=1.0, y=1.0):
    boxes = [(active, x, y, x + 1, y + 1), around(implant, x, y, x + 1, y + 1, *sdm)]
    if hvi is not None:
        boxes.append(around(HVI, x, y, x + 1, y + 1, *hvi))
    return boxes


CASES = {
    # every marker at its least enclosure
    "clean": device(TAP, PSDM) + device(DIFF, NSDM, x=4.0),
    # a thin-oxide diffusion far from any hvi: diff/tap.22 does not apply
    "outside_hvi": device(DIFF, NSDM, hvi=None),
    # hvi 0.125 short at the bottom, then at the left (the figure)
    "hvi_bottom": device(TAP, PSDM, hvi=(0.18, 0.125, 0.18, 0.18)),
    "hvi_left": device(TAP, PSDM, hvi=(0.125, 0.18, 0.18, 0.18)),
    # half the rule: a factor of 2 reads as 0.09
    "hvi_half": device(TAP, PSDM, hvi=(0.18, 0.18, 0.09, 0.18)),
    # the tap runs 0.2 um out of hvi's right edge
    "hvi_crossed": device(TAP, PSDM, hvi=(0.18, 0.18, -0.2, 0.18)),
    # implant short: 0.1 on the right of a p+ diffusion, of a p+ tap, of an n+ diffusion, of an n+ tap
    "psdm_diff": device(DIFF, PSDM, sdm=(0.125, 0.125, 0.1, 0.125)),
    "psdm_tap": device(TAP, PSDM, sdm=(0.125, 0.125, 0.1, 0.125)),
    "nsdm_diff": device(DIFF, NSDM, sdm=(0.125, 0.125, 0.1, 0.125)),
    "nsdm_tap": device(TAP, NSDM, sdm=(0.125, 0.125, 0.1, 0.125)),
    # two taps short of hvi, 0.10 and 0.15, drawn in both orders
    "two_worse_first": device(TAP, PSDM, hvi=(0.18, 0.10, 0.18, 0.18))
    + device(TAP, PSDM, hvi=(0.18, 0.15, 0.18, 0.18), x=4.0),
    "two_worse_last": device(TAP, PSDM, hvi=(0.18, 0.15, 0.18, 0.18))
    + device(TAP, PSDM, hvi=(0.18, 0.10, 0.18, 0.18), x=4.0),
    # implants and hvi but no diffusion or tap: nothing to check, which fails
    "no_active": [(HVI, 0, 0, 2, 2), (PSDM, 0.5, 0.5, 1.5, 1.5)],
}
