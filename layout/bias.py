#!/usr/bin/env python3
# Draws the bias block into build/gds/bias.gds
from shapes import (
    CONTACT, DNWELL_RING, GATE_OFFSET, GATE_REACH, IMPLANT, LI, LICON, MCON, MCON_SPACE, MET1, MET1_LABEL,
    MET2, MET2_LABEL, NDIFF_TO_NWELL, NPC, NSDM, NWELL, NWELL_OVER_PDIFF, NWELL_TO_PTAP, POLY, POLYRES,
    PSDM, PTAP_TO_NDIFF, PTAP_TO_NWELL, RES_WIDTH, RPM, STRAP, TAP_WIDTH, along, cut_positions,
    gate_contact, isolated_well, label, mos, rect, serpentine_body, tap, thick_oxide, via, wire,
    write_blocks,
)

# met2 tracks over the device row, met1 stubs up to them
TRACKS = [1.2 + 0.7 * level for level in range(5)]
LEVELS = {"mid": 0, "ngate": 0, "top": 1, "rail_on": 1, "rs": 2, "pgate": 2, "v5": 3, "vss": 4}
RAILS = (-10.9, -9.9)        # vss and v5 straps along the bottom edge
DEVICE_GAP = 0.5

# res_high_po serpentines, heads down toward the tracks
HEAD = 2.08
RES_BOTTOM = 7.2
# Magic counts each segment's full height and (RES_PITCH - 2 RES_WIDTH) for every bend, so the first
# segment runs a little past the others to bring the extracted l onto the schematic's exactly.
START_SEGMENTS, START_DROP, START_EXTRA = 40, 42.37, 0.13      # XR1, 1700 um
REFERENCE_SEGMENTS, REFERENCE_DROP, REFERENCE_EXTRA = 14, 42.735, 0.02   # XR2, 600 um


def resistor(cell, x, segments, drop, extra):
    """A res_high_po serpentine of an even number of segments from x, both heads at the bottom.

    Returns the met1 tip of each head, left then right, and the x of its right edge.
    """
    top = RES_BOTTOM + drop
    lefts = serpentine_body(cell, x, RES_BOTTOM, top, segments, first_bend="top")
    if extra:
        for layer in (POLY, POLYRES):
            rect(cell, layer, lefts[0], RES_BOTTOM - extra, lefts[0] + RES_WIDTH, RES_BOTTOM)

    # heads: poly past the body with a 2 um licon, li, mcons and met1
    tips = []
    for left, body_end in ((lefts[0], RES_BOTTOM - extra), (lefts[-1], RES_BOTTOM)):
        head = (body_end - HEAD, body_end)
        middle = left + RES_WIDTH / 2
        rect(cell, POLY, left, head[0], left + RES_WIDTH, head[1])
        rect(cell, LICON, middle - 0.095, head[0] + 0.08, middle + 0.095, head[1])
        li = (head[0], head[1] + 0.08)
        rect(cell, LI, left, li[0], left + RES_WIDTH, li[1])
        for cut_y in cut_positions(li[0] + 0.05, li[1] - 0.05, CONTACT, MCON_SPACE):
            rect(cell, MCON, middle - CONTACT / 2, cut_y - CONTACT / 2, middle + CONTACT / 2, cut_y + CONTACT / 2)
        rect(cell, MET1, middle - 0.16, li[0], middle + 0.16, li[1])
        tips.append((middle, head[0] + 0.16))
    return tips, lefts[-1] + RES_WIDTH


def device(cell, x, width, length, contact_shift=0.0):
    """A one-finger MOS hanging from y = 0 with its gate contact above. Returns strips and contact x."""
    strips, _ = mos(cell, x, -width, width, length, 1, above=GATE_REACH)
    contact_x = x + 0.3 + length / 2 + contact_shift
    gate_contact(cell, contact_x, GATE_OFFSET)
    return strips, contact_x


