#!/usr/bin/env python3
# Draws the floating shifter and both predrivers into build/gds, one GDS a block
import klayout.db as db

from shapes import (
    CAPM_MARGIN, CONTACT, DIFF_TO_TAP, DNWELL_HOLE, DNWELL_SPACE, GATE_OFFSET, GATE_REACH, GATE_TO_NDIFF,
    HVI, HV_NWELL_SPACE, IMPLANT, LENGTH, LI, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3,
    MIM_REACH, NDIFF_TO_NWELL, NSDM, NWELL, NWELL_OVER_PDIFF, NWELL_TO_DNWELL, NWELL_TO_PTAP, PAD_X, PAD_Y,
    POLY, POLY_ENDCAP, PSDM, PTAP_TO_NDIFF, PTAP_TO_NWELL, SD, STRAP, TAP_WIDTH, VIA_PAD, along,
    cut_positions, gate_contact, isolated_well, label, mim, mos, rect, ring, tap, thick_oxide, via, via2,
    wire, write_blocks,
)

# inverter chains of both predrivers
GAP = 0.9                    # NMOS top to PMOS bottom, holds the gate contacts and output bars
BAR = 0.4                    # met1 stage outputs in the gap
STAGE_GAP = 0.4
GATE_TO_TAP = 0.4            # gate licon centre to the inner side of a tap ring
RING_GAP = GAP + 2 * (GATE_TO_TAP + TAP_WIDTH) + NWELL_TO_PTAP   # the gap with both rings' inner sides


def chain(cell, x, nmos_top, stages, low_tap, high_tap, gap=GAP):
    """Inverters in a line from x, the NMOS tops at nmos_top and the PMOS row gap above.

    Each stage's gates join in a poly bar across the gap, and its drains meet a
    met1 bar there that runs on to the next gate contact. Sources run to the taps
    whose lower edges are at low_tap and high_tap. A gap wider than GAP holds the
    inner sides of tap rings, so each row then gets its own poly bar and gate
    contact, GAP / 2 from its diffusion, and the two contacts join in met1.
    """
    pmos_bottom = nmos_top + gap
    middle = nmos_top + gap / 2
    bar_low, bar_high = middle - BAR / 2, middle + BAR / 2
    split = gap > GAP
    reach = GAP / 2 + PAD_Y / 2
    drawn = []
    for pmos_width, pmos_fingers, nmos_width, nmos_length, nmos_fingers in stages:
        pmos, pmos_span = mos(cell, x, pmos_bottom, pmos_width, LENGTH, pmos_fingers,
                              below=reach if split else GAP - POLY_ENDCAP)
        nmos_finger = nmos_width / nmos_fingers
        nmos, nmos_span = mos(cell, x, nmos_top - nmos_finger, nmos_width, nmos_length, nmos_fingers,
                              above=reach if split else POLY_ENDCAP)
        last = max(pmos[-1], nmos[-1])
        gate_x = x + SD / 2
        if split:
            pmos_gate, nmos_gate = pmos_bottom - GAP / 2, nmos_top + GAP / 2
            rect(cell, POLY, gate_x - PAD_X / 2, pmos_bottom - reach, pmos[-1] - SD / 2,
                 pmos_bottom - POLY_ENDCAP)
            rect(cell, POLY, gate_x - PAD_X / 2, nmos_top + POLY_ENDCAP, nmos[-1] - SD / 2, nmos_top + reach)
            gate_contact(cell, gate_x, pmos_gate)
            gate_contact(cell, gate_x, nmos_gate)
            rect(cell, MET1, gate_x - VIA_PAD / 2, nmos_gate, gate_x + VIA_PAD / 2, pmos_gate)
        else:
            rect(cell, POLY, gate_x - PAD_X / 2, nmos_top + POLY_ENDCAP, last - SD / 2,
                 pmos_bottom - POLY_ENDCAP)
            gate_contact(cell, gate_x, middle)

        # sources out to the taps, drains into the gap
        for centre in pmos[0::2]:
            rect(cell, MET1, centre - STRAP / 2, pmos_span[0], centre + STRAP / 2, high_tap + 0.1)
        for centre in nmos[0::2]:
            rect(cell, MET1, centre - STRAP / 2, low_tap + 0.1, centre + STRAP / 2, nmos_span[1])
        for centre in pmos[1::2]:
            rect(cell, MET1, centre - STRAP / 2, bar_low, centre + STRAP / 2, pmos_span[1])
        for centre in nmos[1::2]:
            rect(cell, MET1, centre - STRAP / 2, nmos_span[0], centre + STRAP / 2, bar_high)
        drawn.append({"left": x, "right": last + SD / 2, "drain": min(pmos[1], nmos[1]) - STRAP / 2,
                      "pmos": pmos, "nmos": nmos})
        x = last + SD / 2 + STAGE_GAP

    # each output on to the next gate contact
    for stage, following in zip(drawn, drawn[1:]):
        rect(cell, MET1, stage["drain"], bar_low, following["left"] + SD / 2 + VIA_PAD / 2, bar_high)
    return drawn


