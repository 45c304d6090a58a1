#!/usr/bin/env python3
# Assembles the whole macro from the drawn blocks: build/gds/pulser.gds and build/lef/pulser.lef
import os

import klayout.db as db

from nonoverlap import WIDTH as NONOVERLAP_WIDTH
from shapes import (
    CUT, ISLAND, LI, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, MET5, VIA, VIA2, VIA3, VIA_SIZE,
    cuts, label, nm, rect, via, via2, via3, wire,
)

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "gds")
LEF = os.path.join(ROOT, "build", "lef")

# floorplan: the logic rail at the bottom and the floating rail on top; between them a channel with the
# 5 V logic on the left, a column of vertical wires, the core, and the output stage on the right edge with its
# output side facing out
LEFT = 4.0                   # column for the logic pins
WIDTH = LEFT + 175.4         # the rails' width
GAP = 6.0                    # between blocks: deep n-well to foreign n-well is 4.5 um (Magic's nwell.7)
ROW_GAP = 3.0                # between the 5 V blocks, whose wells are all at v5
CHANNEL = 74.24 + GAP
UPPER = CHANNEL + 41.85 + ROW_GAP
OUTPUT_TOP = UPPER + 61.365
RAIL_BOTTOM = OUTPUT_TOP + GAP
CORE_RIGHT = WIDTH - 28 - GAP

# block instance: (cell, x, y, orientation), the block's own origin placed at (x, y)
PLACEMENT = {
    "logic_rail": ("logic_rail", LEFT + 1.6, 0.33, db.DTrans.R0),
    "floating_rail": ("floating_rail", LEFT + 1.6, RAIL_BOTTOM + 35.6, db.DTrans.R0),
    # the output edge (the block's bottom) on the macro's right edge, vh above vss
    "output_stage": ("output_stage", WIDTH, OUTPUT_TOP, db.DTrans.M135),
    "high_predriver": ("high_predriver", CORE_RIGHT - 14.5, OUTPUT_TOP - 34.36, db.DTrans.R0),
    "low_predriver": ("low_predriver", CORE_RIGHT - 16.62, CHANNEL + 9.76, db.DTrans.R0),
    # mirrored, so that hs_on and hs_off reach down to the logic
    "floating_shifter": ("floating_shifter", CORE_RIGHT - 10.4, CHANNEL + 38.61, db.DTrans.M90),
    "nonoverlap": ("nonoverlap", LEFT + 2.0, CHANNEL + 0.125, db.DTrans.R0),
    # turned so that in and vdd face up and the outputs face the logic
    "shifter_trig": ("input_shifter", LEFT - 0.6 + 5.9, UPPER + 9.45, db.DTrans.R270),
    "shifter_en": ("input_shifter", LEFT - 0.6 + 5.9, UPPER + 9.45 + 18.49 + ROW_GAP, db.DTrans.R270),
    "bias": ("bias", LEFT + 0.5 + 13.03 + ROW_GAP + 0.4, UPPER + 11.23, db.DTrans.R0),
    "control": ("control", LEFT + 0.5 + 13.03 + ROW_GAP + 48.54 + ROW_GAP, UPPER + 0.125, db.DTrans.R0),
}

# vertical wires between the logic and the core, on met4
COLUMN = {net: CORE_RIGHT - 16.62 - 8.0 + 0.8 * index for index, net in enumerate(
    ["rail_on", "trig5", "en5", "ready", "ls_on", "itimer", "pg_back", "hs_off", "hs_on", "vh"])}

SIGNAL = 0.5
POWER = 1.5

# the blocks' met1 port tracks on their right edges, in the macro's y
NONOVERLAP_RIGHT = LEFT + 2.0 + NONOVERLAP_WIDTH
NONOVERLAP_PORTS = {net: CHANNEL + 0.125 + y for net, y in
                    {"ready": 16.6, "hs_off": 17.3, "trig5": 18.0, "hs_on": 18.7, "ls_on": 19.4, "rail_on": 22.2,
                     "pg_back": 22.9}.items()}
CONTROL_RIGHT = LEFT + 0.5 + 13.03 + ROW_GAP + 48.54 + ROW_GAP + 47.21
CONTROL_PORTS = {net: UPPER + 0.125 + y for net, y in
                 {"en5": 16.6, "rail_on": 18.0, "ls_on": 18.7, "ready": 19.4, "itimer": 20.8}.items()}
LOW_TOP = CHANNEL + 9.76 + 25.1

