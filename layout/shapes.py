# Device shapes and kit rules shared by every drawn block
import os

import klayout.db as db

# layers
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
POLYRES = (66, 13)
RPM = (86, 20)
CAP2M = (97, 44)
HVI = (75, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)
MET4_LABEL = (71, 5)

# kit rules, um
CONTACT = 0.17               # licon and mcon
LICON_SPACE = 0.17
MCON_SPACE = 0.19
VIA_SIZE = 0.15
VIA_PAD = 0.32               # via1 with 0.085 of met1 and met2 on every side
SD = 0.3                     # contacted source or drain, 0.065 from licon to gate
CUT_INSET = 0.08             # licon from the diffusion edge along a strip
LI_END = 0.08
LI_LENGTH = 0.34             # li minimum area on a single contact
MET1_END = 0.06
MET1_LENGTH = 0.37           # met1 minimum area on a single contact
STRAP = CONTACT + 2 * 0.03
LENGTH = 0.5                 # shortest g5v0d10v5 gate
POLY_ENDCAP = 0.13
PAD_X = CONTACT + 2 * 0.08   # poly and li around a gate licon
PAD_Y = CONTACT + 2 * 0.05
GATE_TO_PDIFF = 0.245        # gate licon to p+ diffusion
GATE_TO_NDIFF = 0.19
GATE_OFFSET = GATE_TO_PDIFF + CONTACT / 2   # gate licon centre past the diffusion
GATE_REACH = GATE_OFFSET + PAD_Y / 2
NPC_ENCLOSURE = 0.1
TAP_ENCLOSURE = 0.12
TAP_WIDTH = CONTACT + 2 * TAP_ENCLOSURE
IMPLANT = 0.125
HVI_OVER_DIFF = 0.18         # hvi past the diffusion and taps that it marks (diff/tap.22)
NWELL_OVER_PDIFF = 0.33      # also over an n-tap
NDIFF_TO_NWELL = 0.34
PTAP_TO_NWELL = 0.13
PTAP_TO_NDIFF = 0.37
NWELL_TO_PTAP = 0.76         # anything in an n-well to a p-tap (Magic's diff/tap.20)
DIFF_TO_TAP = 0.3
DNWELL_HOLE = 1.03           # n-well hole inside the deep n-well (nwell.6)
DNWELL_RING = 0.4            # n-well past the deep n-well's edge
DNWELL_SPACE = 6.3
NWELL_TO_DNWELL = 4.5        # Magic's nwell.7
HV_NWELL_SPACE = 2.0         # Magic's nwell.8
WIRE = 0.3
CUT = 0.2                    # via2 and via3
VIA2_PAD = CUT + 2 * 0.085   # met2 around via2, met3 needs only 0.065
VIA3_PAD = CUT + 2 * 0.09   # met3 around via3, met4 needs only 0.065
ISLAND = 0.5                 # met3 under a via3 off the MIMs, at least 0.24 um2
CAPM_MARGIN = 0.14           # met3 past capm, and capm past via3
MIM_REACH = 1.65             # via stack centre to capm, so its met3 clears capm by 1.34 (Magic's capm.11)
VIA4_SIZE = 0.8
PLATE_SPACE = 1.2            # a MIM's bottom plate to other metal of its layer (capm.2b, cap2m.2b)
UNRELATED = 1.34             # metal that is not a MIM's bottom plate to that MIM (Magic's capm.11, cap2m.11)

# res_high_po serpentines
RES_WIDTH = 0.35
RES_PITCH = RES_WIDTH + 0.48

# capacitor bank tiles: two MOS fingers under a stacked pair of MIMs
CAP_LENGTH = 14
CAP_PITCH = 2 * (CAP_LENGTH + SD)                                  # 28.6, both ways
CAP_DIFF_Y = TAP_WIDTH + PTAP_TO_NDIFF                             # tap strip, then the fingers
CAP_FINGER = CAP_PITCH - CAP_DIFF_Y - (GATE_OFFSET + 0.135 + 0.3)  # gate bar and its gap to the next tap
# KLayout grows each capm by 0.14 and wants 1.2 um between the grown plates, even on one bottom plate.
CAP_INSET = 0.75
CAP_MIM = CAP_PITCH - 2 * CAP_INSET

def nm(value):
    return int(round(value * 1000))