def draw_floating_shifter(layout):
    # columns of the set half, x < 0; the reset half is its mirror image about x = 0
    span = 2 * SD + LENGTH                            # diffusion of a one-finger 0.5 um device
    pullup_right = -(TAP_WIDTH / 2 + DIFF_TO_TAP)     # XMUA beside the centre n-tap
    pullup_left = pullup_right - 0.42
    pullup_middle = pullup_left + 0.21
    stem_edge = pullup_left - NWELL_OVER_PDIFF
    column = stem_edge - HV_NWELL_SPACE - NWELL_OVER_PDIFF - span   # XMNA, XMCA and XMDA
    outer = column - NWELL_OVER_PDIFF
    # The gate pads of XMNA and XMCA sit 20 nm inward, so their met1 clears the outer strip by 0.14.
    gate_x = column + SD + LENGTH / 2 + 0.02
    cross_right = -1.8                                # XMXA, its gate pad clear of XMUA's gate
    cross_gate_x = cross_right + GATE_OFFSET
    cross_via_x = cross_right - 0.6
    reset_x = -outer + NDIFF_TO_NWELL                 # XMNR, past the reset half's wells

    # rows, bottom up
    ptap_top = TAP_WIDTH
    pulldown_y = ptap_top + 0.65                      # room for XMNA's gate pad under it
    cascode_well = pulldown_y + 3 + NDIFF_TO_NWELL
    cascode_tap = cascode_well + NWELL_OVER_PDIFF
    cascode_y = cascode_tap + TAP_WIDTH + DIFF_TO_TAP
    vfl_y = cascode_y + 6 + GATE_OFFSET
    pullup_y = ptap_top + NWELL_TO_PTAP + 0.03
    top = pullup_y + 2 * SD + 20                      # top of every vh device
    vh_tap = top + DIFF_TO_TAP
    well_top = vh_tap + TAP_WIDTH + NWELL_OVER_PDIFF
    cross_y = top - span
    cross_gate_y = cross_y + SD + LENGTH / 2
    load_y = top - 0.75 - 2 * SD - 4                  # XMDA's gate ends 0.25 below XMXA's
    cross_wire_y = cross_y - 0.45
    reset_y = ptap_top + PTAP_TO_NDIFF

    # set half: pull-down in the substrate, gate pad below it
    half = layout.create_cell("floating_shifter_half")
    pulldown, pulldown_span = mos(half, column, pulldown_y, 3, LENGTH, 1, below=GATE_REACH)
    gate_contact(half, gate_x, pulldown_y - GATE_OFFSET)
    rect(half, NSDM, column - IMPLANT, pulldown_y - IMPLANT, column + span + IMPLANT,
         pulldown_y + 3 + IMPLANT)
    rect(half, MET1, pulldown[0] - STRAP / 2, ptap_top - 0.1, pulldown[0] + STRAP / 2, pulldown_span[1])

    # cascode in its own well at a, n-tap under the drain side
    cascode, cascode_span = mos(half, column, cascode_y, 6, LENGTH, 1, above=GATE_REACH)
    gate_contact(half, gate_x, vfl_y)
    via(half, gate_x, vfl_y)
    rect(half, PSDM, column - IMPLANT, cascode_y - IMPLANT, column + span + IMPLANT, cascode_y + 6 + IMPLANT)
    tap(half, column, cascode_tap, column + TAP_WIDTH, cascode_tap + TAP_WIDTH, NSDM)
    rect(half, NWELL, outer, cascode_well, column + span + NWELL_OVER_PDIFF, vfl_y)
    rect(half, MET1, cascode[1] - STRAP / 2, pulldown_span[0], cascode[1] + STRAP / 2, cascode_span[1])

    # vfl-gated pull-up along the stem, source at the bottom
    pullup, pullup_span = mos(half, pullup_left, pullup_y, 0.42, 20, 1, turned=True)
    pullup_gate = pullup_left - GATE_OFFSET
    gate_contact(half, pullup_gate, vfl_y)
    rect(half, POLY, pullup_gate, vfl_y - PAD_Y / 2, pullup_left - 0.07, vfl_y + PAD_Y / 2)
    via(half, pullup_gate, vfl_y)
    rect(half, LI, pullup_left + 0.07, pullup[0] - CONTACT / 2, 0, pullup[0] + CONTACT / 2)

    # diode load, turned, gate pad on its inner side
    load, load_span = mos(half, column, load_y, 0.42, 4, 1, turned=True)
    load_gate = (column + 0.42 + GATE_OFFSET, load[0] + 0.3)
    gate_contact(half, *load_gate)
    rect(half, POLY, column + 0.49, load_gate[1] - PAD_Y / 2, load_gate[0], load_gate[1] + PAD_Y / 2)

    # cross-coupled PMOS, turned, gate pad toward the axis
    cross, cross_span = mos(half, cross_right - 2, cross_y, 2, LENGTH, 1, above=GATE_OFFSET + PAD_X / 2,
                            turned=True)
    gate_contact(half, cross_gate_x, cross_gate_y)
    rect(half, PSDM, column - IMPLANT, load_y - IMPLANT, cross_right + IMPLANT, top + IMPLANT)
    rect(half, PSDM, pullup_left - IMPLANT, pullup_y - IMPLANT, pullup_right + IMPLANT, top + IMPLANT)

    # vh well: the stem and the lobe above the cascode's well
    rect(half, NWELL, stem_edge, pullup_y - NWELL_OVER_PDIFF, 0, well_top)
    rect(half, NWELL, outer, load_y - NWELL_OVER_PDIFF, stem_edge, well_top)

    # vh: sources of the load and the cross-coupled device up to the tap
    rect(half, MET1, load_span[0], load[1], load_span[1], vh_tap + 0.1)
    rect(half, MET1, cross_span[0] + 0.2, cross[1], cross_span[1] - 0.2, vh_tap + 0.1)

    # node a: cascode tap and drain, load drain and gate, cross-coupled drain
    a_x = cascode[0]
    rect(half, MET1, a_x - STRAP / 2, cascode_tap, a_x + STRAP / 2, load[0] + STRAP / 2)
    rect(half, MET1, a_x - STRAP / 2, load[0] - STRAP / 2, load_gate[0] + VIA_PAD / 2,
         load_gate[1] + VIA_PAD / 2)
    wire(half, MET1, load_gate[0], load_gate[1], load_gate[0], cross[0])
    wire(half, MET1, load_gate[0], cross[0], cross_span[0] + 0.3, cross[0])

    # Both halves get the vias and the met2 drop of the crossing, though b's end up unused, so that
    # a and b carry the same metal.
    via(half, cross_gate_x, cross_gate_y)
    via(half, cross_via_x, cross[0])
    wire(half, MET2, cross_via_x, cross[0], cross_via_x, cross_wire_y)
    via(half, pullup_middle, pullup[1])

    # both halves, flattened
    cell = layout.create_cell("floating_shifter")
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, 0, 0)))
    cell.flatten(True)

    # taps: vss along the bottom, vh along the top and down the axis
    tap(cell, column, 0, reset_x + 0.42, ptap_top, PSDM)
    tap(cell, column, vh_tap, -column, vh_tap + TAP_WIDTH, NSDM)
    tap(cell, -TAP_WIDTH / 2, pullup_y, TAP_WIDTH / 2, vh_tap, NSDM, metal=False)

    # direct reset, turned, outside the reset half
    reset, reset_span = mos(cell, reset_x, reset_y, 0.42, 20, 1, turned=True)
    reset_top = reset_y + along(20, 1)
    rect(cell, NSDM, reset_x - IMPLANT, reset_y - IMPLANT, reset_x + 0.42 + IMPLANT, reset_top + IMPLANT)

    # source down to the vss tap, drain over the gate and across to b
    rect(cell, MET1, reset_span[0], ptap_top - 0.1, reset_span[1], reset[0] + STRAP / 2)
    wire(cell, MET1, -a_x, load[0], reset_x + 0.21, load[0])
    wire(cell, MET1, reset_x + 0.21, load[0], reset_x + 0.21, reset[1])

    # XMNR's drain sits 20 um from the vss tap, past Magic's 15 um latch-up limit (LU.2), so a second vss
    # tap runs up the substrate gap on the reset side.
    gap_tap = -stem_edge + HV_NWELL_SPACE / 2 - TAP_WIDTH / 2
    tap(cell, gap_tap, ptap_top, gap_tap + TAP_WIDTH, cascode_y + 6, PSDM)

    # XMNR's gate takes hs_off in poly from XMNB's gate pad, under XMNB's source strap. On met2 it would
    # come too close to the vias of XCB's bottom plate.
    hs_off_y = pulldown_y - GATE_OFFSET
    leg = reset_x - POLY_ENDCAP
    rect(cell, POLY, -gate_x, hs_off_y - PAD_Y / 2, leg, hs_off_y + PAD_Y / 2)
    rect(cell, POLY, leg - PAD_Y, hs_off_y - PAD_Y / 2, leg, reset_y + SD + PAD_Y)

    # vfl across both halves
    wire(cell, MET2, gate_x, vfl_y, -gate_x, vfl_y)

    # Cross-coupling: a crosses the axis on met2 and b on met1, along the same path mirrored.
    drain_y = cross_y + SD / 2
    pullup_drain_y = top - SD / 2
    wire(cell, MET2, cross_via_x, cross_wire_y, -cross_gate_x, cross_wire_y)
    wire(cell, MET2, -cross_gate_x, cross_wire_y, -cross_gate_x, cross_gate_y)
    wire(cell, MET2, pullup_middle, cross_wire_y, pullup_middle, pullup_drain_y)
    wire(cell, MET1, -cross_via_x, cross_wire_y, cross_gate_x, cross_wire_y)
    wire(cell, MET1, -cross_via_x, cross_wire_y, -cross_via_x, drain_y)
    wire(cell, MET1, cross_gate_x, cross_wire_y, cross_gate_x, cross_gate_y)
    wire(cell, MET1, -pullup_middle, cross_wire_y, -pullup_middle, pullup_drain_y)

    # The power-up preset MIMs sit over the devices, each next to the rail of its bottom plate. XCA (a to
    # vh) is at the top of the set half and XCB (b to vss) at the bottom of the reset half.
    # The top plates join a over XMDA's gate contact and b on XMCB's n-tap.
    mim_edge = 4.8                                    # outer capm edges
    a_join = load_gate
    a_capm = a_join[1] + MIM_REACH
    mim(cell, -mim_edge, a_capm, -mim_edge + 3, a_capm + 3, a_join)
    rect(cell, MET3, -mim_edge - CAPM_MARGIN, a_capm, -mim_edge + 3 + CAPM_MARGIN, vh_tap + TAP_WIDTH)
    b_join = (-column - TAP_WIDTH / 2, cascode_tap + TAP_WIDTH / 2)
    b_capm = b_join[1] - MIM_REACH
    mim(cell, mim_edge - 2.5, b_capm - 2.5, mim_edge, b_capm, b_join)
    rect(cell, MET3, mim_edge - 2.5 - CAPM_MARGIN, 0, mim_edge + CAPM_MARGIN, b_capm)

    # bottom plates onto the taps
    for x in (1.0, 2.0):
        for position in ((-mim_edge + x, vh_tap + TAP_WIDTH / 2), (mim_edge - x, ptap_top / 2)):
            via(cell, *position)
            via2(cell, *position)

    # every device in the thick-oxide marker
    thick_oxide(cell)

    # ports
    label(cell, MET1_LABEL, "vss", 0, ptap_top / 2)
    label(cell, MET1_LABEL, "vh", 0, vh_tap + TAP_WIDTH / 2)
    label(cell, MET2_LABEL, "vfl", 0, vfl_y)
    label(cell, MET1_LABEL, "a", column + SD / 2, (cascode_y + vfl_y) / 2)
    label(cell, MET1_LABEL, "hs_on", gate_x, pulldown_y - GATE_OFFSET)
    label(cell, MET1_LABEL, "hs_off", -gate_x, pulldown_y - GATE_OFFSET)
    return cell