class Macro:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("pulser")
        self.trans = {}

    def place(self, instance, name, x, y, orientation):
        block = self.layout.cell(name)
        if block is None:
            path = os.path.join(GDS, name + ".gds")
            if not os.path.isfile(path):
                raise SystemExit(f"pulser: {path} is missing; build the block first")
            options = db.LoadLayoutOptions()
            options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
            self.layout.read(path, options)
            block = self.layout.cell(name)
        trans = db.DTrans(orientation, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(block.cell_index(), trans))
        self.trans[instance] = trans

    def at(self, instance, x, y):
        point = self.trans[instance] * db.DPoint(x, y)
        return round(point.x, 3), round(point.y, 3)


LAYERS = [MET1, MET2, MET3, MET4]


def stack(cell, x, y, bottom, top, flat=False):
    """Via pads and cuts at (x, y) from layer bottom up to layer top; flat keeps the met3 island low."""
    low, high = sorted((LAYERS.index(bottom), LAYERS.index(top)))
    if low == high:
        return
    if low <= 0 < high:
        via(cell, x, y)
    if low <= 1 < high:
        via2(cell, x, y)
    if low <= 2 < high:
        via3(cell, x, y)
    if low < 2 < high or (2 in (low, high) and low != high):
        half_x, half_y = (0.33, 0.19) if flat else (ISLAND / 2, ISLAND / 2)
        rect(cell, MET3, x - half_x, y - half_y, x + half_x, y + half_y)


def route(cell, start, points, end, width=0.5):
    """Horizontal runs on met3 and vertical runs on met4 through points, with stacks at both ends.

    start and end are (layer) of the first and last point, where the wire lands on a block's pin.
    """
    layers = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        layer = MET3 if abs(y2 - y1) < 1e-6 else MET4
        wire(cell, layer, x1, y1, x2, y2, width)
        layers.append(layer)
    for corner, (before, after) in zip(points[1:-1], zip(layers, layers[1:])):
        if before != after:
            via3(cell, *corner)
    stack(cell, *points[0], start, layers[0])
    stack(cell, *points[-1], end, layers[-1])


def path(cell, layer, points, width):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wire(cell, layer, x1, y1, x2, y2, width)


def plate(cell, layers, cut_layers, x1, y1, x2, y2):
    """A plate of each layer over the box, with cut arrays between them."""
    for layer in layers:
        rect(cell, layer, x1, y1, x2, y2)
    sizes = {VIA: (VIA_SIZE, 0.17, 0.085), VIA2: (CUT, 0.2, 0.085), VIA3: (CUT, 0.2, 0.09)}
    for cut in cut_layers:
        size, space, enclosure = sizes[cut]
        cuts(cell, cut, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure, size, space)


# pins on the edges: the logic side on the left, the output side on the right
PINS = {
    "trig": ("INPUT", "SIGNAL", MET3, (0, 143.9, 1.0, 144.7)),
    "vdd": ("INOUT", "POWER", MET3, (0, 145.0, 1.0, 146.2)),
    "en": ("INPUT", "SIGNAL", MET3, (0, 165.6, 1.0, 166.4)),
    "vdd5": ("INOUT", "POWER", MET2, (0, 63.4, 1.0, 70.4)),
    "vh": ("INOUT", "POWER", MET2, (WIDTH - 2.5, OUTPUT_TOP - 74.78, WIDTH, OUTPUT_TOP)),
    "out": ("OUTPUT", "SIGNAL", MET3, (WIDTH - 2.5, OUTPUT_TOP - 91.7, WIDTH, OUTPUT_TOP)),
    "vss": ("INOUT", "GROUND", MET2, (WIDTH - 2.5, OUTPUT_TOP - 91.7, WIDTH, OUTPUT_TOP - 76.83)),
}

# met3 tracks in the lanes between the rails and the channel
LANE_A = {"vss": 75.5, "v5": 78.0}
LANE_B = {"vss": OUTPUT_TOP + 0.85, "vh": OUTPUT_TOP + 2.55, "v5": OUTPUT_TOP + 4.25, "rail_on": OUTPUT_TOP + 5.15}
GAP_ROW = {"irail": UPPER - 2.1, "itimer": UPPER - 1.2}    # between nonoverlap and the upper row


def track(cell, x1, x2, y):
    """A block's met1 track carried on past its edge."""
    wire(cell, MET1, x1, y, x2, y, 0.3)


