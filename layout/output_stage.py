#!/usr/bin/env python3
# Draws the output stage into build/gds/output_stage.gds
from shapes import (
    CONTACT, CUT, CUT_INSET, DIFF, GATE_OFFSET, HV_NWELL_SPACE, IMPLANT, LENGTH, LI, LICON, LICON_SPACE,
    LI_END, MCON, MCON_SPACE, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3, MET3_LABEL, NSDM, NWELL,
    NWELL_OVER_PDIFF, PAD_X, PAD_Y, POLY, POLY_ENDCAP, PSDM, SD, TAP_WIDTH, VIA, VIA2, VIA_PAD, VIA_SIZE,
    along, cut_positions, cuts, gate_contact, label, rect, ring, thick_oxide, via, write_blocks,
)

FINGER = 20                  # MP and MC
PULLDOWN_FINGER = 20         # MN
PAIRS = 45                   # MP and MC fingers
PULLDOWN_FINGERS = 12
MID = 0.3                    # uncontacted diffusion between MP's gate and MC's
PAIR_PITCH = SD + 2 * LENGTH + MID

# metal over the strips, and clearances
VH_STRAP = 1.4
PMOS_OUT_STRAP = 0.8
VSS_STRAP = 0.86
NMOS_OUT_STRAP = 0.4
RING_GAP = 0.5               # diffusion to the inner side of its tap ring, left, right and below
TOP_GAP = 0.75               # the same above, over the gate pads
COLLECTOR = 2 * NWELL_OVER_PDIFF + TAP_WIDTH
COLLECTOR_TO_PTAP = 1.55     # collector well's outer edge to the p-tap ring, for diff/tap.20
BAND = 2.5                   # vh, vss and out straps along the output edge
PLATE_GAP = 0.3              # met2 plates below the out strips' met2, for met2.3b
BAR = 1.2                    # pg on met1 and vfl on met2, stacked along the top
ENCLOSE = 0.085


def strip(cell, x, y, height=FINGER):
    """licon, li and mcon up a contacted strip centred on x, height tall from y."""
    licons = cut_positions(y + CUT_INSET, y + height - CUT_INSET, CONTACT, LICON_SPACE)
    for v in licons:
        rect(cell, LICON, x - CONTACT / 2, v - CONTACT / 2, x + CONTACT / 2, v + CONTACT / 2)
    li_low = licons[0] - CONTACT / 2 - LI_END
    li_high = licons[-1] + CONTACT / 2 + LI_END
    rect(cell, LI, x - CONTACT / 2, li_low, x + CONTACT / 2, li_high)
    cuts(cell, MCON, x - CONTACT / 2, li_low + 0.03, x + CONTACT / 2, li_high - 0.03, CONTACT, MCON_SPACE)


def strap(cell, x, y1, y2, width, up=False):
    """met1 and met2 of one width over a strip, via1 all along, and via2 into met3 if up."""
    for layer in (MET1, MET2):
        rect(cell, layer, x - width / 2, y1, x + width / 2, y2)
    inner = width / 2 - ENCLOSE
    cuts(cell, VIA, x - inner, y1 + ENCLOSE, x + inner, y2 - ENCLOSE, VIA_SIZE, 0.17)
    if up:
        cuts(cell, VIA2, x - inner, y1 + ENCLOSE, x + inner, y2 - ENCLOSE, CUT, 0.2)


def plate(cell, x1, y1, x2, met1_top, met2_top):
    """met1 and met2 from y1 up to their own tops, with via1 over the overlap."""
    rect(cell, MET1, x1, y1, x2, met1_top)
    rect(cell, MET2, x1, y1, x2, met2_top)
    top = min(met1_top, met2_top)
    cuts(cell, VIA, x1 + ENCLOSE, y1 + ENCLOSE, x2 - ENCLOSE, top - ENCLOSE, VIA_SIZE, 0.17)


def gate_link(cell, middle, left, right, y):
    """Poly joining the gates beside the strip at middle above the diffusion's top y, with its contact."""
    rect(cell, POLY, min(left, middle - PAD_X / 2), y + POLY_ENDCAP, max(right, middle + PAD_X / 2),
         y + GATE_OFFSET + PAD_Y / 2)
    gate_contact(cell, middle, y + GATE_OFFSET)


