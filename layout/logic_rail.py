#!/usr/bin/env python3
# Draws the logic rail into build/gds/logic_rail.gds
from shapes import *  # noqa: F403

COLUMNS, ROWS = 6, 4         # capacitor bank tiles
FINGER = 10                  # XMD and XMF
PASS_GAP = 1.5               # XMD's diffusion to XMF's
ROW_PITCH = 3.0              # substrate rows
SHEET = 1.0                  # met2 bus width


def pass_device(cell, x, y, fingers):
    """An NMOS of FINGER-tall fingers from (x, y), its gates joined by a poly bar along the top.

    Returns the strip centres, the met1 span of the strips and the bar's centre line.
    """
    bar_y = y + FINGER + GATE_OFFSET
    strips, span = mos(cell, x, y, fingers * FINGER, LENGTH, fingers, above=GATE_OFFSET + 0.135)
    right = strips[-1] + SD / 2
    rect(cell, POLY, x + SD, y + FINGER + POLY_ENDCAP, right - SD, bar_y + 0.135)
    rect(cell, NPC, x + SD, bar_y - CONTACT / 2 - NPC_ENCLOSURE, right - SD,
         bar_y + CONTACT / 2 + NPC_ENCLOSURE)
    rect(cell, LI, x + SD, bar_y - 0.125, right - SD, bar_y + 0.125)
    rect(cell, MET1, x + SD, bar_y - 0.16, right - SD, bar_y + 0.16)
    for finger in range(fingers):
        gate = x + SD + finger * (SD + LENGTH)
        for cut, space in ((LICON, LICON_SPACE), (MCON, MCON_SPACE)):
            for cut_x in cut_positions(gate + 0.08, gate + LENGTH - 0.08, CONTACT, space):
                rect(cell, cut, cut_x - CONTACT / 2, bar_y - CONTACT / 2, cut_x + CONTACT / 2,
                     bar_y + CONTACT / 2)
    return strips, span, bar_y


def row_device(cell, x, y, width, length, fingers, contacts):
    """A substrate NMOS of one row, its gates reaching up to the gate contacts at contacts' x.

    contacts lists, per finger, the x of its own gate contact, or is a single x
    for gates joined by a poly bar. Returns the strip centres and the contact line.
    """
    finger = width / fingers
    contact_y = y + finger + GATE_OFFSET
    strips, span = mos(cell, x, y, width, length, fingers, above=GATE_OFFSET + PAD_Y / 2)
    rect(cell, NSDM, x - IMPLANT, y - IMPLANT, strips[-1] + SD / 2 + IMPLANT, y + finger + IMPLANT)
    if isinstance(contacts, list):
        for contact_x in contacts:
            gate_contact(cell, contact_x, contact_y)
    else:
        rect(cell, POLY, x + SD, contact_y - PAD_Y / 2, strips[-1] - SD / 2, contact_y + PAD_Y / 2)
        gate_contact(cell, contacts, contact_y)
    return strips, span, contact_y