def draw_power(macro):
    cell, at = macro.top, macro.at
    vfl_column = CORE_RIGHT + 4.2
    vss_column = CORE_RIGHT + 0.6 + 4.0

    # vh: the output stage's band is the pin; a strap above it climbs to the floating rail's band, and
    # lane B takes vh to the core and down to the logic rail
    rect(cell, MET2, WIDTH - 2.5, OUTPUT_TOP - 1, WIDTH, RAIL_BOTTOM + 20)
    plate(cell, [MET2, MET3], [VIA2], WIDTH - 2.5, RAIL_BOTTOM + 14, WIDTH, RAIL_BOTTOM + 20)
    rect(cell, MET3, WIDTH - 2.5, RAIL_BOTTOM + 14, WIDTH, at("floating_rail", 0, -3.0)[1])
    lane = LANE_B["vh"]
    plate(cell, [MET2, MET3], [VIA2], WIDTH - 2.5, lane - 0.75, WIDTH, lane + 0.75)
    wire(cell, MET3, COLUMN["vh"], lane, WIDTH - 2.5, lane, POWER)
    fs_vh = at("floating_shifter", 3.5, 22.2)
    hp_vh = at("high_predriver", 2.0, 23.36)
    route(cell, MET1, [fs_vh, (fs_vh[0], lane)], MET3, POWER)
    route(cell, MET1, [hp_vh, (fs_vh[0], hp_vh[1])], MET4)
    rail_vh = at("logic_rail", 117.0, 73.0)
    route(cell, MET3, [(COLUMN["vh"], lane), (COLUMN["vh"], rail_vh[1]), rail_vh], MET1)

    # vss: the output stage's band reaches down into lane A, which lane B joins on met4 beside the core
    rect(cell, MET2, WIDTH - 2.5, LANE_A["vss"] - 0.75, WIDTH, OUTPUT_TOP - 90)
    plate(cell, [MET2, MET3], [VIA2], WIDTH - 2.5, LANE_A["vss"] - 0.75, WIDTH, LANE_A["vss"] + 0.75)
    wire(cell, MET3, LEFT, LANE_A["vss"], WIDTH - 2.5, LANE_A["vss"], POWER)
    rail_vss = at("floating_rail", 60.0, -35.0)
    wire(cell, MET3, rail_vss[0], LANE_B["vss"], vss_column, LANE_B["vss"], 1.0)
    route(cell, MET1, [rail_vss, (rail_vss[0], LANE_B["vss"])], MET3)
    route(cell, MET3, [(vss_column, LANE_B["vss"]), (vss_column, LANE_A["vss"])], MET3, 1.0)
    route(cell, MET1, [at("logic_rail", 169.91, 63.55), (at("logic_rail", 169.91, 0)[0], LANE_A["vss"])], MET3)
    hp_vss = at("high_predriver", 7.75, 24.52)
    route(cell, MET1, [hp_vss, (hp_vss[0], LANE_B["vss"])], MET3)
    fs_vss = at("floating_shifter", -2.0, 0.25)
    route(cell, MET1, [fs_vss, (vss_column, fs_vss[1])], MET4)
    lp_vss = at("low_predriver", 8.0, 0.2)
    route(cell, MET1, [lp_vss, (lp_vss[0], LANE_A["vss"])], MET3)

    # v5: from the logic rail into lane A, up the left edge to the logic and beside the core to lane B
    wire(cell, MET3, LEFT + 4.0, LANE_A["v5"], 143.57, LANE_A["v5"], POWER)
    route(cell, MET1, [at("logic_rail", 20.0, 61.0), (at("logic_rail", 20.0, 0)[0], LANE_A["v5"])], MET3, 1.0)
    hp_v5 = at("high_predriver", 12.67, 31.98)
    riser = hp_v5[0]
    route(cell, MET3, [(riser, LANE_A["v5"]), (riser, LANE_B["v5"])], MET3, 1.0)
    stack(cell, *hp_v5, MET1, MET4)
    lp_v5 = at("low_predriver", 8.0, 24.57)
    route(cell, MET1, [lp_v5, (riser, lp_v5[1])], MET4)
    rail_v5 = at("floating_rail", 128.19, -35.0)
    route(cell, MET2, [rail_v5, (rail_v5[0], LANE_B["v5"]), (riser, LANE_B["v5"])], MET4)

    # vfl: out of the floating rail's band at its right end, down beside the vh strap into lane B, then down
    # between the core and the output stage to the output stage's bar and both floating blocks
    vfl_x = at("floating_rail", 167.5, 0)[0]
    band_y = at("floating_rail", 0, -1.75)[1]
    rect(cell, MET2, vfl_x - 0.75, OUTPUT_TOP + 2, vfl_x + 0.75, band_y)
    vfl_lane = OUTPUT_TOP + 3
    path(cell, MET2, [(vfl_x, vfl_lane), (vfl_column, vfl_lane), (vfl_column, CHANNEL + 48.5)], POWER)
    wire(cell, MET2, vfl_column, CHANNEL + 49.3, WIDTH - 28 + 1, CHANNEL + 49.3, POWER)
    bar_left, bar_y = at("high_predriver", 1.6, 1.36)
    bar_right = at("high_predriver", 12.5, 1.36)[0]
    plate(cell, [MET1, MET2], [VIA], bar_left, bar_y - 0.2, bar_right, bar_y + 0.2)
    wire(cell, MET2, bar_right, bar_y, vfl_column, bar_y, 0.4)
    fs_vfl = at("floating_shifter", 0, 11.77)
    route(cell, MET2, [fs_vfl, (vfl_column, fs_vfl[1])], MET2)