def draw_high_predriver(layout):
    cell = layout.create_cell("high_predriver")
    # PMOS W, nf and NMOS W, L, nf from a to pg
    stages = [(3, 1, 0.5, 1, 1), (5, 1, 2.5, 0.5, 1), (20, 2, 10, 0.5, 1), (80, 8, 40, 0.5, 4)]
    finger = 10                  # the tallest finger of either row
    pg_width = 2.0

    # main isolated well: NMOS row in the hole at vfl, PMOS row in the n-well at vh
    vfl_tap = DNWELL_HOLE + PTAP_TO_NWELL
    nmos_top = vfl_tap + TAP_WIDTH + PTAP_TO_NDIFF + 0.01 + finger
    middle = nmos_top + GAP / 2
    pmos_bottom = nmos_top + GAP
    pmos_top = pmos_bottom + finger
    vh_tap = pmos_top + DIFF_TO_TAP
    deep_top = vh_tap + TAP_WIDTH + 0.04
    bar_low, bar_high = middle - BAR / 2, middle + BAR / 2

    # keeper, turned so that its 4 um gate runs up the left edge
    keeper_x = 0.56
    keeper_gate = (keeper_x - GATE_OFFSET, pmos_bottom + SD + 2)
    keeper_reach = keeper_x - keeper_gate[0] + PAD_X / 2
    keeper, _ = mos(cell, keeper_x, pmos_bottom, 0.42, 4, 1, below=keeper_reach, turned=True)
    gate_contact(cell, *keeper_gate)

    # the four stages, pg's bar out to the right edge
    drawn = chain(cell, 1.4, nmos_top, stages, vfl_tap, vh_tap)
    deep_right = drawn[-1]["right"] + 0.2
    rect(cell, MET1, drawn[-1]["drain"], bar_low, deep_right, bar_high)

    # implants, wells and rails
    nmos_right = max(stage["nmos"][-1] for stage in drawn) + SD / 2
    rect(cell, PSDM, 0.3, pmos_bottom - IMPLANT, drawn[-1]["right"] + IMPLANT, pmos_top + IMPLANT)
    rect(cell, NSDM, 1.4 - IMPLANT, nmos_top - finger - IMPLANT, nmos_right + IMPLANT, nmos_top + IMPLANT)
    hole = isolated_well(cell, 0, 0, deep_right, deep_top)
    rect(cell, NWELL, hole[0], middle, hole[2], hole[3] + DNWELL_HOLE)
    tap(cell, hole[0] + PTAP_TO_NWELL, vfl_tap, hole[2] - PTAP_TO_NWELL, vfl_tap + TAP_WIDTH, PSDM)
    tap(cell, 0.3, vh_tap, drawn[-1]["right"] - 0.1, vh_tap + TAP_WIDTH, NSDM)
    label(cell, MET1_LABEL, "vfl", hole[0] + 1, vfl_tap + TAP_WIDTH / 2)
    label(cell, MET1_LABEL, "vh", 2, vh_tap + TAP_WIDTH / 2)

    # keeper: drain to a, source to vh, gate to stage3 over met2
    drain_y, source_y = keeper
    keeper_middle = keeper_x + 0.21
    rect(cell, MET1, keeper_middle - VIA_PAD / 2, bar_low, keeper_middle + VIA_PAD / 2, drain_y + STRAP / 2)
    rect(cell, MET1, 0.1, bar_low, drawn[0]["left"] + SD / 2 + VIA_PAD / 2, bar_high)
    label(cell, MET1_LABEL, "a", 0.3, middle)
    rect(cell, MET1, keeper_middle - VIA_PAD / 2, source_y - STRAP / 2, keeper_middle + VIA_PAD / 2,
         vh_tap + 0.1)
    stage3_via = drawn[2]["right"] - 0.5
    via(cell, stage3_via, middle)
    via(cell, *keeper_gate)
    wire(cell, MET2, keeper_gate[0], middle, stage3_via, middle)
    wire(cell, MET2, keeper_gate[0], middle, keeper_gate[0], keeper_gate[1])

    # XMS at the top of the PMOS row over the second stage, sharing its source
    # strip, so that sense_top is short. Its gate contact sits off centre so
    # that the met1 pad clears that strip.
    stage2 = drawn[1]
    sense_bottom = pmos_top - 1
    sense_gate = (stage2["left"] + 0.7, sense_bottom - GATE_OFFSET)
    sense, sense_span = mos(cell, stage2["left"], sense_bottom, 1, LENGTH, 1,
                            below=sense_bottom - sense_gate[1] + PAD_Y / 2)
    gate_contact(cell, *sense_gate)
    sense_top_via = (sense[1], sense_span[1] - 0.1)
    via(cell, *sense_top_via)

    # pg: wide met2 on the right, over the last stage's outputs
    pg_left = deep_right - pg_width
    rect(cell, MET2, pg_left, vfl_tap + TAP_WIDTH + 0.5, deep_right, sense_gate[1] + 0.6)
    rect(cell, MET2, drawn[-1]["drain"], bar_low, deep_right, bar_high)
    for position in cut_positions(drawn[-1]["drain"] + 0.1, deep_right - 0.1, VIA_PAD, 0.3):
        via(cell, position, middle)
    pg_drain = drawn[-1]["pmos"][-2]
    for position in (2, 4, 6, 8):
        via(cell, pg_drain, pmos_bottom + position)
    via(cell, *sense_gate)
    wire(cell, MET2, sense_gate[0], sense_gate[1], pg_left, sense_gate[1])
    label(cell, MET2_LABEL, "pg", deep_right - 1, middle + 3)

    # sense well: XMC with its body at sense, ringed at vh. Magic spaces the
    # ring's own sides across the hole as HV n-wells, so the hole is 2 um tall.
    cascode_along = along(LENGTH, 1)
    hole_width = NDIFF_TO_NWELL + cascode_along + PTAP_TO_NDIFF + TAP_WIDTH + PTAP_TO_NWELL
    sense_x = sense_top_via[0] - SD / 2 - NDIFF_TO_NWELL - DNWELL_HOLE
    sense_y = deep_top + DNWELL_SPACE
    sense_right = sense_x + hole_width + 2 * DNWELL_HOLE
    hx, hy, _, _ = isolated_well(cell, sense_x, sense_y, sense_right, sense_y + 2 + 2 * DNWELL_HOLE)
    cascode_x, cascode_y = hx + NDIFF_TO_NWELL, hy + NDIFF_TO_NWELL
    # gate contact in the ring below the hole, pushed right to clear sense_top on met2
    cascode_gate = (cascode_x + 0.63, hy - 0.5)
    cascode, _ = mos(cell, cascode_x, cascode_y, 1, LENGTH, 1, below=cascode_y - cascode_gate[1] + PAD_Y / 2)
    rect(cell, NSDM, cascode_x - IMPLANT, cascode_y - IMPLANT, cascode_x + cascode_along + IMPLANT,
         cascode_y + 1 + IMPLANT)
    gate_contact(cell, *cascode_gate)
    cascode_middle = cascode_y + 0.5
    sense_tap_x = cascode_x + cascode_along + PTAP_TO_NDIFF
    tap(cell, sense_tap_x, cascode_middle - TAP_WIDTH / 2, sense_tap_x + TAP_WIDTH,
        cascode_middle + TAP_WIDTH / 2, PSDM)
    rect(cell, MET1, cascode[1] - STRAP / 2, cascode_middle - 0.17, sense_tap_x + TAP_WIDTH,
         cascode_middle + 0.17)
    via(cell, cascode[0], cascode_middle)
    wire(cell, MET2, sense_top_via[0], sense_top_via[1], cascode[0], cascode_middle, 0.2)
    ring_tap = (hx - 0.6, hy - 1.1, hx + 0.2, hy - 1.1 + TAP_WIDTH)
    tap(cell, *ring_tap, NSDM)
    rect(cell, MET1, ring_tap[0] + 0.04, vh_tap, ring_tap[0] + 0.36, ring_tap[3])

    # pg_back inverter: XMPB in its own v5 well clear of both deep n-wells, XMNB under it
    inverter_x = sense_right + NWELL_TO_DNWELL + 0.05 + NWELL_OVER_PDIFF
    inverter_along = along(LENGTH, 1)
    well_bottom = deep_top + NWELL_TO_DNWELL + 0.05
    upper_bottom = well_bottom + NWELL_OVER_PDIFF
    # The shared gate contact sits between the two, off centre to clear the drain strip.
    inverter_gate = (inverter_x + 0.47, upper_bottom - 0.4)
    lower_top = inverter_gate[1] - CONTACT / 2 - 0.255
    upper, upper_span = mos(cell, inverter_x, upper_bottom, 3, LENGTH, 1, below=upper_bottom - lower_top)
    lower, lower_span = mos(cell, inverter_x, lower_top - 0.5, 0.5, LENGTH, 1)
    gate_contact(cell, *inverter_gate)
    rect(cell, PSDM, inverter_x - IMPLANT, upper_bottom - IMPLANT, inverter_x + inverter_along + IMPLANT,
         upper_bottom + 3 + IMPLANT)
    rect(cell, NSDM, inverter_x - IMPLANT, lower_top - 0.5 - IMPLANT, inverter_x + inverter_along + IMPLANT,
         lower_top + IMPLANT)
    v5_tap = upper_bottom + 3 + DIFF_TO_TAP
    tap(cell, inverter_x, v5_tap, inverter_x + inverter_along, v5_tap + TAP_WIDTH, NSDM)
    rect(cell, NWELL, inverter_x - NWELL_OVER_PDIFF, well_bottom,
         inverter_x + inverter_along + NWELL_OVER_PDIFF, v5_tap + TAP_WIDTH + NWELL_OVER_PDIFF)
    rect(cell, MET1, upper[0] - STRAP / 2, upper_span[0], upper[0] + STRAP / 2, v5_tap + 0.1)
    rect(cell, MET1, upper[1] - STRAP / 2, lower_span[0], upper[1] + STRAP / 2, upper_span[1])
    label(cell, MET1_LABEL, "pg_back", upper[1], upper_bottom + 1.5)
    label(cell, MET1_LABEL, "v5", inverter_x + 0.55, v5_tap + TAP_WIDTH / 2)

    # substrate: vss tap and the long load XMW
    vss_tap = vh_tap + TAP_WIDTH + NWELL_TO_PTAP
    load_length = 6
    load_x = inverter_x - 0.77 - along(load_length, 1)
    tap(cell, load_x - 0.25, vss_tap, inverter_x + 0.48, vss_tap + TAP_WIDTH, PSDM)
    label(cell, MET1_LABEL, "vss", load_x + 3, vss_tap + TAP_WIDTH / 2)
    load_y = vss_tap + TAP_WIDTH + PTAP_TO_NDIFF
    load_gate = (load_x + 3.25, load_y + 0.42 + GATE_TO_NDIFF + CONTACT / 2)
    load, load_span = mos(cell, load_x, load_y, 0.42, load_length, 1,
                          above=load_gate[1] + PAD_Y / 2 - load_y - 0.42)
    rect(cell, NSDM, load_x - IMPLANT, load_y - IMPLANT, load_x + along(load_length, 1) + IMPLANT,
         load_y + 0.42 + IMPLANT)
    gate_contact(cell, *load_gate)
    rect(cell, MET1, load[0] - STRAP / 2, vss_tap, load[0] + STRAP / 2, load_span[1])
    rect(cell, MET1, lower[0] - STRAP / 2, vss_tap, lower[0] + STRAP / 2, lower_span[1])

    # sense: XMC's source and its tap, XMW's drain, the inverter's gate
    sense_via = (sense_tap_x + TAP_WIDTH / 2, cascode_middle)
    via(cell, *sense_via)
    via(cell, load[1], inverter_gate[1])
    wire(cell, MET2, sense_via[0], sense_via[1], load[1], sense_via[1])
    wire(cell, MET2, load[1], sense_via[1], load[1], inverter_gate[1])
    rect(cell, MET1, load[1] - STRAP / 2, load_span[0], load[1] + STRAP / 2, inverter_gate[1])
    wire(cell, MET1, load[1], inverter_gate[1], inverter_gate[0], inverter_gate[1], VIA_PAD)

    # v5: XMC's gate, XMW's gate, XMPB's source
    wire(cell, MET1, cascode_gate[0], cascode_gate[1], upper[0], cascode_gate[1])
    wire(cell, MET1, load_gate[0], load_gate[1], load_gate[0], cascode_gate[1])

    # every device and well in the thick-oxide marker
    wells = cell.bbox(layout.layer(*NWELL))
    rect(cell, HVI, wells.left / 1000, wells.bottom / 1000, wells.right / 1000, wells.top / 1000)
    return cell


