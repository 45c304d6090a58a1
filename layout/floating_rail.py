#!/usr/bin/env python3
# Draws the floating rail into build/gds/floating_rail.gds
from shapes import (
    CONTACT, CUT, DNWELL_HOLE, DNWELL_RING, DNWELL_SPACE, GATE_OFFSET, GATE_REACH, HV_NWELL_SPACE, IMPLANT,
    LENGTH, LI, LICON, LICON_SPACE, MCON, MCON_SPACE, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3, MET3_LABEL,
    NDIFF_TO_NWELL, NPC, NPC_ENCLOSURE, NSDM, NWELL, NWELL_OVER_PDIFF, NWELL_TO_DNWELL, NWELL_TO_PTAP,
    PAD_X, POLY, POLY_ENDCAP, PSDM, PTAP_TO_NDIFF, PTAP_TO_NWELL, RES_WIDTH, RPM, SD, STRAP, TAP_WIDTH,
    VIA2, VIA_PAD, along, capacitor_bank, cut_positions, gate_contact, isolated_well, label, mos, rect,
    serpentine_body, tap, thick_oxide, via, via2, wire, write_blocks,
)

COLUMNS, ROWS = 6, 6         # reservoir tiles
TOP = -8.0                   # diffusion tops of the device row, below the bank
BAR = TOP + GATE_OFFSET      # gate bars and gate contacts
TRACKS = [TOP + 1.1 + 0.7 * index for index in range(4)]   # met1, local nets
VH_BAND = (TOP + 0.7, -1.2)  # met3
VFL_BAND = (-3.9, -1.2)      # met2
BUS = (-35.6, -34.0)         # vss on met1, along the bottom edge
RISER = VIA_PAD
VIA2_Y = TOP + 1.0           # met2 risers of vh go up into the met3 band here

# res_high_po serpentines
HEAD = 2.08                  # contact head past the body
BALANCE_DROP = 19.11         # XSR, 250 um in 13 segments
ISOLATE_DROP = 13.65         # XRI, 55 um in 4
GATE_CLAMP_DROP = 22.6       # XRG, 1000 um in 44
CLAMP_PITCH = 4.66           # clamp wells down their column


def riser(cell, x, y1, y2):
    """via1 at y1 and a met2 wire up to y2."""
    via(cell, x, y1)
    wire(cell, MET2, x, y1, x, y2, RISER)


def jumper(cell, x, y1, y2):
    """met1 at y1 to met1 at y2 over met2."""
    riser(cell, x, y1, y2)
    via(cell, x, y2)


def to_vh(cell, x, y):
    """met1 at (x, y) up into the vh band."""
    riser(cell, x, y, VIA2_Y)
    via2(cell, x, VIA2_Y)


def to_vfl(cell, x, y):
    riser(cell, x, y, VFL_BAND[0] + 0.5)


def track(cell, level, x1, x2):
    wire(cell, MET1, x1, TRACKS[level], x2, TRACKS[level])


def gate_bar(cell, x, top, length, fingers):
    """Poly bar over the gates above top, contacted over every gate under a met1 bar. Returns its ends."""
    left, right = x + SD, x + along(length, fingers) - SD
    bar_y = top + GATE_OFFSET
    rect(cell, POLY, left, top + POLY_ENDCAP, right, bar_y + 0.135)
    rect(cell, NPC, left, bar_y - CONTACT / 2 - NPC_ENCLOSURE, right, bar_y + CONTACT / 2 + NPC_ENCLOSURE)
    rect(cell, LI, left, bar_y - 0.125, right, bar_y + 0.125)
    rect(cell, MET1, left, bar_y - 0.12, right, bar_y + 0.16)
    for finger in range(fingers):
        gate = left + finger * (SD + length)
        for cut, space in ((LICON, LICON_SPACE), (MCON, MCON_SPACE)):
            for cut_x in cut_positions(gate + 0.1, gate + length - 0.1, CONTACT, space):
                rect(cell, cut, cut_x - CONTACT / 2, bar_y - CONTACT / 2, cut_x + CONTACT / 2, bar_y + CONTACT / 2)
    return left, right