def draw_core(macro):
    cell, at = macro.top, macro.at
    strap_end = CORE_RIGHT + 1.4
    bar = WIDTH - 28

    # pg and ng: off the predrivers' met2 plates, down to met1 in the gap and on to the output stage's bars
    pg_low, pg_high = at("high_predriver", 14.1, 3.0)[1], at("high_predriver", 14.1, 21.5)[1]
    rect(cell, MET2, CORE_RIGHT - 0.6, pg_low, strap_end, pg_high)
    plate(cell, [MET1, MET2], [VIA], CORE_RIGHT + 0.2, pg_low, strap_end, pg_high)
    rect(cell, MET1, CORE_RIGHT + 0.2, pg_low, bar + 1, pg_high)
    ng_low, ng_high = at("output_stage", 88.0, 0)[1], at("output_stage", 80.5, 0)[1]
    rect(cell, MET2, CORE_RIGHT - 1.0, ng_low, strap_end, ng_high)
    plate(cell, [MET1, MET2], [VIA], CORE_RIGHT + 0.2, ng_low, strap_end, ng_high)
    rect(cell, MET1, CORE_RIGHT + 0.2, ng_low, bar + 1, ng_high)

    # a: from the floating shifter's column up to the high predriver's input
    a_from = at("floating_shifter", -4.54, 6.0)
    # the input pad has met2 of the first stage above it, so the wire comes in on met1 from outside the block
    a_to = at("high_predriver", 0.3, 12.4)
    a_column = a_from[0] - 1.74
    a_drop = a_to[0] - 1.3
    route(cell, MET1, [a_from, (a_column, a_from[1]), (a_column, a_to[1]), (a_drop, a_to[1])], MET1)
    wire(cell, MET1, a_drop, a_to[1], a_to[0], a_to[1], 0.3)

    # hs_on and hs_off: out below the floating shifter (hs_off around its vss vias), then to the column
    hs_off = at("floating_shifter", 4.12, 0.73)
    turn = (hs_off[0] - 0.68, hs_off[1])
    path(cell, MET2, [hs_off, turn, (turn[0], LOW_TOP + 2.075)], 0.3)
    via(cell, *hs_off)
    route(cell, MET2, [(turn[0], LOW_TOP + 2.075), (COLUMN["hs_off"], LOW_TOP + 2.075),
                       (COLUMN["hs_off"], NONOVERLAP_PORTS["hs_off"])], MET1)
    hs_on = at("floating_shifter", -4.12, 0.73)
    path(cell, MET2, [hs_on, (hs_on[0], LOW_TOP + 1.175)], 0.3)
    via(cell, *hs_on)
    route(cell, MET2, [(hs_on[0], LOW_TOP + 1.175), (COLUMN["hs_on"], LOW_TOP + 1.175),
                       (COLUMN["hs_on"], NONOVERLAP_PORTS["hs_on"])], MET1)

    # pg_back: across the high predriver to the column
    pg_back = at("high_predriver", 13.07, 29.98)
    route(cell, MET1, [pg_back, (COLUMN["pg_back"], pg_back[1]), (COLUMN["pg_back"], NONOVERLAP_PORTS["pg_back"])],
          MET1)
    for net in ("hs_off", "hs_on", "pg_back", "ls_on"):
        track(cell, NONOVERLAP_RIGHT - 0.2, COLUMN[net], NONOVERLAP_PORTS[net])

    # ls_on: on met1 from nonoverlap's track straight into the low predriver
    ls_on = at("low_predriver", 0.7, 12.42)
    y = NONOVERLAP_PORTS["ls_on"]
    path(cell, MET1, [(COLUMN["ls_on"], y), (ls_on[0] - 1.1, y), (ls_on[0] - 1.1, ls_on[1]), ls_on], 0.3)