def draw_low_predriver(layout):
    cell = layout.create_cell("low_predriver")
    # PMOS W, nf and NMOS W, L, nf from ls_on to ng
    stages = [(2, 1, 1, LENGTH, 1), (8, 2, 4, LENGTH, 1), (30, 4, 15, LENGTH, 2), (80, 8, 40, LENGTH, 4)]
    finger = 10                  # the tallest finger of either row
    ng_width = 2.0

    # rows: vss tap, NMOS, the gap with the rings' inner sides, PMOS, v5 tap
    left = NWELL_OVER_PDIFF + TAP_WIDTH + PTAP_TO_NDIFF
    nmos_top = TAP_WIDTH + PTAP_TO_NDIFF + finger
    middle = nmos_top + RING_GAP / 2
    pmos_bottom = nmos_top + RING_GAP
    pmos_top = pmos_bottom + finger
    v5_tap = pmos_top + DIFF_TO_TAP
    ptap_top = nmos_top + GAP / 2 + GATE_TO_TAP + TAP_WIDTH
    ntap_bottom = pmos_bottom - GAP / 2 - GATE_TO_TAP - TAP_WIDTH

    drawn = chain(cell, left, nmos_top, stages, 0, v5_tap, RING_GAP)
    right = drawn[-1]["right"]
    ring_right = right + PTAP_TO_NDIFF + TAP_WIDTH

    # implants, the v5 well and the tap rings
    rect(cell, PSDM, left - IMPLANT, pmos_bottom - IMPLANT, right + IMPLANT, pmos_top + IMPLANT)
    rect(cell, NSDM, left - IMPLANT, nmos_top - finger - IMPLANT, right + IMPLANT, nmos_top + IMPLANT)
    rect(cell, NWELL, 0, ntap_bottom - NWELL_OVER_PDIFF, ring_right + NWELL_OVER_PDIFF,
         v5_tap + TAP_WIDTH + NWELL_OVER_PDIFF)
    ring(cell, NWELL_OVER_PDIFF, 0, ring_right, ptap_top, PSDM, bare="top")
    ring(cell, NWELL_OVER_PDIFF, ntap_bottom, ring_right, v5_tap + TAP_WIDTH, NSDM, bare="bottom")
    label(cell, MET1_LABEL, "vss", left + 1, TAP_WIDTH / 2)
    label(cell, MET1_LABEL, "v5", left + 1, v5_tap + TAP_WIDTH / 2)

    # ls_on in from the left edge
    rect(cell, MET1, 0, middle - BAR / 2, left + SD / 2 + VIA_PAD / 2, middle + BAR / 2)
    label(cell, MET1_LABEL, "ls_on", 0.1, middle)

    # ng: wide met2 on the right, over the last stage's outputs
    ng_right = right + NWELL_OVER_PDIFF
    ng_left = ng_right - ng_width
    last = drawn[-1]
    for layer in (MET1, MET2):
        rect(cell, layer, last["drain"], middle - BAR / 2, ng_right, middle + BAR / 2)
    rect(cell, MET2, ng_left, nmos_top - finger, ng_right, pmos_top)
    for position in cut_positions(last["drain"] + 0.1, ng_right - 0.1, VIA_PAD, 0.3):
        via(cell, position, middle)
    for position in (2, 4, 6, 8):
        via(cell, last["pmos"][-2], pmos_bottom + position)
    label(cell, MET2_LABEL, "ng", ng_right - 1, middle + 3)

    # every device and well in the thick-oxide marker
    thick_oxide(cell)
    return cell


if __name__ == "__main__":
    write_blocks(draw_floating_shifter, draw_high_predriver, draw_low_predriver)