def device(cell, x, top, width, length, fingers, implant, bar=True):
    """A MOS hanging from top, with its implant and, if bar, its gates joined above it. Returns its strips."""
    finger = width / fingers
    above = POLY_ENDCAP if bar else GATE_REACH
    strips, _ = mos(cell, x, top - finger, width, length, fingers, above=above)
    right = x + along(length, fingers)
    rect(cell, implant, x - IMPLANT, top - finger - IMPLANT, right + IMPLANT, top + IMPLANT)
    if bar:
        gate_bar(cell, x, top, length, fingers)
    return strips


def down(cell, x, y):
    """A strip's met1 from y down to the vss bus."""
    rect(cell, MET1, x - STRAP / 2, BUS[1] - 0.1, x + STRAP / 2, y)


def join(cell, x1, x2, y):
    """met1 across from one strip or tap to another."""
    rect(cell, MET1, min(x1, x2) - STRAP / 2, y - 0.2, max(x1, x2) + STRAP / 2, y + 0.2)


def resistor(cell, x, top, segments, drop):
    """A res_high_po serpentine from x, its body from top down drop um.

    The first head sits above the first segment and the last one at the far end
    of the last segment, above for an even count and below for an odd one.
    Returns the met1 end of each head and the box of poly.
    """
    bottom = top - drop
    lefts = serpentine_body(cell, x, bottom, top, segments)

    # heads: poly past the body with a 2 um licon, li, mcons and met1
    ends = []
    last_up = segments % 2 == 0
    for left, up in ((lefts[0], True), (lefts[-1], last_up)):
        if up:
            head = (top, top + HEAD)
            tip = top + HEAD
        else:
            head = (bottom - HEAD, bottom)
            tip = bottom - HEAD
        rect(cell, POLY, left, head[0], left + RES_WIDTH, head[1])
        middle = left + RES_WIDTH / 2
        cut = (head[0], head[1] - 0.08) if up else (head[0] + 0.08, head[1])
        rect(cell, LICON, middle - 0.095, cut[0], middle + 0.095, cut[1])
        li = (head[0] - 0.08, head[1]) if up else (head[0], head[1] + 0.08)
        rect(cell, LI, left, li[0], left + RES_WIDTH, li[1])
        for cut_y in cut_positions(li[0] + 0.05, li[1] - 0.05, CONTACT, MCON_SPACE):
            rect(cell, MCON, middle - CONTACT / 2, cut_y - CONTACT / 2, middle + CONTACT / 2, cut_y + CONTACT / 2)
        rect(cell, MET1, middle - 0.16, li[0], middle + 0.16, li[1])
        ends.append((middle, tip - 0.16 if up else tip + 0.16))

    low = bottom - (0 if segments % 2 == 0 else HEAD)
    return ends, (x, low, lefts[-1] + RES_WIDTH, top + HEAD)