def draw_logic(macro):
    cell, at = macro.top, macro.at

    # inputs from the left edge to the two input shifters
    def pin_centre(name):
        x1, y1, x2, y2 = PINS[name][3]
        return (x1 + x2) / 2, (y1 + y2) / 2

    for pin, shifter in (("trig", "shifter_trig"), ("en", "shifter_en")):
        start, end = pin_centre(pin), at(shifter, -8.89, 1.05)
        route(cell, MET3, [start, (end[0], start[1]), end], MET2)
    vdd = pin_centre("vdd")
    vdd_trig, vdd_en = at("shifter_trig", -8.74, 4.3), at("shifter_en", -8.74, 4.3)
    route(cell, MET3, [vdd, (vdd_trig[0], vdd[1]), vdd_en], MET1)
    route(cell, MET3, [(vdd_trig[0], vdd[1]), vdd_trig], MET1)

    # shifter outputs across the upper row to the column
    trig5 = at("shifter_trig", -5.10, 6.5)
    # thin, because control's v5 tap sits 0.675 um below it
    route(cell, MET2, [trig5, (COLUMN["trig5"], trig5[1]), (COLUMN["trig5"], NONOVERLAP_PORTS["trig5"])], MET1, 0.3)
    en5 = at("shifter_en", -5.10, 6.5)
    route(cell, MET2, [en5, (COLUMN["en5"], en5[1]), (COLUMN["en5"], CONTROL_PORTS["en5"])], MET1)

    # control and nonoverlap, joined in the column
    for net in ("ready", "ls_on"):
        route(cell, MET1, [(COLUMN[net], CONTROL_PORTS[net]), (COLUMN[net], NONOVERLAP_PORTS[net])], MET1)
    for net in ("trig5", "ready", "rail_on"):
        track(cell, NONOVERLAP_RIGHT - 0.2, COLUMN[net], NONOVERLAP_PORTS[net])
    for net in ("en5", "rail_on", "ls_on", "ready", "itimer"):
        track(cell, CONTROL_RIGHT - 0.2, COLUMN[net], CONTROL_PORTS[net])

    # rail_on: from control to nonoverlap, bias and both rails
    column = COLUMN["rail_on"]
    route(cell, MET2, [at("logic_rail", 118.0, 66.2), (at("logic_rail", 118.0, 0)[0], CHANNEL + 4.76),
                       (column, CHANNEL + 4.76), (column, LANE_B["rail_on"]),
                       (at("floating_rail", 130.16, 0)[0], LANE_B["rail_on"]), at("floating_rail", 130.16, -34.0)],
          MET2)
    stack(cell, column, NONOVERLAP_PORTS["rail_on"], MET1, MET4)
    stack(cell, column, CONTROL_PORTS["rail_on"], MET1, MET4)
    bias_rail_on = at("bias", 47.7, 1.9)
    route(cell, MET2, [bias_rail_on, (column, bias_rail_on[1])], MET4)

    # bias currents: the timer's into control, the floating rail's up over control, the logic rail's down
    itimer = at("bias", 40.96, -10.32)
    route(cell, MET2, [itimer, (itimer[0], GAP_ROW["itimer"]), (COLUMN["itimer"], GAP_ROW["itimer"]),
                       (COLUMN["itimer"], CONTROL_PORTS["itimer"])], MET1)
    irail = at("bias", 20.44, -10.32)
    rail_irail = at("floating_rail", 86.06, -35.0)
    route(cell, MET2, [irail, (irail[0], GAP_ROW["irail"]), (rail_irail[0], GAP_ROW["irail"]), rail_irail], MET2)
    ilogic = at("bias", 29.54, -10.32)
    ibias = at("logic_rail", 122.53, 72.0)
    route(cell, MET2, [ilogic, (ilogic[0], ibias[1]), ibias], MET1)

    # v5 and vss up the left edge, with a tap into each block
    v5_riser, vss_riser = LEFT + 4.0, at("shifter_trig", 0, -5.2)[0]
    top = at("shifter_en", 0, 0)[1]
    route(cell, MET3, [(v5_riser, LANE_A["v5"]), (v5_riser, top)], MET4, 1.0)
    route(cell, MET3, [(vss_riser, LANE_A["vss"]), (vss_riser, top)], MET4, 1.0)
    for shifter in ("shifter_trig", "shifter_en"):
        v5 = at(shifter, 0, 6.3)
        route(cell, MET1, [v5, (v5_riser, v5[1])], MET4)
        stack(cell, *at(shifter, 0, -5.2), MET1, MET4)
    route(cell, MET1, [at("nonoverlap", 30.0, 15.1), (v5_riser, at("nonoverlap", 30.0, 15.1)[1])], MET4)
    route(cell, MET2, [at("nonoverlap", 0.6, 10.0), (vss_riser, at("nonoverlap", 0.6, 10.0)[1])], MET4)
    bias_v5, bias_vss = at("bias", 45.0, -10.4), at("bias", 10.0, -10.4)
    route(cell, MET1, [bias_v5, (bias_v5[0], bias_v5[1] + 2.0), (v5_riser, bias_v5[1] + 2.0)], MET4)
    route(cell, MET1, [bias_vss, (bias_vss[0], bias_vss[1] + 1.0), (vss_riser, bias_vss[1] + 1.0)], MET4)
    control_v5 = at("control", 15.5, 15.1)
    stack(cell, *control_v5, MET1, MET4, flat=True)
    route(cell, MET4, [control_v5, (control_v5[0], control_v5[1] - 3.7), (v5_riser, control_v5[1] - 3.7)], MET4)
    control_vss = at("control", 0.6, 5.0)
    route(cell, MET2, [control_vss, (vss_riser, control_vss[1])], MET4)

    # vdd5: the pin's strap onto the logic rail's sheet
    rect(cell, MET2, 0, 63.4, at("logic_rail", 8.0, 0)[0], 70.4)


