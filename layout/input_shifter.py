#!/usr/bin/env python3
# Draws the input shifter into build/gds/input_shifter.gds
from shapes import (GATE_REACH, HVI, HV_NWELL_SPACE, IMPLANT, MET1, MET1_LABEL, MET2,
                    MET2_LABEL, NSDM, NWELL, NWELL_OVER_PDIFF, PAD_X, POLY, POLY_ENDCAP, PSDM, SD, STRAP,
                    along, gate_contact, label, mos, rect, tap, via, wire, write_blocks)

# rows: NMOS tops at 0, PMOS bottoms at GAP, x and xb on two met2 tracks in the gap
GAP = 1.5
LOWER, UPPER = 0.45, 1.05    # track centres
GATE_Y = -4.33               # gate contacts of XMN1 and XMN2, under their fingers
IN_Y = -4.93                 # in on met2 under the NMOS row
INB_Y = -3.7                 # inb on met2 over the NMOS row
VSS = (-5.7, -4.7)           # met1 straps
V5 = (5.8, 6.8)
VDD = (3.8, 4.8)

# columns from the axis outward, both halves alike
CENTRE = 1.75                # XMN1 and XMN2 on one diffusion across the axis
LATCH = 2.15                 # XMP1 over XMNQ, XMP2 over XMNP
BUFFER = 4.15                # XMPO over XMNO, XMPB over XMNB
CAPACITOR = 5.65             # XCX, right half only
LOW_VOLTAGE = -8.71          # XMPI over XMNI, outside hvi


def half_device(cell, side, inner, top, width, length, fingers, **reach):
    """A MOS whose diffusion starts inner um from the axis on side (+1 or -1), its top at top.

    Returns the strip centres from the inner end outward.
    """
    span = along(length, fingers)
    finger = width / fingers
    x = inner if side > 0 else -(inner + span)
    strips, _ = mos(cell, x, top - finger, width, length, fingers, **reach)
    return strips if side > 0 else strips[::-1]


def inverter_column(cell, side, inner, nmos, pmos, contact_y):
    """An NMOS under the gap and a PMOS over it on one gate, its contact over the inner strips.

    nmos and pmos are (width, length); one finger each, sources on the inner side. Returns the NMOS
    and PMOS drain centres and the gate contact's x.
    """
    nmos_strips = half_device(cell, side, inner, 0, nmos[0], nmos[1], 1)
    pmos_strips = half_device(cell, side, inner, GAP + pmos[0], pmos[0], pmos[1], 1)
    contact_x = side * (inner + SD / 2)
    gate_end = side * (inner + SD + max(nmos[1], pmos[1]))
    rect(cell, POLY, contact_x - side * PAD_X / 2, POLY_ENDCAP, gate_end, GAP - POLY_ENDCAP)
    gate_contact(cell, contact_x, contact_y)
    via(cell, contact_x, contact_y)

    # sources out to the rails
    rect(cell, MET1, nmos_strips[0] - STRAP / 2, VSS[1] - 0.1, nmos_strips[0] + STRAP / 2, -0.3)
    rect(cell, MET1, pmos_strips[0] - STRAP / 2, GAP + 0.3, pmos_strips[0] + STRAP / 2, V5[0] + 0.1)
    return nmos_strips[1], pmos_strips[1], contact_x


def drain(cell, x, y1, y2, track=None):
    """A drain strap from y1 to y2, with a via onto the track at track's height."""
    rect(cell, MET1, x - STRAP / 2, min(y1, y2), x + STRAP / 2, max(y1, y2))
    if track is not None:
        via(cell, x, track)