def resistor_marker(cell, x1, y1, x2, y2):
    """rpm, p+ implant and npc over serpentines that span the box."""
    rect(cell, RPM, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    rect(cell, PSDM, x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    rect(cell, NPC, x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def clamp_diode(cell, x, y, mirrored):
    """A 1/1 diode with its body tap in a well of its own, the well from x, the diffusion's bottom at y.

    The source and the tap sit on the left (on the right if mirrored), and the
    drain joins the gate contact above. Returns the drain and tap centres and
    the well's right edge.
    """
    span = along(1, 1)
    if mirrored:
        diff_x, tap_x = x + NWELL_OVER_PDIFF, x + NWELL_OVER_PDIFF + span + 0.4
    else:
        tap_x, diff_x = x + NWELL_OVER_PDIFF, x + NWELL_OVER_PDIFF + TAP_WIDTH + 0.4
    strips = device(cell, diff_x, y + 1, 1, 1, 1, PSDM, bar=False)
    source, drain = (strips[1], strips[0]) if mirrored else (strips[0], strips[1])
    gate = (diff_x + SD + 0.5, y + 1 + GATE_OFFSET)
    gate_contact(cell, *gate)
    rect(cell, MET1, min(drain, gate[0]) - STRAP / 2, gate[1] - 0.12, max(drain, gate[0]) + STRAP / 2,
         gate[1] + 0.16)
    rect(cell, MET1, drain - STRAP / 2, y + 0.5, drain + STRAP / 2, gate[1])
    tap(cell, tap_x, y - 0.5, tap_x + TAP_WIDTH, y + 1.5, NSDM)
    join(cell, source, tap_x + TAP_WIDTH / 2, y + 0.5)
    well_right = x + 2 * NWELL_OVER_PDIFF + TAP_WIDTH + 0.4 + span
    rect(cell, NWELL, x, y - 0.5 - NWELL_OVER_PDIFF, well_right, y + 1.5 + NWELL_OVER_PDIFF)
    return drain, tap_x + TAP_WIDTH / 2, well_right


def isolated_nmos(cell, x, width, length, fingers):
    """An NMOS in a p-well of its own, the deep n-well from x, with the p-tap left of the device.

    Returns the strips, the p-tap's centre, the n-tap's centre and the deep n-well's right edge.
    """
    finger = width / fingers
    top_y = TOP + NDIFF_TO_NWELL + DNWELL_HOLE
    bottom_y = TOP - finger - NDIFF_TO_NWELL - DNWELL_HOLE
    hole_x = x + DNWELL_HOLE
    ptap_x = hole_x + PTAP_TO_NWELL
    diff_x = ptap_x + TAP_WIDTH + PTAP_TO_NDIFF
    right = diff_x + along(length, fingers) + NDIFF_TO_NWELL + DNWELL_HOLE
    isolated_well(cell, x, bottom_y, right, top_y)
    strips = device(cell, diff_x, TOP, width, length, fingers, NSDM, bar=fingers > 1)
    tap(cell, ptap_x, TOP - finger, ptap_x + TAP_WIDTH, TOP, PSDM)

    # the ring's n-tap on its left side, clear of the p-tap
    ntap_x = x - DNWELL_RING + 0.35
    tap(cell, ntap_x, TOP - finger + 1, ntap_x + TAP_WIDTH, TOP - 1, NSDM)
    return strips, ptap_x + TAP_WIDTH / 2, ntap_x + TAP_WIDTH / 2, right


def draw_floating_rail(layout):
    cell = layout.create_cell("floating_rail")

    # reservoir: vfl on the gate spine at the left, vh on the body spine at the right
    bank = capacitor_bank(cell, 0, 0, COLUMNS, ROWS, "nwell")
    gate_spine, body_spine = bank["gate"], bank["body"]

    # vfl band on met2 and vh band on met3 between the bank and the devices
    rect(cell, MET2, gate_spine[0], VFL_BAND[0], body_spine[0] - 0.8, VFL_BAND[1])
    rect(cell, MET2, gate_spine[0], VFL_BAND[0], gate_spine[2], gate_spine[1])
    rect(cell, MET3, gate_spine[0], VH_BAND[0], body_spine[2], VH_BAND[1])
    rect(cell, MET2, body_spine[0], VH_BAND[0], body_spine[2], body_spine[1])
    middle = (body_spine[0] + body_spine[2]) / 2
    for cut_y in cut_positions(VH_BAND[0] + 0.3, VH_BAND[1] - 0.3, CUT, 0.3):
        rect(cell, VIA2, middle - CUT / 2, cut_y - CUT / 2, middle + CUT / 2, cut_y + CUT / 2)

    # sink XMPF and the excess sink's sense XSP in one well at vfl, n-taps on both sides
    finger = 25
    sink_x = NWELL_OVER_PDIFF + TAP_WIDTH + 0.4
    sink = device(cell, sink_x, TOP, 600, LENGTH, 24, PSDM)
    sense_x = sink[-1] + SD / 2 + 0.6
    sense = device(cell, sense_x, TOP, 40, LENGTH, 2, PSDM)
    rect(cell, PSDM, sense_x - 1, TOP - 20 - IMPLANT, sense_x, TOP + IMPLANT)
    sense_right = sense[-1] + SD / 2
    sense_gate = sense_right + 0.45
    rect(cell, POLY, sense[1], TOP + POLY_ENDCAP, sense_gate + PAD_X / 2, BAR + 0.135)
    gate_contact(cell, sense_gate, BAR)
    rect(cell, MET1, sense[1], BAR - 0.12, sense_gate, BAR + 0.16)
    right_tap = sense_gate + PAD_X / 2 + 0.15
    tap(cell, NWELL_OVER_PDIFF, TOP - finger, NWELL_OVER_PDIFF + TAP_WIDTH, TOP, NSDM)
    tap(cell, right_tap, TOP - finger, right_tap + TAP_WIDTH, TOP, NSDM)
    sink_well = right_tap + TAP_WIDTH + NWELL_OVER_PDIFF
    rect(cell, NWELL, 0, TOP - finger - NWELL_OVER_PDIFF, sink_well, TOP + NWELL_OVER_PDIFF)
    join(cell, NWELL_OVER_PDIFF, sink[0], TOP - 12)
    join(cell, sense[-1], right_tap + TAP_WIDTH / 2, TOP - 12)

    # sink: sources up to vfl, drains down to vss, gate to sink_gate
    for index, centre in enumerate(sink):
        if index % 2 == 0:
            to_vfl(cell, centre, TOP - 0.4)
        else:
            down(cell, centre, TOP - finger + 0.2)
    jumper(cell, sink[1], BAR, TRACKS[1])

    # sense: sources to vfl, drain to excess, gate to irail
    to_vfl(cell, sense[0], TOP - 0.4)
    to_vfl(cell, sense[2], TOP - 0.4)
    jumper(cell, sense[1], TOP - 0.4, TRACKS[0])
    jumper(cell, sense_gate, BAR, TRACKS[2])

    # excess sink XSK and its mirror diode XSM in the substrate between p-tap columns
    left_ptap = sink_well + NWELL_TO_PTAP + 0.04
    mirror_x = left_ptap + TAP_WIDTH + PTAP_TO_NDIFF
    mirror = device(cell, mirror_x, TOP, 0.5, LENGTH, 1, NSDM, bar=False)
    excess_x = mirror[-1] + SD / 2 + 0.5
    excess = device(cell, excess_x, TOP, 150, LENGTH, 6, NSDM)
    rect(cell, NSDM, mirror_x, TOP - 0.5 - IMPLANT, excess_x, TOP + IMPLANT)
    rect(cell, POLY, mirror_x + SD, TOP + POLY_ENDCAP, excess_x + SD, BAR + 0.135)
    rect(cell, NPC, mirror_x + SD, BAR - CONTACT / 2 - NPC_ENCLOSURE, excess_x + SD,
         BAR + CONTACT / 2 + NPC_ENCLOSURE)
    rect(cell, MET1, mirror[0] - STRAP / 2, BAR - 0.12, excess_x + SD, BAR + 0.16)
    rect(cell, MET1, mirror[0] - STRAP / 2, TOP - 0.4, mirror[0] + STRAP / 2, BAR)
    down(cell, mirror[1], TOP - 0.3)
    right_ptap = excess[-1] + SD / 2 + PTAP_TO_NDIFF
    for tap_x in (left_ptap, right_ptap):
        tap(cell, tap_x, TOP - finger, tap_x + TAP_WIDTH, TOP, PSDM)
        down(cell, tap_x + TAP_WIDTH / 2, TOP - finger + 0.2)
    join(cell, excess[-1], right_ptap + TAP_WIDTH / 2, TOP - 12)
    for index, centre in enumerate(excess):
        if index % 2 == 0:
            down(cell, centre, TOP - finger + 0.2)
        else:
            to_vfl(cell, centre, TOP - 0.4)
    jumper(cell, excess[2], BAR, TRACKS[0])

    # resistors: XSR from excess to vss, then XRI from irail and XRG from vfl, which meet at sink_gate
    body_top = TOP - 2.2
    balance_x = right_ptap + TAP_WIDTH + 1.0
    (excess_end, vss_end), balance = resistor(cell, balance_x, body_top, 13, BALANCE_DROP)
    jumper(cell, excess_end[0], excess_end[1], TRACKS[0])
    down(cell, vss_end[0], vss_end[1])
    track(cell, 0, sense[1], excess_end[0])
    label(cell, MET1_LABEL, "excess", excess[2], TRACKS[0])

    (irail_end, gate_end), isolate = resistor(cell, balance[2] + 0.48, body_top, 4, ISOLATE_DROP)
    (clamp_end, vfl_end), gate_clamp = resistor(cell, isolate[2] + 0.48, body_top, 44, GATE_CLAMP_DROP)
    resistor_marker(cell, balance_x, min(balance[1], gate_clamp[1]), gate_clamp[2], body_top + HEAD)
    rect(cell, MET1, gate_end[0] - 0.16, gate_end[1] - 0.16, clamp_end[0] + 0.16, gate_end[1] + 0.16)
    jumper(cell, gate_end[0], gate_end[1], TRACKS[1])
    jumper(cell, irail_end[0], irail_end[1], TRACKS[2])
    to_vfl(cell, vfl_end[0], vfl_end[1])
    track(cell, 1, sink[1], gate_end[0])

    # irail in from the bottom edge
    irail_x = gate_clamp[2] + 1.2
    riser(cell, irail_x, TRACKS[2], BUS[0] + RISER / 2)
    label(cell, MET2_LABEL, "irail", irail_x, BUS[0] + 0.3)

    # XDP in a well at vmid: drain and gate to irail, sources to vmid
    diode_well = irail_x + 1.0
    diode_x = diode_well + NWELL_OVER_PDIFF + TAP_WIDTH + 0.4
    diode = device(cell, diode_x, TOP, 30, LENGTH, 2, PSDM)
    rect(cell, MET1, diode[1] - STRAP / 2, TOP - 0.4, diode[1] + STRAP / 2, BAR)
    jumper(cell, diode[1], BAR, TRACKS[2])
    for centre in (diode[0], diode[2]):
        jumper(cell, centre, TOP - 0.4, TRACKS[0])
    diode_tap = diode_well + NWELL_OVER_PDIFF
    tap(cell, diode_tap, TOP - 15, diode_tap + TAP_WIDTH, TOP, NSDM)
    join(cell, diode_tap + TAP_WIDTH / 2, diode[0], TOP - 8)
    diode_right = diode[-1] + SD / 2 + NWELL_OVER_PDIFF
    rect(cell, NWELL, diode_well, TOP - 15 - NWELL_OVER_PDIFF, diode_right, TOP + NWELL_OVER_PDIFF)
    track(cell, 2, sense_gate, diode[1])

    # XDN in a p-well at vmid: drains and gate to vrefn, sources to vmid
    string, string_ptap, string_ntap, string_right = isolated_nmos(
        cell, diode_right + NWELL_TO_DNWELL + 0.1, 48, 1, 3)
    for centre in (string[1], string[3]):
        rect(cell, MET1, centre - STRAP / 2, TOP - 0.4, centre + STRAP / 2, BAR)
    for centre in (string[0], string[2]):
        jumper(cell, centre, TOP - 0.4, TRACKS[0])
    join(cell, string_ptap, string[0], TOP - 8)
    to_vh(cell, string_ntap, TOP - 2)
    jumper(cell, string[3], BAR, TRACKS[1])
    track(cell, 0, diode[0], string[2])
    label(cell, MET1_LABEL, "vrefn", string[3], TRACKS[1])

    # XMNF in a p-well at vfl: drain to source_supply, gate to vrefn
    source, source_ptap, source_ntap, source_right = isolated_nmos(
        cell, string_right + DNWELL_SPACE + 0.1, 12, 1, 1)
    source_gate = source[0] + (SD + 1) / 2
    gate_contact(cell, source_gate, BAR)
    to_vfl(cell, source[0], TOP - 0.4)
    jumper(cell, source[1], TOP - 0.4, TRACKS[0])
    jumper(cell, source_gate, BAR, TRACKS[1])
    join(cell, source_ptap, source[0], TOP - 6)
    to_vh(cell, source_ntap, TOP - 2)

    # XPT2 in a well at s1: drain and gate to vrefn
    upper_well = source_right + NWELL_TO_DNWELL + 0.1
    upper_tap = upper_well + NWELL_OVER_PDIFF
    upper_x = upper_tap + TAP_WIDTH + 0.4
    upper = device(cell, upper_x, TOP, 1, 1.5, 1, PSDM, bar=False)
    upper_gate = upper_x + SD + 0.75
    gate_contact(cell, upper_gate, BAR)
    rect(cell, MET1, upper_gate, BAR - 0.12, upper[1] + STRAP / 2, BAR + 0.16)
    rect(cell, MET1, upper[1] - STRAP / 2, TOP - 0.4, upper[1] + STRAP / 2, BAR)
    tap(cell, upper_tap, TOP - 3, upper_tap + TAP_WIDTH, TOP, NSDM)
    join(cell, upper_tap + TAP_WIDTH / 2, upper[0], TOP - 0.5)
    jumper(cell, upper_gate, BAR, TRACKS[1])
    jumper(cell, upper[0], TOP - 0.4, TRACKS[2])
    upper_right = upper[1] + SD / 2 + NWELL_OVER_PDIFF
    rect(cell, NWELL, upper_well, TOP - 3 - NWELL_OVER_PDIFF, upper_right, TOP + NWELL_OVER_PDIFF)
    track(cell, 1, string[3], upper_gate)

    # power-down clamp XCL2 to XCL6, one well each down a column, every other one mirrored
    column = upper_right + HV_NWELL_SPACE + 0.05
    links = []
    for index in range(5):
        y = TOP - 1.5 - index * CLAMP_PITCH
        drain, body, column_right = clamp_diode(cell, column, y, index % 2 == 1)
        links.append((drain, body, y))
    for (drain, _, y), (_, body, below) in zip(links, links[1:]):
        rect(cell, MET1, drain - STRAP / 2, below + 1.5, drain + STRAP / 2, y + 0.5)
    jumper(cell, links[0][1], TOP - 0.3, TRACKS[3])
    to_vfl(cell, links[-1][0], links[-1][2] + 0.5)

    # switch: XSC in a well at switch_gate, XSN under it in the substrate
    switch_well = column_right + HV_NWELL_SPACE + 0.05
    cascode_x = switch_well + NWELL_OVER_PDIFF
    cascode = device(cell, cascode_x, TOP, 2, LENGTH, 1, PSDM, bar=False)
    cascode_gate = cascode_x + SD + LENGTH / 2
    gate_contact(cell, cascode_gate, BAR)
    to_vfl(cell, cascode_gate, BAR)
    switch_tap = cascode[1] + SD / 2 + 0.4
    tap(cell, switch_tap, TOP - 2, switch_tap + TAP_WIDTH, TOP, NSDM)
    join(cell, cascode[1], switch_tap + TAP_WIDTH / 2, TOP - 1)
    jumper(cell, switch_tap + TAP_WIDTH / 2, TOP - 0.3, TRACKS[1])
    switch_right = switch_tap + TAP_WIDTH + NWELL_OVER_PDIFF
    rect(cell, NWELL, switch_well, TOP - 2 - NWELL_OVER_PDIFF, switch_right, TOP + NWELL_OVER_PDIFF)

    enable_top = TOP - 3.6
    enable = device(cell, cascode_x, enable_top, 2, LENGTH, 1, NSDM, bar=False)
    enable_gate = (cascode_gate + 0.1, enable_top + GATE_OFFSET)
    gate_contact(cell, *enable_gate)
    rect(cell, MET1, enable[0] - STRAP / 2, enable_top - 0.3, enable[0] + STRAP / 2, TOP - 1.7)
    enable_ptap = enable_top - 2 - PTAP_TO_NDIFF
    tap(cell, cascode_x, enable_ptap - TAP_WIDTH, cascode[1] + SD / 2, enable_ptap, PSDM)
    down(cell, enable[1], enable_top - 0.3)
    riser(cell, enable_gate[0], enable_gate[1], BUS[0] + RISER / 2)
    label(cell, MET2_LABEL, "rail_on", enable_gate[0], BUS[0] + 0.3)
    v5_x = switch_well - 1.0
    rect(cell, MET2, v5_x - 0.2, BUS[0], v5_x + 0.2, BUS[0] + 1.2)
    label(cell, MET2_LABEL, "v5", v5_x, BUS[0] + 0.3)

    # vh well: XSW, XPT1 and XCL1 along the top, XSL and XSD below, n-taps at both ends
    vh_well = switch_right + HV_NWELL_SPACE + 0.1
    left_ntap = vh_well + NWELL_OVER_PDIFF
    switch_x = left_ntap + TAP_WIDTH + 0.4
    switch = device(cell, switch_x, TOP, 10, LENGTH, 1, PSDM, bar=False)
    switch_gate = switch_x + SD + LENGTH / 2 - 0.3
    gate_contact(cell, switch_gate, BAR)
    jumper(cell, switch_gate, BAR, TRACKS[1])
    jumper(cell, switch[1], TOP - 0.4, TRACKS[0])
    track(cell, 0, source[1], switch[1])

    reference_x = switch[1] + SD / 2 + 0.5
    reference = device(cell, reference_x, TOP, 1, 8, 1, PSDM, bar=False)
    reference_gate = reference[1] - 0.6
    gate_contact(cell, reference_gate, BAR)
    rect(cell, MET1, reference_gate, BAR - 0.12, reference[1] + STRAP / 2, BAR + 0.16)
    rect(cell, MET1, reference[1] - STRAP / 2, TOP - 0.4, reference[1] + STRAP / 2, BAR)
    join(cell, switch[1], reference[0], TOP - 0.5)
    jumper(cell, reference_gate, BAR, TRACKS[2])
    track(cell, 2, upper[0], reference_gate)

    top_clamp_x = reference[1] + SD / 2 + 0.5
    top_clamp = device(cell, top_clamp_x, TOP, 1, 1, 1, PSDM, bar=False)
    rect(cell, PSDM, switch_x, TOP - 1 - IMPLANT, top_clamp_x, TOP + IMPLANT)
    top_clamp_gate = top_clamp_x + SD + 0.5
    gate_contact(cell, top_clamp_gate, BAR)
    rect(cell, MET1, top_clamp_gate, BAR - 0.12, top_clamp[1] + STRAP / 2, BAR + 0.16)
    rect(cell, MET1, top_clamp[1] - STRAP / 2, TOP - 0.4, top_clamp[1] + STRAP / 2, BAR)
    to_vh(cell, top_clamp[0], TOP - 0.4)
    jumper(cell, top_clamp_gate, BAR, TRACKS[3])
    track(cell, 3, links[0][1], top_clamp_gate)

    # XSL (gate at vfl) and XSD (a diode) from vh to switch_gate, 20 um long each
    load_top = TOP - 11.58
    load = device(cell, switch_x, load_top, 0.42, 20, 1, PSDM, bar=False)
    load_gate = top_clamp[1] + 1.5
    gate_contact(cell, load_gate, load_top + GATE_OFFSET)
    to_vfl(cell, load_gate, load_top + GATE_OFFSET)
    hold_top = load_top - 2
    hold = device(cell, switch_x, hold_top, 0.42, 20, 1, PSDM, bar=False)
    hold_gate = hold[1] - 0.6
    gate_contact(cell, hold_gate, hold_top + GATE_OFFSET)
    rect(cell, MET1, hold_gate, hold_top + GATE_OFFSET - 0.12, hold[1] + STRAP / 2, hold_top + GATE_OFFSET + 0.16)
    rect(cell, MET1, hold[1] - STRAP / 2, hold_top - 0.21, hold[1] + STRAP / 2, load_top - 0.21)
    jumper(cell, load[1], load_top - 0.21, TRACKS[1])
    track(cell, 1, switch_tap + TAP_WIDTH / 2, load[1])

    right_ntap = load[1] + SD / 2 + 0.4
    for tap_x in (left_ntap, right_ntap):
        tap(cell, tap_x, hold_top - 0.42, tap_x + TAP_WIDTH, TOP, NSDM)
        to_vh(cell, tap_x + TAP_WIDTH / 2, TOP - 0.3)
    for centre, y in ((switch[0], TOP - 5), (load[0], load_top - 0.21), (hold[0], hold_top - 0.21)):
        join(cell, left_ntap + TAP_WIDTH / 2, centre, y)
    vh_right = right_ntap + TAP_WIDTH + NWELL_OVER_PDIFF
    rect(cell, NWELL, vh_well, hold_top - 0.42 - NWELL_OVER_PDIFF, vh_right, TOP + NWELL_OVER_PDIFF)

    # vss along the bottom edge over one p-tap strip
    rect(cell, MET1, 0, BUS[0], enable[1] + 1, BUS[1])
    tap(cell, 0.5, BUS[0] + 0.4, enable[1] + 0.5, BUS[1] - 0.4, PSDM)

    # every device and well in the thick-oxide marker
    thick_oxide(cell)

    # ports
    label(cell, MET2_LABEL, "vfl", 2, (VFL_BAND[0] + VFL_BAND[1]) / 2)
    label(cell, MET3_LABEL, "vh", 2, VIA2_Y)
    label(cell, MET1_LABEL, "vss", 2, (BUS[0] + BUS[1]) / 2)
    return cell


if __name__ == "__main__":
    write_blocks(draw_floating_rail)