def draw_pins(macro):
    cell = macro.top
    labels = {MET1: MET1_LABEL, MET2: MET2_LABEL, MET3: MET3_LABEL}
    for name, (direction, use, layer, box) in PINS.items():
        rect(cell, layer, *box)
        label(cell, labels[layer], name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def write_lef(macro, path):
    """The macro's abstract: its size, each pin on its own metal, and every other metal as obstruction."""
    layout, top = macro.layout, macro.top
    box = top.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise SystemExit(f"pulser: the layout starts at ({box.left}, {box.bottom}), not at the LEF's origin")
    names = {LI: "li1", MET1: "met1", MET2: "met2", MET3: "met3", MET4: "met4", MET5: "met5"}
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "MACRO pulser", "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;", "  FOREIGN pulser 0 0 ;", f"  SIZE {box.width():.3f} BY {box.height():.3f} ;",
             "  SYMMETRY X Y ;"]
    pins = {}
    for name, (direction, use, layer, (x1, y1, x2, y2)) in PINS.items():
        pins.setdefault(layer, db.Region()).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {names[layer]} ;", f"        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;",
                  "    END", f"  END {name}"]

    # every block's metal as its extent on each layer, and the top's own wires as drawn
    lines.append("  OBS")
    for layer, name in names.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        covered = db.Region(top.shapes(index))
        for instance in top.each_inst():
            extent = instance.cell.bbox_per_layer(index)
            if not extent.empty():
                covered.insert(extent.transformed(instance.trans))
        covered = covered.merged() - pins.get(layer, db.Region())
        if covered.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        for piece in covered.decompose_trapezoids_to_region(db.TrapezoidDecompositionMode.TD_htrapezoids.to_i()).each():
            piece = piece.bbox()
            lines.append(f"      RECT {piece.left / 1000:.3f} {piece.bottom / 1000:.3f} "
                         f"{piece.right / 1000:.3f} {piece.top / 1000:.3f} ;")
    lines += ["  END", "END pulser", "", "END LIBRARY", ""]
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as lef:
        lef.write("\n".join(lines))


def draw():
    macro = Macro()
    for instance, (name, x, y, orientation) in PLACEMENT.items():
        macro.place(instance, name, x, y, orientation)
    draw_power(macro)
    draw_core(macro)
    draw_logic(macro)
    draw_pins(macro)
    return macro


if __name__ == "__main__":
    macro = draw()
    os.makedirs(GDS, exist_ok=True)
    macro.layout.write(os.path.join(GDS, "pulser.gds"))
    write_lef(macro, os.path.join(LEF, "pulser.lef"))
