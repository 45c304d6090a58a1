#!/usr/bin/env python3
# Draws the logic rail into build/gds/logic_rail.gds
from shapes import (
    CONTACT, DIFF_TO_TAP, DNWELL_HOLE, DNWELL_RING, DNWELL_SPACE, GATE_OFFSET, GATE_REACH, HV_NWELL_SPACE,
    IMPLANT, LENGTH, LI, LICON, LICON_SPACE, MCON, MCON_SPACE, MET1, MET1_LABEL, MET2, MET2_LABEL,
    NDIFF_TO_NWELL, NPC, NPC_ENCLOSURE, NSDM, NWELL, NWELL_OVER_PDIFF, NWELL_TO_DNWELL, NWELL_TO_PTAP,
    PAD_Y, POLY, POLY_ENDCAP, PSDM, PTAP_TO_NDIFF, PTAP_TO_NWELL, SD, STRAP, TAP_WIDTH, VIA_PAD, along,
    capacitor_bank, cut_positions, gate_contact, isolated_well, label, mos, rect, tap, thick_oxide, via,
    wire, write_blocks,
)

COLUMNS, ROWS = 6, 2         # capacitor bank tiles
FINGER = 10                  # XMF and XMR
PASS_GAP = 1.5               # XMD's diffusion to XMF's
ROW_PITCH = 3.0              # bleed rows
DEVICE_GAP = 0.5             # substrate devices side by side
# Channel levels of met2 from the bottom, between the device row and the mirror. Nets that share a level
# do not overlap. The pitch is wide to keep coupling off gs, whose few fF slow the wake-up as h's and t's do.
TRACK_PITCH = 1.4
LEVELS = {"m": 0, "rail_on": 0, "g": 1, "v5": 1, "rail_off": 2, "gs": 3, "vh": 3}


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


def row_device(cell, x, y, width, length, fingers, contacts, implant=NSDM):
    """A MOS of one row, its gates reaching up to the gate contacts at contacts' x.

    contacts lists, per finger, the x of its own gate contact, or is a single x
    for gates joined by a poly bar. Returns the strip centres, their met1 span and the contact line.
    """
    finger = width / fingers
    contact_y = y + finger + GATE_OFFSET
    strips, span = mos(cell, x, y, width, length, fingers, above=GATE_OFFSET + PAD_Y / 2)
    rect(cell, implant, x - IMPLANT, y - IMPLANT, strips[-1] + SD / 2 + IMPLANT, y + finger + IMPLANT)
    if isinstance(contacts, list):
        for contact_x in contacts:
            gate_contact(cell, contact_x, contact_y)
    else:
        rect(cell, POLY, x + SD, contact_y - PAD_Y / 2, strips[-1] - SD / 2, contact_y + PAD_Y / 2)
        gate_contact(cell, contacts, contact_y)
    return strips, span, contact_y


def diode(cell, strip, span, contact_x, contact_y):
    """met1 from a strip up to its gate contact."""
    rect(cell, MET1, strip - STRAP / 2, span[0], strip + STRAP / 2, contact_y + 0.16)
    rect(cell, MET1, min(strip, contact_x) - STRAP / 2, contact_y - 0.16, max(strip, contact_x) + STRAP / 2,
         contact_y + 0.16)