def stack(cell, x, y):
    """MP and MC in one diffusion from (x, y).

    The contacted strips run vh, out, vh ... from the left. MP's gates sit beside
    the vh strips and MC's beside the out strips, so every finger is a pair of
    gates with an uncontacted mid between them. Returns the strip centres.
    """
    length = (PAIRS + 1) * SD + PAIRS * (2 * LENGTH + MID)
    rect(cell, DIFF, x, y, x + length, y + FINGER)
    rect(cell, PSDM, x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + FINGER + IMPLANT)
    top = y + FINGER + GATE_OFFSET + PAD_Y / 2
    gates = []
    for index in range(PAIRS):
        left = x + SD + index * PAIR_PITCH
        for gate in (left, left + LENGTH + MID):
            rect(cell, POLY, gate, y - POLY_ENDCAP, gate + LENGTH, top)
            gates.append(gate)
    centres = [x + SD / 2 + index * PAIR_PITCH for index in range(PAIRS + 1)]
    for index, centre in enumerate(centres):
        strip(cell, centre, y)
        beside = [gate for gate in gates if abs(gate + LENGTH / 2 - centre) < LENGTH]
        gate_link(cell, centre, min(beside), max(beside) + LENGTH, y + FINGER)
    return centres


def pulldown(cell, x, top):
    """MN with its diffusion's top at top, vss strips at both ends, its gates joined in one poly bar above."""
    y = top - PULLDOWN_FINGER
    length = along(LENGTH, PULLDOWN_FINGERS)
    rect(cell, DIFF, x, y, x + length, y + PULLDOWN_FINGER)
    rect(cell, NSDM, x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + PULLDOWN_FINGER + IMPLANT)
    bar = top + GATE_OFFSET + PAD_Y / 2
    for index in range(PULLDOWN_FINGERS):
        gate = x + SD + index * (SD + LENGTH)
        rect(cell, POLY, gate, y - POLY_ENDCAP, gate + LENGTH, bar)
    rect(cell, POLY, x + SD, top + POLY_ENDCAP, x + length - SD, bar)
    centres = [x + SD / 2 + index * (SD + LENGTH) for index in range(PULLDOWN_FINGERS + 1)]
    for centre in centres:
        strip(cell, centre, y, PULLDOWN_FINGER)
    for centre in centres[1:-1]:
        gate_contact(cell, centre, top + GATE_OFFSET)
    return centres