def draw_logic_rail(layout):
    cell = layout.create_cell("logic_rail")

    # decoupling: v5 on the gate spine at the left, vss on the body spine at the right
    bank = capacitor_bank(cell, 0, 0, COLUMNS, ROWS, "substrate")
    gate_spine, body_spine, bank_box = bank["gate"], bank["body"], bank["box"]
    base = bank_box[3] + 4

    # isolated p-well at v5 holding XMD and XMF, ringed at vdd5
    xmd_along = along(LENGTH, 10)
    xmf_along = along(LENGTH, 40)
    well_x = 1.0
    hole_x = well_x + DNWELL_HOLE
    hole_y = base + DNWELL_HOLE
    ptap_y = hole_y + PTAP_TO_NWELL
    diff_y = ptap_y + TAP_WIDTH + PTAP_TO_NDIFF
    xmd_x = hole_x + NDIFF_TO_NWELL + 0.2
    xmf_x = xmd_x + xmd_along + PASS_GAP
    hole_right = xmf_x + xmf_along + NDIFF_TO_NWELL + 0.2
    hole_top = diff_y + FINGER + GATE_OFFSET + 0.6
    well_right = hole_right + DNWELL_HOLE
    well_top = hole_top + DNWELL_HOLE
    isolated_well(cell, well_x, base, well_right, well_top)
    rect(cell, NSDM, xmd_x - IMPLANT, diff_y - IMPLANT, xmf_x + xmf_along + IMPLANT, diff_y + FINGER + IMPLANT)

    xmd, xmd_span, bar_y = pass_device(cell, xmd_x, diff_y, 10)
    xmf, xmf_span, _ = pass_device(cell, xmf_x, diff_y, 40)

    # v5: the well's own p-tap, every source strip down to it
    tap(cell, hole_x + PTAP_TO_NWELL, ptap_y, hole_right - PTAP_TO_NWELL, ptap_y + TAP_WIDTH, PSDM)
    for centre in xmd[0::2] + xmf[0::2]:
        rect(cell, MET1, centre - STRAP / 2, ptap_y + 0.1, centre + STRAP / 2, xmd_span[0])

    # vdd5: the ring's n-tap along the top, XMD's gate bar and drains, every drain on a met2 sheet
    ring_tap_y = well_top - DNWELL_HOLE + (DNWELL_HOLE + DNWELL_RING - TAP_WIDTH) / 2
    tap(cell, well_x + 0.5, ring_tap_y, well_right - 0.5, ring_tap_y + TAP_WIDTH, NSDM)
    rect(cell, MET1, xmd_x + SD, bar_y, xmd[-1] - SD / 2, ring_tap_y + 0.1)
    for centre in xmd[1::2]:
        rect(cell, MET1, centre - STRAP / 2, xmd_span[1] - 0.1, centre + STRAP / 2, bar_y)
    sheet_low, sheet_high = diff_y + 1, diff_y + FINGER - 1
    rect(cell, MET2, xmd_x, sheet_low, xmf[-1], sheet_high)
    for centre in xmd[1::2] + xmf[1::2]:
        for cut_y in cut_positions(sheet_low + 0.2, sheet_high - 0.2, VIA_PAD, 1.0):
            via(cell, centre, cut_y)
    label(cell, MET2_LABEL, "vdd5", xmf[20], (sheet_low + sheet_high) / 2)
    label(cell, MET1_LABEL, "vdd5", xmd[1], ring_tap_y + TAP_WIDTH / 2)

    # v5 on met2: the well's tap to the bank's gate spine at the left
    spine_x = (gate_spine[0] + gate_spine[2]) / 2
    v5_y = ptap_y + TAP_WIDTH / 2
    via(cell, hole_x + 0.6, v5_y)
    wire(cell, MET2, spine_x, v5_y, hole_x + 0.6, v5_y, 0.5)
    wire(cell, MET2, spine_x, gate_spine[3] - 0.5, spine_x, v5_y, 0.5)
    label(cell, MET1_LABEL, "v5", hole_x + 2, v5_y)

    # g on met2 from XMF's gate bar, level with the gate stack's top strip
    g_via = (xmf[-1] - 0.5, bar_y)
    via(cell, *g_via)

    # PMOS mirror in its own n-well at vh, clear of the deep n-well: strips h, vh, g, vh, gates below, tap above
    mirror_x = well_right + NWELL_TO_DNWELL + 0.1 + NWELL_OVER_PDIFF
    mirror_y = bar_y + 1.5
    mirror_gate_y = mirror_y - GATE_OFFSET
    mirror, mirror_span = mos(cell, mirror_x, mirror_y, 3, 2, 3, below=GATE_OFFSET + PAD_Y / 2)
    mirror_right = mirror[-1] + SD / 2
    mirror_top = mirror_y + 1
    rect(cell, POLY, mirror_x + SD, mirror_gate_y - PAD_Y / 2, mirror_right - SD, mirror_gate_y + PAD_Y / 2)
    gate_contact(cell, mirror[0], mirror_gate_y)
    rect(cell, PSDM, mirror_x - IMPLANT, mirror_y - IMPLANT, mirror_right + IMPLANT, mirror_top + IMPLANT)
    vh_tap_y = mirror_top + DIFF_TO_TAP
    tap(cell, mirror_x, vh_tap_y, mirror_right, vh_tap_y + TAP_WIDTH, NSDM)
    rect(cell, NWELL, mirror_x - NWELL_OVER_PDIFF, mirror_gate_y - PAD_Y / 2 - 0.2, mirror_right + NWELL_OVER_PDIFF,
         vh_tap_y + TAP_WIDTH + NWELL_OVER_PDIFF)
    for centre in (mirror[1], mirror[3]):
        rect(cell, MET1, centre - STRAP / 2, mirror_span[0], centre + STRAP / 2, vh_tap_y + 0.1)
    label(cell, MET1_LABEL, "vh", mirror[1], vh_tap_y + TAP_WIDTH / 2)
    rect(cell, MET1, mirror[2] - STRAP / 2, bar_y, mirror[2] + STRAP / 2, mirror_span[1])
    via(cell, mirror[2], bar_y)

    # substrate rows, right-justified on a vss p-tap column beside the bank's body spine
    column_x = body_spine[0] - 2.5
    rows_right = column_x - 0.6
    rows_y = bar_y - 4 * ROW_PITCH - 0.21
    top_row = rows_y + 4 * ROW_PITCH
    tap(cell, column_x, rows_y - 0.4, column_x + TAP_WIDTH, top_row + 1.4, PSDM)
    label(cell, MET1_LABEL, "vss", column_x + TAP_WIDTH / 2, rows_y + 2)

    def to_column(x, y):
        rect(cell, MET1, x - STRAP / 2, y - 0.15, column_x + 0.1, y + 0.15)

    def pairs(x):
        """Two rows of diode pairs from x; the link between them runs up the right end."""
        drawn = []
        for index in range(2):
            y = rows_y + index * ROW_PITCH
            contact_x = x + along(20, 2) - 0.8 if index == 1 else x + 0.8
            strips, span, contact_y = row_device(cell, x, y, 0.84, 20, 2, contact_x)
            tied = strips[2] if index == 1 else strips[0]
            rect(cell, MET1, tied - STRAP / 2, span[0], tied + STRAP / 2, contact_y + 0.16)
            rect(cell, MET1, min(tied, contact_x) - STRAP / 2, contact_y - 0.16,
                 max(tied, contact_x) + STRAP / 2, contact_y + 0.16)
            drawn.append((strips, span, contact_y))
        rect(cell, MET1, drawn[0][0][2] - STRAP / 2, drawn[0][1][0], drawn[0][0][2] + STRAP / 2, drawn[1][1][1])
        return drawn

    # bleed: two pairs, then the last pair in the third row, its gate on b2
    bleed_x = rows_right - along(20, 2)
    bleed = pairs(bleed_x)
    last, last_span, last_contact_y = row_device(cell, bleed_x, rows_y + 2 * ROW_PITCH, 0.84, 20, 2, bleed_x + 0.8)
    rect(cell, MET1, last[0] - STRAP / 2, bleed[1][1][0], last[0] + STRAP / 2, last_contact_y + 0.16)
    rect(cell, MET1, last[0] - STRAP / 2, last_contact_y - 0.16, bleed_x + 0.8, last_contact_y + 0.16)
    to_column(last[2], rows_y + 2 * ROW_PITCH + 0.21)

    # v5 on met2 from the well's tap to the top of the bleed
    wire(cell, MET2, hole_x + 0.6, v5_y, bleed[0][0][0], v5_y, 0.5)
    wire(cell, MET2, bleed[0][0][0], rows_y + 0.21, bleed[0][0][0], v5_y, 0.5)
    via(cell, bleed[0][0][0], rows_y + 0.21)

    # reference: two pairs from vdd5, then XR5 and its switch XRS in the third row
    reference_x = bleed_x - along(20, 2) - 3
    reference = pairs(reference_x)
    vdd5_y = rows_y + 5
    wire(cell, MET2, xmf[-1], vdd5_y, reference_x - 1.5, vdd5_y)
    rect(cell, MET2, xmf[-1] - 0.5, vdd5_y - 0.15, xmf[-1], sheet_high)
    # down the left of the block, because the pairs' left strips line up
    drop_x = reference_x - 1.5
    via(cell, drop_x, vdd5_y)
    rect(cell, MET1, drop_x - 0.15, rows_y + 0.06, drop_x + 0.15, vdd5_y)
    rect(cell, MET1, drop_x - 0.15, rows_y + 0.06, reference[0][0][0], rows_y + 0.36)
    diode_y = rows_y + 2 * ROW_PITCH
    diode_contact = reference_x + 0.8
    diode, diode_span, diode_contact_y = row_device(cell, reference_x, diode_y, 0.42, 20, 1, diode_contact)
    rect(cell, MET1, diode[0] - STRAP / 2, reference[1][1][0], diode[0] + STRAP / 2, diode_contact_y + 0.16)
    rect(cell, MET1, diode[0] - STRAP / 2, diode_contact_y - 0.16, diode_contact, diode_contact_y + 0.16)
    switch_x = diode[1] + SD / 2 + 1.0
    # the switches' gate contacts sit 0.1 right of centre, clear of the strip beside them
    gate_x = switch_x + SD + LENGTH / 2 + 0.1
    rs, rs_span, switch_contact_y = row_device(cell, switch_x, diode_y, 1, LENGTH, 1, gate_x)
    rect(cell, MET1, diode[1], diode_y + 0.06, rs[0], diode_y + 0.36)
    via(cell, rs[1], diode_y + 0.5)
    wire(cell, MET2, rs[1], diode_y + 0.5, column_x + TAP_WIDTH / 2, diode_y + 0.5)
    via(cell, column_x + TAP_WIDTH / 2, diode_y + 0.5)

    # XSW above XRS: h, hm, the gates joined on rail_on
    sw_y = rows_y + 3 * ROW_PITCH
    sw, sw_span, sw_contact_y = row_device(cell, switch_x, sw_y, 1, LENGTH, 1, gate_x)
    via(cell, gate_x, switch_contact_y)
    via(cell, gate_x, sw_contact_y)
    wire(cell, MET2, gate_x, switch_contact_y, gate_x, sw_contact_y)
    label(cell, MET1_LABEL, "rail_on", gate_x, sw_contact_y)

    # XMH: hm, vss, its gate on rg over met2
    sink_x = rows_right - along(20, 1)
    sink_contact = rows_right - 19.5
    sink, sink_span, sink_contact_y = row_device(cell, sink_x, sw_y, 0.42, 20, 1, sink_contact)
    to_column(sink[1], sw_y + 0.21)
    rect(cell, MET1, sw[1], sw_y + 0.06, sink[0], sw_y + 0.36)
    rg_y = diode_y - 1.0
    rect(cell, MET1, diode_contact - 0.15, diode_contact_y, diode_contact + 0.15, rg_y)
    via(cell, diode_contact, rg_y)
    wire(cell, MET2, diode_contact, rg_y, sink_contact, rg_y)
    via(cell, sink_contact, rg_y)
    rect(cell, MET1, sink_contact - 0.15, rg_y, sink_contact + 0.15, sink_contact_y)

    # h: XSW up to met2, across to the mirror, up its drain strip
    h_y = bar_y - 1.0
    rect(cell, MET1, sw[0] - STRAP / 2, sw_span[0], sw[0] + STRAP / 2, h_y)
    via(cell, sw[0], h_y)
    wire(cell, MET2, mirror[0], h_y, sw[0], h_y)
    via(cell, mirror[0], h_y)
    rect(cell, MET1, mirror[0] - STRAP / 2, h_y, mirror[0] + STRAP / 2, mirror_span[1])

    # gate stack XS1 to XS4: g, s1, s2, s3, vss, each gate tied to the strip on its left
    stack_x = rows_right - along(1.8, 4)
    stack_y = top_row
    contacts = [stack_x + SD + index * (SD + 1.8) + 0.9 for index in range(4)]
    stack, stack_span, stack_contact_y = row_device(cell, stack_x, stack_y, 1.68, 1.8, 4, contacts)
    for index in range(4):
        strip = stack[index]
        rect(cell, MET1, strip - STRAP / 2, stack_span[0], strip + STRAP / 2, stack_contact_y + 0.16)
        rect(cell, MET1, strip - STRAP / 2, stack_contact_y - 0.16, contacts[index], stack_contact_y + 0.16)
    to_column(stack[4], stack_y + 0.21)
    via(cell, stack[0], bar_y)
    wire(cell, MET2, g_via[0], bar_y, stack[0], bar_y)

    # vss: the column down to the bank's body spine
    body_x = (body_spine[0] + body_spine[2]) / 2
    via(cell, column_x + TAP_WIDTH / 2, rows_y)
    wire(cell, MET2, column_x + TAP_WIDTH / 2, rows_y, body_x, rows_y, 0.5)
    wire(cell, MET2, body_x, body_spine[3] - 0.5, body_x, rows_y, 0.5)

    # every device and well in the thick-oxide marker
    thick_oxide(cell)
    return cell


if __name__ == "__main__":
    write_blocks(draw_logic_rail)