def draw_logic_rail(layout):
    cell = layout.create_cell("logic_rail")

    # decoupling: v5 on the gate spine at the left, vss on the body spine at the right
    bank = capacitor_bank(cell, 0, 0, COLUMNS, ROWS, "substrate")
    gate_spine, body_spine, bank_box = bank["gate"], bank["body"], bank["box"]
    base = bank_box[3] + 2

    # isolated p-well at v5 holding XMD and XMF, ringed at vdd5
    xmd_along = along(4, 1)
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

    xmd, xmd_span, xmd_contact_y = row_device(cell, xmd_x, diff_y, 2, 4, 1, [xmd_x + SD + 2])
    xmf, xmf_span, bar_y = pass_device(cell, xmf_x, diff_y, 40)

    # v5: the well's own p-tap, every source strip down to it
    tap(cell, hole_x + PTAP_TO_NWELL, ptap_y, hole_right - PTAP_TO_NWELL, ptap_y + TAP_WIDTH, PSDM)
    rect(cell, MET1, xmd[0] - STRAP / 2, ptap_y + 0.1, xmd[0] + STRAP / 2, xmd_span[0])
    for centre in xmf[0::2]:
        rect(cell, MET1, centre - STRAP / 2, ptap_y + 0.1, centre + STRAP / 2, xmf_span[0])

    # vdd5: the ring's n-tap along the top, XMD's gate and drain up to it, XMF's drains on a met2 sheet
    ring_tap_y = well_top - DNWELL_HOLE + (DNWELL_HOLE + DNWELL_RING - TAP_WIDTH) / 2
    tap(cell, well_x + 0.5, ring_tap_y, well_right - 0.5, ring_tap_y + TAP_WIDTH, NSDM)
    diode(cell, xmd[1], xmd_span, xmd_x + SD + 2, xmd_contact_y)
    rect(cell, MET1, xmd[1] - STRAP / 2, xmd_contact_y, xmd[1] + STRAP / 2, ring_tap_y + 0.1)
    sheet_low, sheet_high = diff_y + 1, diff_y + FINGER - 1
    rect(cell, MET2, xmd[1] - VIA_PAD / 2, sheet_low, xmf[-1], sheet_high)
    for centre in xmd[1:] + xmf[1::2]:
        for cut_y in cut_positions(sheet_low + 0.2, sheet_high - 0.2, VIA_PAD, 1.0):
            via(cell, centre, cut_y)
    label(cell, MET2_LABEL, "vdd5", xmf[20], (sheet_low + sheet_high) / 2)
    label(cell, MET1_LABEL, "vdd5", xmd[1], ring_tap_y + TAP_WIDTH / 2)

    # v5 on met2 in the gap above the bank: the bank's gate spine to the well's tap, on to the bleed
    # The wire runs below the wells rather than under their taps, so that none of it lies under t's.
    spine_x = (gate_spine[0] + gate_spine[2]) / 2
    v5_y = ptap_y + TAP_WIDTH / 2
    bus_y = base - 1
    via(cell, hole_x + 0.6, v5_y)
    wire(cell, MET2, hole_x + 0.6, bus_y, hole_x + 0.6, v5_y, 0.5)
    wire(cell, MET2, spine_x, bus_y, hole_x + 0.6, bus_y, 0.5)
    wire(cell, MET2, spine_x, gate_spine[3] - 0.5, spine_x, bus_y, 0.5)
    label(cell, MET1_LABEL, "v5", hole_x + 2, v5_y)

    # replica XMR in an isolated p-well at t beside XMF, fingers alike, ring at vdd5
    replica_x = well_right + DNWELL_SPACE + 0.1
    replica_hole = replica_x + DNWELL_HOLE
    xmr_x = replica_hole + NDIFF_TO_NWELL + 0.2
    replica_hole_right = xmr_x + along(LENGTH, 8) + NDIFF_TO_NWELL + 0.2
    replica_right = replica_hole_right + DNWELL_HOLE
    isolated_well(cell, replica_x, base, replica_right, well_top)
    rect(cell, NSDM, xmr_x - IMPLANT, diff_y - IMPLANT, xmr_x + along(LENGTH, 8) + IMPLANT,
         diff_y + FINGER + IMPLANT)
    xmr, xmr_span, _ = pass_device(cell, xmr_x, diff_y, 8)
    tap(cell, replica_hole + PTAP_TO_NWELL, ptap_y, replica_hole_right - PTAP_TO_NWELL, ptap_y + TAP_WIDTH, PSDM)
    for centre in xmr[0::2]:
        rect(cell, MET1, centre - STRAP / 2, ptap_y + 0.1, centre + STRAP / 2, xmr_span[0])
    for centre in xmr[1::2]:
        rect(cell, MET1, centre - STRAP / 2, xmr_span[1] - 0.1, centre + STRAP / 2, bar_y)
    tap(cell, replica_x + 0.5, ring_tap_y, replica_right - 0.5, ring_tap_y + TAP_WIDTH, NSDM)
    rect(cell, MET1, well_right - 0.5, ring_tap_y, replica_x + 0.5, ring_tap_y + TAP_WIDTH)

    # channel tracks, with the mirror above them
    rows_y = diff_y
    track = {net: rows_y + 4.65 + level * TRACK_PITCH for net, level in LEVELS.items()}
    channel_x = replica_right + DNWELL_RING + 0.8

    def stub(x, y, net):
        """met1 from y to the net's track, via1 there."""
        rect(cell, MET1, x - STRAP / 2, min(y, track[net]), x + STRAP / 2, max(y, track[net]))
        via(cell, x, track[net])

    def run(net, *xs):
        wire(cell, MET2, min(xs), track[net], max(xs), track[net])

    # g and m from the bars over the p-well rings, down into the channel left of the n-wells
    g_x, m_x = channel_x + 1.5, channel_x
    g_over = bar_y + 0.62
    via(cell, xmf[-1] - 0.5, bar_y)
    wire(cell, MET2, xmf[-1] - 0.5, bar_y, xmf[-1] - 0.5, g_over)
    wire(cell, MET2, xmf[-1] - 0.5, g_over, g_x, g_over)
    wire(cell, MET2, g_x, g_over, g_x, track["g"])
    via(cell, xmr[-1] - 0.5, bar_y)
    wire(cell, MET2, xmr[-1] - 0.5, bar_y, m_x, bar_y)
    wire(cell, MET2, m_x, bar_y, m_x, track["m"])

    # device row: high-voltage wells, then substrate NMOS whose sources go down to vss p-taps
    vss_tap = (rows_y - 0.75 - TAP_WIDTH, rows_y - 0.75)

    def to_vss(x):
        rect(cell, MET1, x - STRAP / 2, vss_tap[0] + 0.1, x + STRAP / 2, rows_y + 0.3)

    def vss_strip(x1, x2, drop):
        """A vss p-tap under the row from x1 to x2, down to the bank's top tap at drop."""
        tap(cell, x1, vss_tap[0], x2, vss_tap[1], PSDM)
        rect(cell, MET1, drop - STRAP / 2, bank_box[3] - 0.2, drop + STRAP / 2, vss_tap[1])

    def join(x1, x2, y):
        rect(cell, MET1, min(x1, x2) - STRAP / 2, y - 0.15, max(x1, x2) + STRAP / 2, y + 0.15)

    # XSW and XPT1 on one diffusion in a well at t, its n-tap down to the t link from XMR's p-well
    t_well = replica_right + NWELL_TO_DNWELL + 0.1
    t_tap = t_well + NWELL_OVER_PDIFF
    switch_x = t_tap + TAP_WIDTH + DIFF_TO_TAP
    xsw, _, row_contact_y = row_device(cell, switch_x, rows_y, 1, LENGTH, 1, [switch_x + SD + LENGTH / 2], PSDM)
    xpt1_x = switch_x + along(LENGTH, 1) - SD
    xpt1, xpt1_span, _ = row_device(cell, xpt1_x, rows_y, 1, 10, 1, xpt1_x + along(10, 1) - 0.8, PSDM)
    diode(cell, xpt1[1], xpt1_span, xpt1_x + along(10, 1) - 0.8, row_contact_y)
    tap(cell, t_tap, ptap_y, t_tap + TAP_WIDTH, rows_y + 1, NSDM)
    join(t_tap + TAP_WIDTH / 2, xsw[0], rows_y + 0.5)
    rect(cell, MET1, replica_hole_right - PTAP_TO_NWELL - 0.1, ptap_y, t_tap + TAP_WIDTH, ptap_y + TAP_WIDTH)
    t_right = xpt1[1] + SD / 2 + NWELL_OVER_PDIFF
    rect(cell, NWELL, t_well, ptap_y - NWELL_OVER_PDIFF, t_tap + TAP_WIDTH + NWELL_OVER_PDIFF, rows_y)
    rect(cell, NWELL, t_well, rows_y - NWELL_OVER_PDIFF, t_right, rows_y + 1 + NWELL_OVER_PDIFF)
    stub(switch_x + SD + LENGTH / 2, row_contact_y, "rail_off")

    # XPT2 in a well at r1
    r1_well = t_right + HV_NWELL_SPACE + 0.05
    r1_tap = r1_well + NWELL_OVER_PDIFF
    xpt2_x = r1_tap + TAP_WIDTH + DIFF_TO_TAP
    xpt2, xpt2_span, _ = row_device(cell, xpt2_x, rows_y, 1, 10, 1, xpt2_x + along(10, 1) - 0.8, PSDM)
    diode(cell, xpt2[1], xpt2_span, xpt2_x + along(10, 1) - 0.8, row_contact_y)
    tap(cell, r1_tap, rows_y, r1_tap + TAP_WIDTH, rows_y + 1, NSDM)
    join(xpt1[1], xpt2[0], rows_y + 0.5)
    r1_right = xpt2[1] + SD / 2 + NWELL_OVER_PDIFF
    rect(cell, NWELL, r1_well, rows_y - NWELL_OVER_PDIFF, r1_right, rows_y + 1 + NWELL_OVER_PDIFF)

    # XDN, and XNS beside it on a poly bar at r2
    substrate_x = r1_right + NDIFF_TO_NWELL + 0.2
    xdn, xdn_span, _ = row_device(cell, substrate_x, rows_y, 1, 4, 1, substrate_x + 0.8)
    diode(cell, xdn[0], xdn_span, substrate_x + 0.8, row_contact_y)
    join(xpt2[1], xdn[0], rows_y + 0.5)
    to_vss(xdn[1])
    xns_x = xdn[-1] + SD / 2 + DEVICE_GAP
    xns, _ = mos(cell, xns_x, rows_y, 0.42, 8, 1)
    rect(cell, POLY, substrate_x + SD, row_contact_y - PAD_Y / 2, xns_x + SD + 1, row_contact_y + PAD_Y / 2)
    rect(cell, POLY, xns_x + SD, rows_y + 0.42, xns_x + SD + 1, row_contact_y)
    to_vss(xns[0])
    stub(xns[1], rows_y + 0.2, "g")

    # XGR and XGS on one bar at rail_off
    rest_x = xns[-1] + SD / 2 + DEVICE_GAP
    rest, _, rest_contact_y = row_device(cell, rest_x, rows_y, 0.84, LENGTH, 2, rest_x + along(LENGTH, 1) - SD / 2)
    stub(rest[0], rows_y + 0.2, "g")
    stub(rest[1], rest_contact_y, "rail_off")
    stub(rest[2], rows_y + 0.2, "gs")
    to_vss(rest[1])

    # XRB and XBF side by side on one poly bar at gs
    xrb_x = rest[-1] + SD / 2 + DEVICE_GAP
    xrb, xrb_span, bar_gs_y = row_device(cell, xrb_x, rows_y, 20, LENGTH, 5, xrb_x + SD / 2)
    xbf_x = xrb[-1] + SD / 2 + DEVICE_GAP
    xbf, _, _ = row_device(cell, xbf_x, rows_y, 4, LENGTH, 1, [])
    rect(cell, POLY, xrb[-1] - SD / 2, bar_gs_y - PAD_Y / 2, xbf_x + SD + LENGTH, bar_gs_y + PAD_Y / 2)
    for centre in xrb[0::2]:
        rect(cell, MET1, centre - STRAP / 2, rows_y - 0.45, centre + STRAP / 2, xrb_span[0])
    join(xrb[0], xrb[4], rows_y - 0.3)
    stub(xrb[0], xrb_span[1], "gs")
    for centre in xrb[1::2]:
        stub(centre, xrb_span[1], "m")
    stub(xbf[0], rows_y + 3, "vh")
    stub(xbf[1], rows_y + 3, "g")

    # XIN
    xin_x = xbf[-1] + SD / 2 + DEVICE_GAP
    xin, _, xin_contact_y = row_device(cell, xin_x, rows_y, 0.42, 4, 1, [xin_x + SD + 2])
    stub(xin_x + SD + 2, xin_contact_y, "rail_on")
    stub(xin[1], rows_y + 0.2, "rail_off")
    to_vss(xin[0])
    rect(cell, NSDM, substrate_x - IMPLANT, rows_y - IMPLANT, xin[-1] + SD / 2 + IMPLANT, rows_y + 4 + IMPLANT)
    vss_strip(r1_right + NWELL_TO_PTAP + 0.05, xin[0] + 0.3, xdn[1])

    # mirror in a well at vh above the channel, one diffusion: XPH2's four fingers, then XPH1's at the
    # right end, gates on one bar at h. XPH2's second drain sits straight over XRB's first.
    mirror_length = 6
    pitch = SD + mirror_length
    mirror_y = track["gs"] + 1.1
    mirror_gate_y = mirror_y - GATE_OFFSET
    mirror_x = xrb[0] - SD / 2 - 3 * pitch
    mirror, mirror_span = mos(cell, mirror_x, mirror_y, 5, mirror_length, 5, below=GATE_REACH)
    mirror_right = mirror[-1] + SD / 2
    rect(cell, POLY, mirror_x + SD, mirror_gate_y - PAD_Y / 2, mirror_right - SD, mirror_gate_y + PAD_Y / 2)
    rect(cell, PSDM, mirror_x - IMPLANT, mirror_y - IMPLANT, mirror_right + IMPLANT, mirror_y + 1 + IMPLANT)
    vh_tap_y = mirror_y + 1 + DIFF_TO_TAP
    tap(cell, mirror_x, vh_tap_y, mirror_right, vh_tap_y + TAP_WIDTH, NSDM)
    rect(cell, NWELL, mirror_x - NWELL_OVER_PDIFF, mirror_gate_y - PAD_Y / 2 - 0.2,
         mirror_right + NWELL_OVER_PDIFF, vh_tap_y + TAP_WIDTH + NWELL_OVER_PDIFF)
    for centre in mirror[0:5:2]:
        rect(cell, MET1, centre - STRAP / 2, mirror_span[0], centre + STRAP / 2, vh_tap_y + 0.1)
    label(cell, MET1_LABEL, "vh", mirror[2], vh_tap_y + TAP_WIDTH / 2)
    gate_contact(cell, mirror[5], mirror_gate_y)
    stub(mirror[1], mirror_span[1], "gs")
    rect(cell, MET1, xrb[0] - STRAP / 2, track["gs"], xrb[0] + STRAP / 2, mirror_span[1])
    stub(mirror[4], mirror_span[1], "vh")

    # XCS from ibias to h just right of the well, strapped to XPH1's drain so that h needs no riser
    # through the channel, its gate on v5
    xcs_x = mirror_right + NWELL_OVER_PDIFF + NDIFF_TO_NWELL + 0.2
    xcs, _ = mos(cell, xcs_x, mirror_y, 1, 1, 1, below=GATE_REACH)
    rect(cell, NSDM, xcs_x - IMPLANT, mirror_y - IMPLANT, xcs[-1] + SD / 2 + IMPLANT, mirror_y + 1 + IMPLANT)
    gate_contact(cell, xcs_x + SD + 0.5, mirror_gate_y)
    stub(xcs_x + SD + 0.5, mirror_gate_y, "v5")
    rect(cell, MET1, mirror[5] - STRAP / 2, mirror_gate_y, mirror[5] + STRAP / 2, mirror_span[1])
    join(mirror[5], xcs[0], mirror_y + 0.5)
    label(cell, MET1_LABEL, "ibias", xcs[1], mirror_y + 0.5)

    # XIP in a well at v5 with its n-tap down to the v5 wire
    v5_well = xin[-1] + SD / 2 + NDIFF_TO_NWELL + 0.1
    v5_tap = v5_well + NWELL_OVER_PDIFF
    xip_x = v5_tap + TAP_WIDTH + DIFF_TO_TAP
    # the gate contact sits 0.1 left of centre, clear of the drain beside it
    xip, _, _ = row_device(cell, xip_x, rows_y, 0.42, LENGTH, 1, [xip_x + SD + LENGTH / 2 - 0.1], PSDM)
    stub(xip_x + SD + LENGTH / 2 - 0.1, xin_contact_y, "rail_on")
    stub(xip[1], rows_y + 0.2, "rail_off")
    tap(cell, v5_tap, ptap_y, v5_tap + TAP_WIDTH, rows_y + 0.42, NSDM)
    join(v5_tap + TAP_WIDTH / 2, xip[0], rows_y + 0.21)
    stub(v5_tap + TAP_WIDTH / 2, rows_y + 0.21, "v5")
    via(cell, v5_tap + TAP_WIDTH / 2, v5_y)
    wire(cell, MET2, v5_tap + TAP_WIDTH / 2, bus_y, v5_tap + TAP_WIDTH / 2, v5_y, 0.5)
    v5_right = xip[1] + SD / 2 + NWELL_OVER_PDIFF
    rect(cell, NWELL, v5_well, ptap_y - NWELL_OVER_PDIFF, v5_right, rows_y + 0.42 + NWELL_OVER_PDIFF)
    label(cell, MET2_LABEL, "rail_on", xip_x, track["rail_on"])

    # channel runs
    run("m", m_x, *xrb[1::2])
    run("rail_on", xin_x + SD + 2, xip_x + SD + LENGTH / 2 - 0.1)
    run("v5", v5_tap + TAP_WIDTH / 2, xcs_x + SD + 0.5)
    run("g", g_x, xns[1], rest[0], xbf[1])
    run("rail_off", switch_x + SD + LENGTH / 2, rest[1], xin[1], xip[1])
    run("gs", mirror[1], rest[2], xrb[0])
    run("vh", xbf[0], mirror[4])

    # bleed: two rows of diode pairs, then the last pair in the third row, its gate on b2
    column_x = body_spine[0] - 2.5
    rows_right = column_x - 0.6
    tap(cell, column_x, rows_y - 0.4, column_x + TAP_WIDTH, rows_y + 2 * ROW_PITCH + 1.4, PSDM)
    rect(cell, MET1, column_x, bank_box[3] - 0.2, column_x + TAP_WIDTH, rows_y - 0.4)
    label(cell, MET1_LABEL, "vss", column_x + TAP_WIDTH / 2, rows_y + 2)
    bleed_x = rows_right - along(20, 2)
    # each row's gate on the strip shared with the row below
    for index, tied in enumerate((0, 2, 0)):
        y = rows_y + index * ROW_PITCH
        contact_x = bleed_x + 0.8 if tied == 0 else bleed_x + along(20, 2) - 0.8
        strips, span, contact_y = row_device(cell, bleed_x, y, 0.84, 20, 2, contact_x)
        diode(cell, strips[tied], span, contact_x, contact_y)
        if index:
            rect(cell, MET1, strips[tied] - STRAP / 2, below[0], strips[tied] + STRAP / 2, span[1])
        below = span
    rect(cell, MET1, strips[2] - STRAP / 2, rows_y + 2 * ROW_PITCH + 0.06, column_x + 0.1,
         rows_y + 2 * ROW_PITCH + 0.36)

    # v5 on to the top of the bleed
    wire(cell, MET2, hole_x + 0.6, bus_y, bleed_x + SD / 2, bus_y, 0.5)
    wire(cell, MET2, bleed_x + SD / 2, rows_y + 0.21, bleed_x + SD / 2, bus_y, 0.5)
    via(cell, bleed_x + SD / 2, rows_y + 0.21)

    # every device and well in the thick-oxide marker
    thick_oxide(cell)
    return cell


if __name__ == "__main__":
    write_blocks(draw_logic_rail)