def draw_input_shifter(layout):
    cell = layout.create_cell("input_shifter")

    # pull-downs XMN1 (in) and XMN2 (inb) on one diffusion, sources shared at the axis and both ends
    pulldown, _ = mos(cell, -CENTRE, -4, 16, 0.5, 4, below=GATE_REACH)
    for side in (-1, 1):
        rect(cell, POLY, side * 0.15, GATE_Y - 0.135, side * 1.45, GATE_Y + 0.135)
        gate_contact(cell, side * 0.8, GATE_Y)
        via(cell, side * 0.8, GATE_Y)
    for centre in pulldown[0::2]:
        rect(cell, MET1, centre - STRAP / 2, VSS[1] - 0.1, centre + STRAP / 2, -3.7)
    xb_drain, x_drain = pulldown[1], pulldown[3]
    drain(cell, xb_drain, -0.3, LOWER, LOWER)
    drain(cell, x_drain, -0.3, LOWER, LOWER)

    # latch loads over their holding pull-downs: XMP1 over XMNQ (x to xb), XMP2 over XMNP (xb to x)
    xb_nmos, xb_pmos, x_gate = inverter_column(cell, -1, LATCH, (2, 0.5), (1, 0.5), UPPER)
    x_nmos, x_pmos, xb_gate = inverter_column(cell, 1, LATCH, (4, 0.5), (1, 1), UPPER)
    drain(cell, xb_nmos, -0.3, GAP + 0.3, LOWER)
    drain(cell, x_nmos, -0.3, LOWER, LOWER)
    drain(cell, x_pmos, LOWER, GAP + 0.3, LOWER)

    # output buffers: XMPO and XMNO from xb to out, XMPB and XMNB from x to outb
    out_x, _, _ = inverter_column(cell, -1, BUFFER, (2, 0.5), (4, 0.5), LOWER)
    outb_x, _, _ = inverter_column(cell, 1, BUFFER, (2, 0.5), (4, 0.5), LOWER)
    for x in (out_x, outb_x):
        drain(cell, x, -0.3, GAP + 3.7)
        via(cell, x, GAP + 3.5)
        wire(cell, MET2, x, GAP + 3.5, x, V5[1] - 0.15)

    # preset capacitor XCX on x, beside the outb buffer
    capacitor = half_device(cell, 1, CAPACITOR, 0, 3, 3, 1, above=LOWER + 0.135)
    capacitor_gate = CAPACITOR + SD + 1.5
    gate_contact(cell, capacitor_gate, LOWER)
    via(cell, capacitor_gate, LOWER)
    for centre in capacitor:
        rect(cell, MET1, centre - STRAP / 2, VSS[1] - 0.1, centre + STRAP / 2, -0.3)

    # Cross-coupling: each half carries its own drain net on the lower track and the other half's net
    # on the upper one. xb changes tracks in met2 at the axis; x does it in met1 beside it.
    wire(cell, MET2, -BUFFER - SD / 2, LOWER, -0.2, LOWER)
    wire(cell, MET2, -0.2, LOWER, -0.2, UPPER)
    wire(cell, MET2, -0.2, UPPER, xb_gate, UPPER)
    wire(cell, MET2, x_gate, UPPER, -0.7, UPPER)
    via(cell, -0.7, UPPER)
    wire(cell, MET1, -0.7, UPPER, 0.2, UPPER)
    wire(cell, MET1, 0.2, UPPER, 0.2, LOWER)
    wire(cell, MET1, 0.2, LOWER, x_drain, LOWER)
    wire(cell, MET2, x_drain, LOWER, capacitor_gate, LOWER)

    # input inverter XMPI and XMNI, thin oxide, in its own well at vdd
    inverter_left = LOW_VOLTAGE
    inverter_right = inverter_left + along(0.15, 1)
    low_nmos, _ = mos(cell, inverter_left, -1, 1, 0.15, 1)
    low_pmos, _ = mos(cell, inverter_left, GAP, 2, 0.15, 1)
    rect(cell, NSDM, inverter_left - IMPLANT, -1 - IMPLANT, inverter_right + IMPLANT, IMPLANT)
    rect(cell, PSDM, inverter_left - IMPLANT, GAP - IMPLANT, inverter_right + IMPLANT, GAP + 2 + IMPLANT)
    in_x = inverter_left - 0.1
    rect(cell, POLY, in_x - PAD_X / 2, POLY_ENDCAP, inverter_left + SD + 0.15, GAP - POLY_ENDCAP)
    gate_contact(cell, in_x, UPPER)
    via(cell, in_x, UPPER)
    rect(cell, MET1, low_nmos[0] - STRAP / 2, VSS[1] - 0.1, low_nmos[0] + STRAP / 2, -0.3)
    rect(cell, MET1, low_pmos[0] - STRAP / 2, GAP + 0.3, low_pmos[0] + STRAP / 2, VDD[0] + 0.1)
    drain(cell, low_nmos[1], -0.3, GAP + 0.3, LOWER)
    well_left = inverter_left - NWELL_OVER_PDIFF
    well_right = inverter_right + NWELL_OVER_PDIFF
    tap(cell, inverter_left, VDD[0], inverter_right, VDD[1], NSDM)
    rect(cell, MET1, well_left, VDD[0], inverter_right, VDD[1])
    rect(cell, NWELL, well_left, GAP - NWELL_OVER_PDIFF, well_right, VDD[1] + NWELL_OVER_PDIFF)

    # in: from the left edge to the inverter's gate, under the NMOS row to XMN1's gate
    wire(cell, MET2, well_left + 0.15, UPPER, in_x, UPPER)
    wire(cell, MET2, in_x, UPPER, in_x, IN_Y)
    wire(cell, MET2, in_x, IN_Y, -0.8, IN_Y)
    wire(cell, MET2, -0.8, IN_Y, -0.8, GATE_Y)

    # inb: over the NMOS row to XMN2's gate
    wire(cell, MET2, low_nmos[1], LOWER, low_nmos[1], INB_Y)
    wire(cell, MET2, low_nmos[1], INB_Y, 0.8, INB_Y)
    wire(cell, MET2, 0.8, INB_Y, 0.8, GATE_Y)

    # v5 well over the PMOS row, its n-tap and strap along the top
    buffer_end = BUFFER + along(0.5, 1)
    tap(cell, -buffer_end, V5[0], buffer_end, V5[1], NSDM)
    rect(cell, NWELL, -buffer_end - NWELL_OVER_PDIFF, GAP - NWELL_OVER_PDIFF, buffer_end + NWELL_OVER_PDIFF,
         V5[1] + NWELL_OVER_PDIFF)
    # Magic wants 2 um from the thin inverter's well to this one (nwell.8).
    assert well_right + HV_NWELL_SPACE <= -buffer_end - NWELL_OVER_PDIFF

    # vss: one p-tap under the thick-oxide devices and one under XMNI, a single strap
    right = CAPACITOR + along(3, 1) + 0.2
    hvi_left = -buffer_end - NWELL_OVER_PDIFF - 0.12
    tap(cell, hvi_left + 0.2, VSS[0] + 0.1, right - 0.2, VSS[1] - 0.1, PSDM)
    tap(cell, inverter_left - 0.1, VSS[0] + 0.1, inverter_right + 0.5, VSS[1] - 0.1, PSDM)
    rect(cell, MET1, well_left, VSS[0], right, VSS[1])
    rect(cell, MET1, -buffer_end, V5[0], buffer_end, V5[1])

    # implants of both thick-oxide rows
    rect(cell, NSDM, -buffer_end - IMPLANT, -4 - IMPLANT, right - 0.2 + IMPLANT, IMPLANT)
    rect(cell, PSDM, -buffer_end - IMPLANT, GAP - IMPLANT, buffer_end + IMPLANT, GAP + 4 + IMPLANT)

    # thick-oxide marker over everything right of the thin inverter's well
    rect(cell, HVI, hvi_left, VSS[0] - 0.2, right, V5[1] + NWELL_OVER_PDIFF)

    # ports
    label(cell, MET2_LABEL, "in", well_left + 0.15, UPPER)
    label(cell, MET1_LABEL, "vdd", well_left + 0.3, (VDD[0] + VDD[1]) / 2)
    label(cell, MET1_LABEL, "vss", 0, (VSS[0] + VSS[1]) / 2)
    label(cell, MET1_LABEL, "v5", 0, (V5[0] + V5[1]) / 2)
    label(cell, MET2_LABEL, "out", out_x, V5[1] - 0.3)
    label(cell, MET2_LABEL, "outb", outb_x, V5[1] - 0.3)
    return cell


if __name__ == "__main__":
    write_blocks(draw_input_shifter)