def rect(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(cell, layer, text, x, y):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.Text(text, db.Trans(db.Vector(nm(x), nm(y)))))


def cut_positions(start, end, size, space):
    # centres of as many cuts as fit in [start, end], the group centred
    count = max(1, int((end - start + space) / (size + space) + 1e-6))
    span = count * size + (count - 1) * space
    first = round(((start + end - span) / 2 + size / 2) / 0.005) * 0.005
    return [first + index * (size + space) for index in range(count)]


def along(length, fingers):
    return (fingers + 1) * SD + fingers * length


def wire(cell, layer, x1, y1, x2, y2, width=WIRE):
    """A straight wire between two points, square ends past both."""
    half = width / 2
    rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, x, y):
    half = VIA_PAD / 2
    rect(cell, MET1, x - half, y - half, x + half, y + half)
    rect(cell, MET2, x - half, y - half, x + half, y + half)
    rect(cell, VIA, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def via2(cell, x, y):
    rect(cell, MET2, x - VIA2_PAD / 2, y - VIA2_PAD / 2, x + VIA2_PAD / 2, y + VIA2_PAD / 2)
    rect(cell, MET3, x - VIA2_PAD / 2, y - VIA2_PAD / 2, x + VIA2_PAD / 2, y + VIA2_PAD / 2)
    rect(cell, VIA2, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """As many square cuts as fit in the box, centred."""
    for x in cut_positions(x1, x2, size, space):
        for y in cut_positions(y1, y2, size, space):
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via3(cell, x, y):
    rect(cell, MET3, x - VIA3_PAD / 2, y - VIA3_PAD / 2, x + VIA3_PAD / 2, y + VIA3_PAD / 2)
    rect(cell, MET4, x - VIA3_PAD / 2, y - VIA3_PAD / 2, x + VIA3_PAD / 2, y + VIA3_PAD / 2)
    rect(cell, VIA3, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def serpentine_body(cell, x, bottom, top, segments, first_bend="bottom"):
    """A res_high_po's segments from x, each from bottom to top, joined at alternate ends.

    The first bend is at the bottom or the top. Returns each segment's left edge.
    """
    lefts = [x + index * RES_PITCH for index in range(segments)]
    for index, left in enumerate(lefts):
        for layer in (POLY, POLYRES):
            rect(cell, layer, left, bottom, left + RES_WIDTH, top)
        if index + 1 < segments:
            low = bottom if (index % 2 == 0) == (first_bend == "bottom") else top - RES_WIDTH
            for layer in (POLY, POLYRES):
                rect(cell, layer, left, low, lefts[index + 1] + RES_WIDTH, low + RES_WIDTH)
    return lefts


def mim(cell, x1, y1, x2, y2, join):
    """A MIM with capm over (x1, y1, x2, y2) and met3 CAPM_MARGIN past it.

    The top plate is taken up by one via3 just inside the capm edge that faces
    join, on join's x, and a met4 strap to a via stack down to met1 at join.
    """
    rect(cell, CAPM, x1, y1, x2, y2)
    rect(cell, MET3, x1 - CAPM_MARGIN, y1 - CAPM_MARGIN, x2 + CAPM_MARGIN, y2 + CAPM_MARGIN)
    x, y = join
    inset = CAPM_MARGIN + CUT / 2
    plate_y = y1 + inset if y < y1 else y2 - inset
    for cut_y in (plate_y, y):
        rect(cell, VIA3, x - CUT / 2, cut_y - CUT / 2, x + CUT / 2, cut_y + CUT / 2)
    wire(cell, MET4, x, y, x, plate_y, 0.4)

    # stack at join
    via(cell, x, y)
    via2(cell, x, y)
    rect(cell, MET3, x - ISLAND / 2, y - ISLAND / 2, x + ISLAND / 2, y + ISLAND / 2)


def gate_contact(cell, x, y):
    """Poly pad, licon, li, mcon and a met1 pad stacked at (x, y)."""
    half = CONTACT / 2
    rect(cell, POLY, x - PAD_X / 2, y - PAD_Y / 2, x + PAD_X / 2, y + PAD_Y / 2)
    rect(cell, NPC, x - half - NPC_ENCLOSURE, y - half - NPC_ENCLOSURE,
         x + half + NPC_ENCLOSURE, y + half + NPC_ENCLOSURE)
    rect(cell, LICON, x - half, y - half, x + half, y + half)
    rect(cell, LI, x - PAD_X / 2, y - 0.125, x + PAD_X / 2, y + 0.125)
    rect(cell, MCON, x - half, y - half, x + half, y + half)
    rect(cell, MET1, x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2, y + VIA_PAD / 2)


def mos(cell, x, y, width, length, fingers, below=POLY_ENDCAP, above=POLY_ENDCAP, turned=False):
    """A g5v0d10v5 MOS with its diffusion's lower left corner at (x, y).

    Gates run along y with the strips source, drain, source ... from the left;
    turned swaps x and y, so the gates run along x from the bottom up. below and
    above are how far the gates reach past the diffusion. Returns the strip
    centres along the device and the met1 span of every strip across it.
    """
    finger = width / fingers

    def put(layer, u1, v1, u2, v2):
        if turned:
            rect(cell, layer, x + v1, y + u1, x + v2, y + u2)
        else:
            rect(cell, layer, x + u1, y + v1, x + u2, y + v2)

    put(DIFF, 0, 0, along(length, fingers), finger)
    for index in range(fingers):
        gate = SD + index * (SD + length)
        put(POLY, gate, -below, gate + length, finger + above)

    # source and drain strips
    licons = cut_positions(CUT_INSET, finger - CUT_INSET, CONTACT, LICON_SPACE)
    li_low = licons[0] - CONTACT / 2 - LI_END
    li_high = licons[-1] + CONTACT / 2 + LI_END
    if li_high - li_low < LI_LENGTH:
        middle = (li_low + li_high) / 2
        li_low, li_high = middle - LI_LENGTH / 2, middle + LI_LENGTH / 2
    mcons = cut_positions(max(li_low, 0), min(li_high, finger), CONTACT, MCON_SPACE)
    met1_low = mcons[0] - CONTACT / 2 - MET1_END
    met1_high = mcons[-1] + CONTACT / 2 + MET1_END
    if met1_high - met1_low < MET1_LENGTH:
        middle = (met1_low + met1_high) / 2
        met1_low, met1_high = middle - MET1_LENGTH / 2, middle + MET1_LENGTH / 2
    centres = []
    for index in range(fingers + 1):
        centre = SD / 2 + index * (SD + length)
        centres.append((y if turned else x) + centre)
        low, high = centre - CONTACT / 2, centre + CONTACT / 2
        for v in licons:
            put(LICON, low, v - CONTACT / 2, high, v + CONTACT / 2)
        for v in mcons:
            put(MCON, low, v - CONTACT / 2, high, v + CONTACT / 2)
        put(LI, low, li_low, high, li_high)
        put(MET1, centre - STRAP / 2, met1_low, centre + STRAP / 2, met1_high)
    origin = x if turned else y
    return centres, (origin + met1_low, origin + met1_high)


def tap(cell, x1, y1, x2, y2, implant, metal=True):
    """A contacted tap, with met1 over it unless metal is False."""
    rect(cell, TAP, x1, y1, x2, y2)
    rect(cell, implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    rect(cell, LI, x1, y1, x2, y2)
    cuts = [(LICON, LICON_SPACE)]
    if metal:
        rect(cell, MET1, x1, y1, x2, y2)
        cuts.append((MCON, MCON_SPACE))
    for cut, space in cuts:
        for x in cut_positions(x1 + TAP_ENCLOSURE, x2 - TAP_ENCLOSURE, CONTACT, space):
            for y in cut_positions(y1 + TAP_ENCLOSURE, y2 - TAP_ENCLOSURE, CONTACT, space):
                rect(cell, cut, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)


def ring(cell, x1, y1, x2, y2, implant, bare):
    """A tap ring TAP_WIDTH wide just inside (x1, y1, x2, y2).

    Every side but the bare one ("top" or "bottom") gets met1, and met1 wires can cross the bare side.
    """
    tap(cell, x1, y1, x2, y1 + TAP_WIDTH, implant, metal=bare != "bottom")
    tap(cell, x1, y2 - TAP_WIDTH, x2, y2, implant, metal=bare != "top")
    for x in (x1, x2 - TAP_WIDTH):
        tap(cell, x, y1 + TAP_WIDTH, x + TAP_WIDTH, y2 - TAP_WIDTH, implant)


def isolated_well(cell, x1, y1, x2, y2):
    """Deep n-well with an n-well over everything but the p-well hole."""
    rect(cell, DNWELL, x1, y1, x2, y2)
    inner = (x1 + DNWELL_HOLE, y1 + DNWELL_HOLE, x2 - DNWELL_HOLE, y2 - DNWELL_HOLE)
    outer = (x1 - DNWELL_RING, y1 - DNWELL_RING, x2 + DNWELL_RING, y2 + DNWELL_RING)
    rect(cell, NWELL, outer[0], outer[1], inner[0], outer[3])
    rect(cell, NWELL, inner[2], outer[1], outer[2], outer[3])
    rect(cell, NWELL, outer[0], outer[1], outer[2], inner[1])
    rect(cell, NWELL, outer[0], inner[3], outer[2], outer[3])
    return inner


def capacitor_bank(cell, x, y, columns, rows, body):
    """Gate capacitors under stacked MIMs, columns x rows tiles from the tile corner (x, y).

    Each tile holds two fingers (W CAP_FINGER, L CAP_LENGTH) of one MOS row, a
    cap_mim_m3_1 and a cap_mim_m3_2 of CAP_MIM square over them. body is "nwell"
    (PMOS in an n-well drawn over the bank, n-taps) or "substrate" (NMOS, p-taps).
    Gates, capm and met4 are the gate net G. Sources, drains, taps, met3 and met5
    are the body net B, so the schematic lists per tile "G B cap_mim_m3_1" and
    "B G cap_mim_m3_2", and per row one MOS of nf = 2 * columns. G comes out on a
    met2 spine left of the tiles and B on one right of them. Returns both spines
    and the bank's box as (x1, y1, x2, y2).
    """
    pmos = body == "nwell"
    diff_implant, tap_implant = (PSDM, NSDM) if pmos else (NSDM, PSDM)
    fingers = 2 * columns
    right = x + columns * CAP_PITCH
    top = y + rows * CAP_PITCH
    gate_spine = (x - 1.6, y, x - 0.6, top + TAP_WIDTH)
    body_spine = (right + 0.6, y, right + 2.2, top + TAP_WIDTH)
    tap_left, tap_right = x - 0.5, right + 0.5

    # MOS rows, each between two tap strips
    for row in range(rows + 1):
        tap_y = y + row * CAP_PITCH
        tap(cell, tap_left, tap_y, tap_right, tap_y + TAP_WIDTH, tap_implant)
        rect(cell, MET1, tap_right, tap_y, body_spine[2], tap_y + TAP_WIDTH)
        via(cell, (body_spine[0] + body_spine[2]) / 2, tap_y + TAP_WIDTH / 2)
        if row == rows:
            break
        diff_y = tap_y + CAP_DIFF_Y
        diff_top = diff_y + CAP_FINGER
        strips, span = mos(cell, x - SD / 2, diff_y, fingers * CAP_FINGER, CAP_LENGTH, fingers)
        rect(cell, diff_implant, x - SD / 2 - IMPLANT, diff_y - IMPLANT, right + SD / 2 + IMPLANT,
             diff_top + IMPLANT)
        for centre in strips:
            rect(cell, MET1, centre - STRAP / 2, tap_y + TAP_WIDTH - 0.1, centre + STRAP / 2, span[0])

        # gate bar along the fingers' tops, contacted over every finger
        bar_y = diff_top + GATE_OFFSET
        rect(cell, POLY, x + SD / 2, diff_top + POLY_ENDCAP, right - SD / 2, bar_y + 0.135)
        rect(cell, NPC, x + SD / 2, bar_y - CONTACT / 2 - NPC_ENCLOSURE, right - SD / 2,
             bar_y + CONTACT / 2 + NPC_ENCLOSURE)
        rect(cell, LI, x + SD / 2, bar_y - 0.125, right - SD / 2, bar_y + 0.125)
        rect(cell, MET1, gate_spine[0], bar_y - 0.12, right - SD / 2, bar_y + 0.16)
        for finger in range(fingers):
            gate = x + SD / 2 + finger * (CAP_LENGTH + SD)
            for cut, space in ((LICON, LICON_SPACE), (MCON, MCON_SPACE)):
                for cut_x in cut_positions(gate + 0.1, gate + CAP_LENGTH - 0.1, CONTACT, space):
                    rect(cell, cut, cut_x - CONTACT / 2, bar_y - CONTACT / 2, cut_x + CONTACT / 2,
                         bar_y + CONTACT / 2)
        via(cell, (gate_spine[0] + gate_spine[2]) / 2, bar_y + 0.02)

    # MIMs: capm on the met3 sheet, cap2m on the met4 plate, contacts kept apart
    for column in range(columns):
        for row in range(rows):
            x1, y1 = x + column * CAP_PITCH + CAP_INSET, y + row * CAP_PITCH + CAP_INSET
            x2, y2 = x1 + CAP_MIM, y1 + CAP_MIM
            rect(cell, CAPM, x1, y1, x2, y2)
            rect(cell, CAP2M, x1, y1, x2, y2)
            for cut_x in (x1 + 0.24, x2 - 0.24):
                for cut_y in cut_positions(y1 + 0.14, y2 - 0.14, CUT, 0.6):
                    rect(cell, VIA3, cut_x - CUT / 2, cut_y - CUT / 2, cut_x + CUT / 2, cut_y + CUT / 2)
            centres = cut_positions(x1 + 2, x2 - 2, VIA4_SIZE, 2.4)
            for cut_x in centres:
                for cut_y in cut_positions(y1 + 2, y2 - 2, VIA4_SIZE, 2.4):
                    rect(cell, VIA4, cut_x - VIA4_SIZE / 2, cut_y - VIA4_SIZE / 2, cut_x + VIA4_SIZE / 2,
                         cut_y + VIA4_SIZE / 2)
    low, high = y + CAP_INSET - 0.14, top - CAP_INSET + 0.14
    rect(cell, MET3, x + CAP_INSET - 0.14, low, body_spine[2], high)
    rect(cell, MET4, gate_spine[0], low, right - CAP_INSET + 0.14, high)
    rect(cell, MET5, x + CAP_INSET - 0.14, low, body_spine[2], high)

    # G: met4 plate down to the left spine; B: met5 and met3 to the right spine through a met4 island
    rect(cell, MET2, *gate_spine)
    rect(cell, MET3, gate_spine[0], low, gate_spine[2], high)
    rect(cell, MET2, *body_spine)
    rect(cell, MET4, body_spine[0], low, body_spine[2], high)
    for spine, stack in ((gate_spine, (VIA2, VIA3)), (body_spine, (VIA2, VIA3, VIA4))):
        middle = (spine[0] + spine[2]) / 2
        for cut_y in cut_positions(low + 0.5, high - 0.5, VIA4_SIZE, 1.6):
            for layer in stack:
                size = VIA4_SIZE if layer == VIA4 else CUT
                rect(cell, layer, middle - size / 2, cut_y - size / 2, middle + size / 2, cut_y + size / 2)

    box = (gate_spine[0], y, body_spine[2], top + TAP_WIDTH)
    if pmos:
        rect(cell, NWELL, tap_left - NWELL_OVER_PDIFF, y - NWELL_OVER_PDIFF, tap_right + NWELL_OVER_PDIFF,
             top + TAP_WIDTH + NWELL_OVER_PDIFF)
    rect(cell, HVI, tap_left - NWELL_OVER_PDIFF, y - NWELL_OVER_PDIFF, tap_right + NWELL_OVER_PDIFF,
         top + TAP_WIDTH + NWELL_OVER_PDIFF)
    return {"gate": gate_spine, "body": body_spine, "box": box}


def thick_oxide(cell):
    """hvi over the whole cell, so that every device and n-well in it is a g5v0d10v5 one.

    It reaches HVI_OVER_DIFF past every diffusion and tap, also where a tap's implant is the cell's edge.
    """
    layout = cell.layout()
    box = cell.bbox()
    for layer in (DIFF, TAP):
        marked = cell.bbox_per_layer(layout.layer(*layer))
        if not marked.empty():
            box += marked.enlarged(round(HVI_OVER_DIFF / layout.dbu))
    rect(cell, HVI, box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def write_blocks(*draws):
    """Draws each block into a layout of its own and writes it to build/gds/BLOCK.gds."""
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(folder, exist_ok=True)
    for draw in draws:
        layout = db.Layout()
        layout.dbu = 0.001
        block = draw(layout)
        layout.write(os.path.join(folder, block.name + ".gds"))