def draw_bias(layout):
    cell = layout.create_cell("bias")
    stubs = []                   # (net, x, y from which met1 runs up to the net's track)

    def up(net, x, y=-0.4):
        stubs.append((net, x, y))

    def down(x, y=-0.3):
        """A strip's met1 down to the rail straps."""
        rect(cell, MET1, x - STRAP / 2, RAILS[1] - 0.1, x + STRAP / 2, y)

    # isolated p-wells in one deep n-well: XMD1 with its body at mid, XMF with its body at rs
    hole_left = 1.03
    ptap_mid = hole_left + PTAP_TO_NWELL
    xmd1_x = ptap_mid + TAP_WIDTH + PTAP_TO_NDIFF
    divider = xmd1_x + along(2, 1) + NDIFF_TO_NWELL
    ptap_rs = divider + 1.0 + PTAP_TO_NWELL
    xmf_x = ptap_rs + TAP_WIDTH + PTAP_TO_NDIFF
    hole_right = xmf_x + along(2, 1) + NDIFF_TO_NWELL
    deep_right = hole_right + 1.03
    isolated_well(cell, 0, -8 - NDIFF_TO_NWELL - 1.03, deep_right, NDIFF_TO_NWELL + 1.03)
    rect(cell, NWELL, divider, -8 - NDIFF_TO_NWELL, divider + 1.0, NDIFF_TO_NWELL)

    xmd1, xmd1_gate = device(cell, xmd1_x, 2, 2)
    xmf, xmf_gate = device(cell, xmf_x, 8, 2)
    rect(cell, NSDM, xmd1_x - IMPLANT, -2 - IMPLANT, xmd1_x + along(2, 1) + IMPLANT, IMPLANT)
    rect(cell, NSDM, xmf_x - IMPLANT, -8 - IMPLANT, xmf_x + along(2, 1) + IMPLANT, IMPLANT)
    tap(cell, ptap_mid, -2, ptap_mid + TAP_WIDTH, 0, PSDM)
    tap(cell, ptap_rs, -8, ptap_rs + TAP_WIDTH, 0, PSDM)
    rect(cell, MET1, ptap_mid, -1.2, xmd1[0], -0.8)
    rect(cell, MET1, ptap_rs, -4.2, xmf[0], -3.8)
    up("mid", xmd1[0])
    up("top", xmd1_gate, GATE_OFFSET)
    up("top", xmd1[1])
    up("rs", xmf[0])
    up("top", xmf_gate, GATE_OFFSET)
    up("pgate", xmf[1])

    # the ring's n-tap at v5 down its left side
    ring_tap = -DNWELL_RING + NWELL_OVER_PDIFF
    tap(cell, ring_tap, -8, ring_tap + TAP_WIDTH, 0, NSDM)
    up("v5", ring_tap + TAP_WIDTH / 2)

    # substrate NMOS: XMD2, then the mirror XMN0, XMN1 and XMN2 side by side
    x = deep_right + DNWELL_RING + PTAP_TO_NWELL + 0.5
    nmos = {}
    for name, width, length in (("xmd2", 2, 2), ("xmn0", 2, 2), ("xmn1", 4, 2), ("xmn2", 1, 8)):
        nmos[name] = device(cell, x, width, length) + (x,)
        x += along(length, 1) + DEVICE_GAP
    nmos_left, nmos_right = nmos["xmd2"][2], x - DEVICE_GAP
    rect(cell, NSDM, nmos_left - IMPLANT, -4 - IMPLANT, nmos_right + IMPLANT, IMPLANT)
    (xmd2, xmd2_gate, _), (xmn0, xmn0_gate, _) = nmos["xmd2"], nmos["xmn0"]
    (xmn1, xmn1_gate, _), (xmn2, xmn2_gate, _) = nmos["xmn1"], nmos["xmn2"]
    for strips in (xmd2, xmn0, xmn1, xmn2):
        down(strips[0])
    up("mid", xmd2_gate, GATE_OFFSET)
    up("mid", xmd2[1])
    up("ngate", xmn0_gate, GATE_OFFSET)
    up("ngate", xmn0[1])
    up("ngate", xmn1_gate, GATE_OFFSET)
    up("ngate", xmn2_gate, GATE_OFFSET)
    up("vss", xmn0[0])

    # v5 well: the mirror XMP0, XMP1 and XMP2 side by side, then XMPU
    well_left = nmos_right + NWELL_TO_PTAP + 0.2
    x = well_left + NWELL_TO_PTAP
    pmos = {}
    for name, width, length, shift in (("xmp0", 4, 4, 0), ("xmp1", 2, 4, 0), ("xmp2", 4, 4, 0),
                                       ("xmpu", 1, 0.5, -0.1)):
        pmos[name] = device(cell, x, width, length, shift)
        x += along(length, 1) + DEVICE_GAP
    pmos_left, pmos_right = well_left + NWELL_TO_PTAP, x - DEVICE_GAP
    well_right = pmos_right + NWELL_OVER_PDIFF
    rect(cell, PSDM, pmos_left - IMPLANT, -4 - IMPLANT, pmos_right + IMPLANT, IMPLANT)
    rect(cell, NWELL, well_left, RAILS[0] - NWELL_OVER_PDIFF, well_right, NWELL_OVER_PDIFF)
    (xmp0, xmp0_gate), (xmp1, xmp1_gate) = pmos["xmp0"], pmos["xmp1"]
    (xmp2, xmp2_gate), (xmpu, xmpu_gate) = pmos["xmp2"], pmos["xmpu"]
    for strips in (xmp0, xmp1, xmp2, xmpu):
        down(strips[0])
    for contact in (xmp0_gate, xmp1_gate, xmp2_gate):
        up("pgate", contact, GATE_OFFSET)
    up("pgate", xmp0[1])
    up("pgate", xmpu[1])
    up("ngate", xmp2[1])
    up("rail_on", xmpu_gate, GATE_OFFSET)
    up("v5", xmp0[0])

    # rails: vss p-tap under the NMOS and the deep n-well, v5 n-tap in the well
    ptap_right = well_left - PTAP_TO_NWELL
    tap(cell, 0, RAILS[0], ptap_right, RAILS[1], PSDM)
    rect(cell, MET1, -DNWELL_RING, RAILS[0], ptap_right, RAILS[1])
    tap(cell, pmos_left, RAILS[0], pmos_right, RAILS[1], NSDM)
    rect(cell, MET1, pmos_left, RAILS[0], well_right, RAILS[1])

    # currents out to the bottom edge on met2
    outputs = {"irail": (xmn1[1], -2), "ilogic": (xmn2[1], -0.5), "itimer": (xmp1[1], -1)}
    for net, (x, y) in outputs.items():
        via(cell, x, y)
        wire(cell, MET2, x, y, x, RAILS[0] + 0.15)
        label(cell, MET2_LABEL, net, x, RAILS[0] + 0.3)

    # resistors over the tracks: XR2 from rs to vss, then XR1 from top to rail_on
    (rs_tip, vss_tip), reference_right = resistor(cell, 0.5, REFERENCE_SEGMENTS, REFERENCE_DROP,
                                                  REFERENCE_EXTRA)
    start_left = reference_right + 0.48
    (top_tip, rail_on_tip), start_right = resistor(cell, start_left, START_SEGMENTS, START_DROP, START_EXTRA)
    marker = (0.5, RES_BOTTOM - max(START_EXTRA, REFERENCE_EXTRA) - HEAD, start_right,
              RES_BOTTOM + max(START_DROP, REFERENCE_DROP))
    rect(cell, RPM, marker[0] - 0.2, marker[1] - 0.2, marker[2] + 0.2, marker[3] + 0.2)
    rect(cell, PSDM, marker[0] - 0.11, marker[1] - 0.11, marker[2] + 0.11, marker[3] + 0.11)
    rect(cell, NPC, marker[0] - 0.095, marker[1] - 0.095, marker[2] + 0.095, marker[3] + 0.095)
    for net, (x, y) in (("rs", rs_tip), ("vss", vss_tip), ("top", top_tip), ("rail_on", rail_on_tip)):
        stubs.append((net, x, y))

    # stubs and tracks; rail_on runs on to the right edge
    spans = {}
    for net, x, y in stubs:
        track_y = TRACKS[LEVELS[net]]
        rect(cell, MET1, x - STRAP / 2, min(y, track_y), x + STRAP / 2, max(y, track_y))
        via(cell, x, track_y)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    spans["rail_on"] = (spans["rail_on"][0], well_right - 0.15)
    for net, (low, high) in spans.items():
        wire(cell, MET2, low, TRACKS[LEVELS[net]], high, TRACKS[LEVELS[net]])

    # every device in the thick-oxide marker
    thick_oxide(cell)

    # ports
    label(cell, MET2_LABEL, "rail_on", well_right - 0.2, TRACKS[LEVELS["rail_on"]])
    label(cell, MET1_LABEL, "vss", 2, (RAILS[0] + RAILS[1]) / 2)
    label(cell, MET1_LABEL, "v5", pmos_left + 1, (RAILS[0] + RAILS[1]) / 2)
    return cell


if __name__ == "__main__":
    write_blocks(draw_bias)
