#!/usr/bin/env python3
# Assembles the whole macro from the drawn blocks: build/gds/pulser.gds and build/lef/pulser.lef
import os

import klayout.db as db

from shapes import (
    CUT, LI, MET1, MET1_LABEL, MET2, MET2_LABEL, MET3, MET3_LABEL, MET4, MET5, VIA, VIA2, VIA2_PAD, VIA3, VIA3_PAD,
    VIA_PAD, VIA_SIZE, cuts, label, nm, rect, via, via2, via3, wire,
)

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "gds")
LEF = os.path.join(ROOT, "build", "lef")

# floorplan: the logic rail at the bottom, the floating rail on top, and between them a channel with the
# 5 V logic on the left and the output stage on the right edge, its output side facing out
LEFT = 4.0                   # column for the logic pins
WIDTH = LEFT + 175.4         # the rails' width
GAP = 6.0                    # between blocks: deep n-well to foreign n-well is 4.5 um (Magic's nwell.7)
CHANNEL = 74.24 + GAP        # bottom of the channel
OUTPUT_TOP = CHANNEL + 91.7
RAIL_BOTTOM = OUTPUT_TOP + GAP
CORE_RIGHT = WIDTH - 28 - GAP

# block: (x, y, orientation), the block's own origin placed at (x, y)
PLACEMENT = {
    "logic_rail": (LEFT + 1.6, 0.33, db.DTrans.R0),
    "floating_rail": (LEFT + 1.6, RAIL_BOTTOM + 35.6, db.DTrans.R0),
    # the output edge (the block's bottom) on the macro's right edge, vh above vss
    "output_stage": (WIDTH, OUTPUT_TOP, db.DTrans.M135),
    "high_predriver": (CORE_RIGHT - 14.5, OUTPUT_TOP - 34.36, db.DTrans.R0),
    "low_predriver": (CORE_RIGHT - 16.62, CHANNEL + 0.125, db.DTrans.R0),
    # mirrored, so that a faces the high predriver
    "floating_shifter": (CORE_RIGHT - 14.9 - GAP - 5.015, OUTPUT_TOP - 34.36, db.DTrans.M90),
}

SIGNAL = 0.5
POWER = 1.5

# pins on the edges: the logic side on the left, the output side on the right
PINS = {
    "vh": ("INOUT", "POWER", MET2, (WIDTH - 2.5, OUTPUT_TOP - 74.78, WIDTH, OUTPUT_TOP)),
    "out": ("OUTPUT", "SIGNAL", MET3, (WIDTH - 2.5, CHANNEL, WIDTH, OUTPUT_TOP)),
    "vss": ("INOUT", "GROUND", MET2, (WIDTH - 2.5, CHANNEL, WIDTH, CHANNEL + 14.87)),
    "vdd5": ("INOUT", "POWER", MET2, (0, 63.4, 2.0, 70.8)),
}


class Macro:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("pulser")
        self.trans = {}

    def place(self, name, x, y, orientation):
        options = db.LoadLayoutOptions()
        options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
        path = os.path.join(GDS, name + ".gds")
        if not os.path.isfile(path):
            raise SystemExit(f"pulser: {path} is missing; build the block first")
        self.layout.read(path, options)
        block = self.layout.cell(name)
        trans = db.DTrans(orientation, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(block.cell_index(), trans))
        self.trans[name] = trans

    def at(self, block, x, y):
        point = self.trans[block] * db.DPoint(x, y)
        return point.x, point.y


def stack(cell, x, y, bottom, top):
    """Via pads and cuts at (x, y) from layer bottom up to layer top."""
    order = [MET1, MET2, MET3, MET4]
    low, high = order.index(bottom), order.index(top)
    if low <= 0 < high:
        via(cell, x, y)
    if low <= 1 < high:
        via2(cell, x, y)
    if low <= 2 < high:
        via3(cell, x, y)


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


def draw_power(macro):
    cell, at = macro.top, macro.at

    # vh: the output stage's band is the pin; a strap above it climbs to the floating rail's band
    band_top = OUTPUT_TOP
    plate(cell, [MET2], [], WIDTH - 2.5, band_top - 2, WIDTH, RAIL_BOTTOM + 20)
    plate(cell, [MET2, MET3], [VIA2], WIDTH - 2.5, RAIL_BOTTOM + 14, WIDTH, RAIL_BOTTOM + 20)
    rect(cell, MET3, WIDTH - 2.5, RAIL_BOTTOM + 14, WIDTH, RAIL_BOTTOM + 30)

    # vfl: out of the floating rail's band at its right end, down beside the vh strap into the gap above
    # the core, then down between the core and the output stage
    vfl_x = at("floating_rail", 167.5, 0)[0]
    band_y = at("floating_rail", 0, -1.75)[1]
    plate(cell, [MET2], [], vfl_x - 0.75, OUTPUT_TOP + 2, vfl_x + 0.75, band_y)
    lane = OUTPUT_TOP + 3
    core_gap = CORE_RIGHT + GAP / 2
    path(cell, MET2, [(vfl_x, lane), (core_gap, lane), (core_gap, CHANNEL + 42)], POWER)
    # the output stage's bar (cascode gate) and the high predriver's bottom bar (its NMOS sources)
    wire(cell, MET2, core_gap, CHANNEL + 42, WIDTH - 28 + 1, CHANNEL + 42, POWER)
    bar_left, bar_y = at("high_predriver", 1.6, 1.36)
    bar_right = at("high_predriver", 12.5, 1.36)[0]
    plate(cell, [MET1, MET2], [VIA], bar_left, bar_y - 0.2, bar_right, bar_y + 0.2)
    wire(cell, MET2, bar_right, bar_y, core_gap, bar_y, 0.4)
    # the floating shifter's bar, over the high predriver on met3
    fs_x, fs_y = at("floating_shifter", 0, 11.77)
    stack(cell, fs_x, fs_y, MET2, MET3)
    wire(cell, MET3, fs_x, fs_y, core_gap, fs_y, SIGNAL)
    stack(cell, core_gap, fs_y, MET2, MET3)

    # pg and ng: met1 straps across the gap to the output stage's gate bars
    pg = at("high_predriver", 14.1, 3.0), at("high_predriver", 14.1, 21.5)
    rect(cell, MET1, pg[0][0] - 0.5, pg[0][1], WIDTH - 28 + 1, pg[1][1])
    ng = at("low_predriver", 15.84, 4.0), at("low_predriver", 15.84, 11.0)
    ng_bar = at("output_stage", 84.3, 27.0)
    rect(cell, MET1, ng[0][0] - 0.5, ng_bar[1] - 3.5, WIDTH - 28 + 1, ng_bar[1] + 3.5)

    # a: the floating shifter's column to the high predriver's input pad
    a_from = at("floating_shifter", -4.3, 12.4)
    a_to = at("high_predriver", 0.9, 12.66)
    wire(cell, MET1, a_from[0], a_to[1], a_to[0], a_to[1], 0.5)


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
    for name, (x, y, orientation) in PLACEMENT.items():
        macro.place(name, x, y, orientation)
    draw_power(macro)
    draw_pins(macro)
    return macro


if __name__ == "__main__":
    macro = draw()
    os.makedirs(GDS, exist_ok=True)
    macro.layout.write(os.path.join(GDS, "pulser.gds"))
    write_lef(macro, os.path.join(LEF, "pulser.lef"))