def draw_output_stage(layout):
    cell = layout.create_cell("output_stage")

    # rows, bottom up: straps along the output edge, the devices, pg and vfl along the top
    ring_reach = RING_GAP + TAP_WIDTH
    collector_reach = ring_reach + COLLECTOR_TO_PTAP
    device_y = BAND + collector_reach + 0.05
    device_top = device_y + FINGER
    pad_y = device_top + GATE_OFFSET
    ring_top = device_top + TOP_GAP + TAP_WIDTH
    bar_y = ring_top + NWELL_OVER_PDIFF + 0.3
    top = bar_y + BAR

    # MP and MC with the vh ring and its well
    stack_x = NWELL_OVER_PDIFF + ring_reach
    strips = stack(cell, stack_x, device_y)
    stack_right = strips[-1] + SD / 2
    well = (0, device_y - ring_reach - NWELL_OVER_PDIFF, stack_right + ring_reach + NWELL_OVER_PDIFF,
            ring_top + NWELL_OVER_PDIFF)
    ring(cell, stack_x - ring_reach, device_y - ring_reach, stack_right + ring_reach, ring_top, NSDM, bare="top")
    rect(cell, NWELL, *well)
    ring_bottom = device_y - RING_GAP

    # vh strips down onto a plate over the ring's lower side and out to the edge, out strips up into met3
    for index, centre in enumerate(strips):
        if index % 2 == 0:
            strap(cell, centre, ring_bottom, device_top, VH_STRAP)
        else:
            strap(cell, centre, device_y, device_top, PMOS_OUT_STRAP, up=True)
    plate(cell, 0, 0, well[2], device_y - RING_GAP, device_y - PLATE_GAP)

    # pg along MP's gates on met1, vfl along MC's on met2
    for index, centre in enumerate(strips):
        if index % 2 == 0:
            rect(cell, MET1, centre - VIA_PAD / 2, pad_y, centre + VIA_PAD / 2, bar_y + 0.1)
        else:
            via(cell, centre, pad_y)
            rect(cell, MET2, centre - VIA_PAD / 2, pad_y, centre + VIA_PAD / 2, bar_y + 0.1)
    rect(cell, MET1, strips[0] - VIA_PAD / 2, bar_y, strips[-1] + VIA_PAD / 2, top)
    rect(cell, MET2, strips[0] - VIA_PAD / 2, bar_y, strips[-1] + VIA_PAD / 2, top)

    # MN inside its p-tap ring, inside the collector well
    collector = (well[2] + HV_NWELL_SPACE + 0.05, device_y - collector_reach - 0.05)
    pulldown_x = collector[0] + collector_reach + 0.05
    rungs = pulldown(cell, pulldown_x, device_top)
    pulldown_right = rungs[-1] + SD / 2
    ptap = (pulldown_x - ring_reach, device_y - ring_reach, pulldown_right + ring_reach,
            device_top + TOP_GAP + TAP_WIDTH)
    ring(cell, *ptap, PSDM, bare="top")
    outer = (collector[0], collector[1], ptap[2] + COLLECTOR_TO_PTAP, ptap[3] + COLLECTOR_TO_PTAP)
    inner = (outer[0] + COLLECTOR, outer[1] + COLLECTOR, outer[2] - COLLECTOR, outer[3] - COLLECTOR)
    rect(cell, NWELL, outer[0], outer[1], inner[0], outer[3])
    rect(cell, NWELL, inner[2], outer[1], outer[2], outer[3])
    rect(cell, NWELL, outer[0], outer[1], outer[2], inner[1])
    rect(cell, NWELL, outer[0], inner[3], outer[2], outer[3])
    ring(cell, outer[0] + NWELL_OVER_PDIFF, outer[1] + NWELL_OVER_PDIFF, outer[2] - NWELL_OVER_PDIFF,
         outer[3] - NWELL_OVER_PDIFF, NSDM, bare="top")

    # vss strips down onto a plate over both rings' lower sides, out strips up into met3
    for index, centre in enumerate(rungs):
        if index % 2 == 0:
            strap(cell, centre, device_y - RING_GAP, device_top, VSS_STRAP)
        else:
            strap(cell, centre, device_y, device_top, NMOS_OUT_STRAP, up=True)

    # The vss plate's met1 stops short of the collector's lower side and resumes above it.
    plate(cell, outer[0], 0, outer[2], BAND, device_y - PLATE_GAP)
    collector_metal = outer[1] + NWELL_OVER_PDIFF + TAP_WIDTH + 0.3
    plate(cell, ptap[0], collector_metal, ptap[2], device_y - RING_GAP, device_y - PLATE_GAP)

    # ng from the gate contacts up across both rings' bare sides
    rect(cell, MET1, rungs[1] - VIA_PAD / 2, pad_y - VIA_PAD / 2, rungs[-2] + VIA_PAD / 2, pad_y + VIA_PAD / 2)
    middle = (rungs[0] + rungs[-1]) / 2
    rect(cell, MET1, middle - 1, pad_y - VIA_PAD / 2, middle + 1, top)

    # collector tied to the vh ring across the well gap
    bridge_left = well[2] - NWELL_OVER_PDIFF - TAP_WIDTH
    bridge_right = outer[0] + NWELL_OVER_PDIFF + TAP_WIDTH
    for y in (device_y + 2, device_y + FINGER / 2 - 1, device_top - 4):
        rect(cell, MET1, bridge_left, y, bridge_right, y + 2)

    # out: one met3 plate over both devices down to the edge
    rect(cell, MET3, 0, 0, outer[2], device_top)

    # every device and well in the thick-oxide marker
    thick_oxide(cell)

    # ports: inputs along the top, straps along the output edge
    label(cell, MET1_LABEL, "pg", strips[2], top - BAR / 2)
    label(cell, MET2_LABEL, "vfl", strips[3], top - BAR / 2)
    label(cell, MET1_LABEL, "ng", middle, top - BAR / 2)
    label(cell, MET2_LABEL, "vh", well[2] / 2, BAND / 2)
    label(cell, MET2_LABEL, "vss", (outer[0] + outer[2]) / 2, BAND / 2)
    label(cell, MET3_LABEL, "out", well[2] / 2, BAND / 2)
    return cell


if __name__ == "__main__":
    write_blocks(draw_output_stage)
