#!/usr/bin/env python3
# The 5 V gates of the timing logic as row cells, drawn once each into build/gds/logic_gates.gds
import klayout.db as db

from shapes import (
    CONTACT, HVI, IMPLANT, LENGTH, LI, LICON, MCON, MET1, MET1_LABEL, MET2, NPC, NSDM, NWELL, PAD_X, PAD_Y,
    POLY, POLY_ENDCAP, PSDM, RES_WIDTH, RPM, SD, STRAP, TAP_WIDTH, VIA, along, cut_positions, label, mos,
    nm, rect, serpentine_body, tap,
)

# row cell: vss rail at the bottom, v5 rail at the top, NMOS row, gap, PMOS row
HEIGHT = 15.4
RAIL = 0.6
PTAP = (RAIL / 2 - TAP_WIDTH / 2, RAIL / 2 + TAP_WIDTH / 2)
NTAP = (HEIGHT - PTAP[1], HEIGHT - PTAP[0])
NMOS_TOP = 4.9               # every NMOS hangs from here, so the 4 um driver fits
PMOS_BOTTOM = 6.5            # every PMOS stands on here, so the 8 um driver fits
WELL_BOTTOM = PMOS_BOTTOM - 0.33
WELL_TOP = NTAP[1] + 0.33

# lanes in the gap, bottom up: li link, gate pads (input pins), met1 output bars (output pins)
LINK = 5.25
GATE = 5.8
OUT = 6.3
BAR = 0.3
# Gate pads are narrow so that a strap 0.4 um away keeps 0.14 um of met1 space; a via1 still fits on them.
PAD_WIDE, PAD_TALL = 0.26, 0.37

MARGIN = 0.4                 # diffusion to the cell's side
GROUP_GAP = 0.7              # between the diffusions of one row
PITCH = SD + LENGTH
OUTWARD = 0.45               # li bars of nets inside one row, past the tallest device of that row

# delay cells
HEAD = 2.08                  # contact head past the body
BEND = 0.13                  # Magic's length of a bend at this pitch, over the segments' sum
RAMP = 2.3                   # li ramp bar under the NMOS
RAMP_DIFF = 2.9              # bottom of the capacitor and of XNC
CHARGE = 13.6                # met1 from XPC over the capacitor to the resistor
RES_TOP = CHARGE + BAR / 2 - HEAD
RES_LOWEST = RAMP - 0.1 + HEAD


def frame(cell, left, right, well_left=None):
    """Both rails, the vss tap from left to right, the v5 tap and its well from well_left, and hvi over all.

    The well and hvi reach 0.33 um into the neighbours, where theirs overlap them.
    """
    well_left = left if well_left is None else well_left
    rect(cell, MET1, left, 0, right, RAIL)
    rect(cell, MET1, left, HEIGHT - RAIL, right, HEIGHT)
    tap(cell, left, PTAP[0], right, PTAP[1], PSDM)
    tap(cell, well_left, NTAP[0], right, NTAP[1], NSDM)
    rect(cell, NWELL, well_left - 0.33, WELL_BOTTOM, right + 0.33, WELL_TOP)
    rect(cell, HVI, left - 0.33, -IMPLANT, right + 0.33, WELL_TOP)


def pad(cell, x, y, metal=True):
    """Poly pad on a gate column with licon and li, and an mcon and met1 pin pad if metal."""
    half = CONTACT / 2
    rect(cell, POLY, x - PAD_X / 2, y - PAD_Y / 2, x + PAD_X / 2, y + PAD_Y / 2)
    rect(cell, NPC, x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
    rect(cell, LICON, x - half, y - half, x + half, y + half)
    rect(cell, LI, x - PAD_X / 2, y - 0.125, x + PAD_X / 2, y + 0.125)
    if metal:
        rect(cell, MCON, x - half, y - half, x + half, y + half)
        rect(cell, MET1, x - PAD_WIDE / 2, y - PAD_TALL / 2, x + PAD_WIDE / 2, y + PAD_TALL / 2)


def mcon(cell, x, y):
    rect(cell, MCON, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)


def devices(cell, x, groups):
    """Diffusion groups from x, left to right, each a list of gate columns over a PMOS and an NMOS row.

    A group is (columns, pmos, nmos), where columns names each gate's net and pmos
    and nmos are (width of one gate, strip nets from the left) or None. A column
    whose group has one row only reaches down or up to the link lane. Returns the
    column centres as (net, x) pairs, the strips as (row, net, x, met1 span) and the right end.
    """
    columns, strips = [], []
    for names, pmos, nmos in groups:
        count = len(names)
        right = x + along(LENGTH, count)
        link_reach = PAD_Y / 2 + 0.05
        if nmos:
            width, nets = nmos
            above = PMOS_BOTTOM - NMOS_TOP if pmos else LINK + link_reach - NMOS_TOP
            centres, span = mos(cell, x, NMOS_TOP - width, width * count, LENGTH, count, above=above)
            rect(cell, NSDM, x - IMPLANT, NMOS_TOP - width - IMPLANT, right + IMPLANT, NMOS_TOP + IMPLANT)
            strips += [("n", net, centre, span) for net, centre in zip(nets, centres)]
        if pmos:
            width, nets = pmos
            below = POLY_ENDCAP if nmos else PMOS_BOTTOM - LINK + link_reach
            centres, span = mos(cell, x, PMOS_BOTTOM, width * count, LENGTH, count, below=below)
            rect(cell, PSDM, x - IMPLANT, PMOS_BOTTOM - IMPLANT, right + IMPLANT, PMOS_BOTTOM + width + IMPLANT)
            strips += [("p", net, centre, span) for net, centre in zip(nets, centres)]
        columns += [(name, x + SD + LENGTH / 2 + index * PITCH) for index, name in enumerate(names)]
        x = right + GROUP_GAP
    return columns, strips, x - GROUP_GAP


def connect(cell, columns, strips, inputs, skip=()):
    """Straps to the rails, output bars in the gap, li bars outside a row, and the gate pads.

    Inputs get a met1 pin pad on their columns. A net that has strips in both
    rows or drives a column gets a met1 bar on the output lane, and a net with
    several strips in one row an li bar past that row. Nets in skip are left to the caller.
    """
    nmos_low = min((span[0] for row, _, _, span in strips if row == "n"), default=NMOS_TOP)
    pmos_high = max((span[1] for row, _, _, span in strips if row == "p"), default=PMOS_BOTTOM)
    for row, net, x, span in strips:
        if net == "v5" and row == "p":
            rect(cell, MET1, x - STRAP / 2, span[1] - 0.1, x + STRAP / 2, HEIGHT - RAIL + 0.05)
        elif net == "vss" and row == "n":
            rect(cell, MET1, x - STRAP / 2, RAIL - 0.05, x + STRAP / 2, span[0] + 0.1)
        elif net == "v5":
            rect(cell, MET1, x - STRAP / 2, span[0], x + STRAP / 2, HEIGHT - RAIL + 0.05)
        elif net == "vss":
            rect(cell, MET1, x - STRAP / 2, RAIL - 0.05, x + STRAP / 2, span[1])

    for net, x in columns:
        if net in inputs:
            pad(cell, x, GATE)
    joined = {}
    for net, x in columns:
        if net in inputs:
            joined.setdefault(net, []).append(x)
    for net, xs in joined.items():
        if len(xs) > 1:
            rect(cell, MET1, min(xs), GATE - 0.15, max(xs), GATE + 0.15)

    outputs = {}
    nets = {net for _, net, _, _ in strips} - {"v5", "vss"} - set(skip)
    for net in sorted(nets):
        mine = [(row, x, span) for row, name, x, span in strips if name == net]
        gates = [x for name, x in columns if name == net]
        rows = {row for row, _, _ in mine}
        if len(rows) == 2 or gates:
            xs = [x for _, x, _ in mine] + gates
            rect(cell, MET1, min(xs) - PAD_WIDE / 2, OUT - BAR / 2, max(xs) + PAD_WIDE / 2, OUT + BAR / 2)
            for row, x, span in mine:
                if row == "n":
                    rect(cell, MET1, x - STRAP / 2, span[1] - 0.1, x + STRAP / 2, OUT)
                else:
                    rect(cell, MET1, x - STRAP / 2, OUT, x + STRAP / 2, span[0] + 0.1)
            for x in gates:
                pad(cell, x, GATE)
                rect(cell, MET1, x - PAD_WIDE / 2, GATE, x + PAD_WIDE / 2, OUT)
            pin = mine[0][1]
            rect(cell, MET1, pin - PAD_WIDE / 2, OUT - PAD_TALL / 2, pin + PAD_WIDE / 2, OUT + PAD_TALL / 2)
            outputs[net] = (pin, OUT)
        elif len(mine) > 1:
            row = mine[0][0]
            xs = [x for _, x, _ in mine]
            if row == "p":
                bar = pmos_high + OUTWARD
                for _, x, span in mine:
                    rect(cell, LI, x - CONTACT / 2, span[1] - 0.1, x + CONTACT / 2, bar)
            else:
                bar = nmos_low - OUTWARD
                for _, x, span in mine:
                    rect(cell, LI, x - CONTACT / 2, bar, x + CONTACT / 2, span[0] + 0.1)
            rect(cell, LI, min(xs) - CONTACT / 2, bar - 0.125, max(xs) + CONTACT / 2, bar + 0.125)
    return outputs


def gate(layout, name, groups, inputs, output="y"):
    """A plain gate: its groups from the left margin, every input a column, the output on the output lane."""
    cell = layout.create_cell(name)
    columns, strips, right = devices(cell, MARGIN, groups)
    width = round(right + MARGIN, 2)
    outputs = connect(cell, columns, strips, inputs)
    frame(cell, 0, width)
    pins = {net: (x, GATE) for net, x in columns if net in inputs}
    pins[output] = outputs[output]
    return cell, width, pins


def draw_inverter(layout):
    return gate(layout, "logic_inverter", [(["a"], (2, ["v5", "y"]), (1, ["vss", "y"]))], ["a"])


def draw_driver(layout):
    return gate(layout, "logic_driver", [(["a"], (8, ["v5", "y"]), (4, ["vss", "y"]))], ["a"])


def draw_nand2(layout):
    return gate(layout, "logic_nand2", [(["a", "b"], (2, ["y", "v5", "y"]), (2, ["y", "mid", "vss"]))],
                ["a", "b"])


def draw_nor2(layout):
    return gate(layout, "logic_nor2", [(["a", "b"], (4, ["v5", "mid", "y"]), (1, ["vss", "y", "vss"]))],
                ["a", "b"])


def draw_aoi21(layout):
    groups = [(["a1", "a2"], (4, ["v5", "mid", "v5"]), (2, ["y", "stack", "vss"])),
              (["b"], (4, ["mid", "y"]), (1, ["y", "vss"]))]
    return gate(layout, "logic_aoi21", groups, ["a1", "a2", "b"])


def draw_aoi22(layout):
    groups = [(["a1", "a2"], (4, ["v5", "mid", "v5"]), (2, ["y", "stack_a", "vss"])),
              (["b1", "b2"], (4, ["y", "mid", "y"]), (2, ["y", "stack_b", "vss"]))]
    return gate(layout, "logic_aoi22", groups, ["a1", "a2", "b1", "b2"])


def draw_oai21(layout):
    groups = [(["a1", "a2"], (4, ["v5", "mid", "y"]), (2, ["stack", "y", "stack"])),
              (["b"], (2, ["y", "v5"]), (2, ["stack", "vss"]))]
    return gate(layout, "logic_oai21", groups, ["a1", "a2", "b"])


def draw_oai31(layout):
    groups = [(["a1", "a2", "a3"], (4, ["v5", "upper", "lower", "y"]), (2, ["stack", "y", "stack", "y"])),
              (["b"], (2, ["y", "v5"]), (2, ["stack", "vss"]))]
    return gate(layout, "logic_oai31", groups, ["a1", "a2", "a3", "b"])


def draw_schmitt(layout):
    # XNF and XPF sit right of the inverting stacks, each in one row only, their gates on the li link
    groups = [(["a", "a"], (2, ["v5", "upper", "y"]), (1, ["vss", "lower", "y"])),
              (["y"], None, (1, ["lower", "v5"])),
              (["y"], (1, ["upper", "vss"]), None)]
    cell = layout.create_cell("logic_schmitt")
    columns, strips, right = devices(cell, MARGIN, groups)
    width = round(right + MARGIN, 2)
    connect(cell, columns, strips, ["a"], skip=["y"])

    # y: the stacks' shared strip, then the li link over to both feedback gates
    output = [x for row, net, x, _ in strips if net == "y"][0]
    spans = {row: span for row, net, _, span in strips if net == "y"}
    rect(cell, MET1, output - STRAP / 2, spans["n"][1] - 0.1, output + STRAP / 2, spans["p"][0] + 0.1)
    rect(cell, MET1, output - PAD_WIDE / 2, OUT - PAD_TALL / 2, output + PAD_WIDE / 2, OUT + PAD_TALL / 2)
    feedback = [x for net, x in columns if net == "y"]
    for x in feedback:
        pad(cell, x, LINK, metal=False)
    rect(cell, LI, output - CONTACT / 2 - 0.04, LINK - 0.125, max(feedback), LINK + 0.125)
    mcon(cell, output, LINK)

    frame(cell, 0, width)
    pins = {"a": (columns[0][1], GATE), "y": (output, OUT)}
    return cell, width, pins


def serpentine(cell, x, top, length, lowest=RES_LOWEST, even=False):
    """A res_high_po of the given length as the fewest segments that fit between top and lowest, from x.

    The first head sits above the leftmost segment and the last one at the far
    end of the rightmost, below it for an odd count of segments and above it for
    an even one. Magic adds BEND for each bend to the segments' sum, so the drop
    is set for its length. Returns both heads' x and li span, and the box.
    """
    segments = 2 if even else 1
    while (length - (segments - 1) * BEND) / segments > top - lowest:
        segments += 2
    drop = round((length - (segments - 1) * BEND) / segments / 0.005) * 0.005
    bottom = top - drop
    lefts = serpentine_body(cell, x, bottom, top, segments)

    # heads: poly past the body with a 2 um licon and li; met1 on the upper one only
    ends = []
    for left, up in ((lefts[0], True), (lefts[-1], even)):
        head = (top, top + HEAD) if up else (bottom - HEAD, bottom)
        middle = left + RES_WIDTH / 2
        rect(cell, POLY, left, head[0], left + RES_WIDTH, head[1])
        cut = (head[0], head[1] - 0.08) if up else (head[0] + 0.08, head[1])
        rect(cell, LICON, middle - 0.095, cut[0], middle + 0.095, cut[1])
        li = (head[0] - 0.08, head[1]) if up else (head[0], head[1] + 0.08)
        rect(cell, LI, left, li[0], left + RES_WIDTH, li[1])
        if up:
            for cut_y in cut_positions(li[0] + 0.05, li[1] - 0.05, CONTACT, 0.19):
                mcon(cell, middle, cut_y)
            rect(cell, MET1, middle - 0.16, li[0], middle + 0.16, li[1])
        ends.append((middle, li))
    box = (x, bottom if even else bottom - HEAD, lefts[-1] + RES_WIDTH, top + HEAD)
    rect(cell, RPM, box[0] - 0.2, box[1] - 0.2, box[2] + 0.2, box[3] + 0.2)
    rect(cell, PSDM, box[0] - 0.11, box[1] - 0.11, box[2] + 0.11, box[3] + 0.11)
    rect(cell, NPC, box[0] - 0.095, box[1] - 0.095, box[2] + 0.095, box[3] + 0.095)
    return ends, box


def capacitor(cell, x, y, width, length, contact_y):
    """An NMOS gate capacitor with its diffusion at vss, the gate on one pad at contact_y.

    Returns the pad's x and the right edge of the diffusion.
    """
    above = contact_y > y
    reach = abs(contact_y - (y + width if above else y)) + PAD_Y / 2
    strips, span = mos(cell, x, y, width, length, 1, below=POLY_ENDCAP if above else reach,
                       above=reach if above else POLY_ENDCAP)
    right = x + along(length, 1)
    rect(cell, NSDM, x - IMPLANT, y - IMPLANT, right + IMPLANT, y + width + IMPLANT)
    middle = x + SD + length / 2
    pad(cell, middle, contact_y, metal=False)
    for centre in strips:
        rect(cell, MET1, centre - STRAP / 2, RAIL - 0.05, centre + STRAP / 2, span[0] + 0.1)
    return middle, right


def draw_delay(layout, name, resistance, capacitance, output):
    """Rising-edge delay: resistor and capacitor left of the logic, all in one row cell.

    The resistor takes charge at its upper head over the capacitor, and ramp
    reaches its lower head, the capacitor's gate and the squaring inverter's gate
    on an li bar under the NMOS.
    """
    cell = layout.create_cell(name)
    ends, box = serpentine(cell, 1.0, RES_TOP, resistance)
    cap_width, cap_length = capacitance
    cap_x = box[2] + 1.5
    _, cap_right = capacitor(cell, cap_x, RAMP_DIFF, cap_width, cap_length, RAMP)
    logic = cap_right + 1.2

    # XPC and XNC, the input inverter, the squaring inverter and the output inverter
    groups = [(["in_b"], (2, ["charge", "v5"]), (2, ["ramp", "vss"])),
              (["in"], (2, ["in_b", "v5"]), (1, ["in_b", "vss"])),
              (["ramp"], (1, ["v5", "sharp_b"]), (1, ["vss", "sharp_b"])),
              (["sharp_b"], (output[0], ["v5", "out"]), (output[1], ["vss", "out"]))]
    columns, strips, right = devices(cell, logic, groups)
    width = round(right + MARGIN, 2)
    outputs = connect(cell, columns, strips, ["in"], skip=["ramp", "charge"])

    # ramp on li under the NMOS, onto a pad under the squaring gate
    ramp_x = [x for row, net, x, _ in strips if net == "ramp"][0]
    square_x = [x for net, x in columns if net == "ramp"][0]
    rect(cell, POLY, square_x - LENGTH / 2, RAMP, square_x + LENGTH / 2, NMOS_TOP - 1)
    pad(cell, square_x, RAMP, metal=False)
    rect(cell, LI, ramp_x - CONTACT / 2, RAMP, ramp_x + CONTACT / 2, RAMP_DIFF + 0.3)
    lower = ends[1]
    rect(cell, LI, lower[0] - CONTACT / 2, RAMP - 0.125, lower[0] + CONTACT / 2, lower[1][0] + 0.1)
    rect(cell, LI, lower[0] - CONTACT / 2, RAMP - 0.125, square_x, RAMP + 0.125)

    # charge up over the capacitor to the upper head
    charge_x = [x for row, net, x, _ in strips if net == "charge"][0]
    charge_top = [span[1] for row, net, _, span in strips if net == "charge"][0]
    upper = ends[0]
    rect(cell, MET1, charge_x - STRAP / 2, charge_top - 0.1, charge_x + STRAP / 2, CHARGE + BAR / 2)
    rect(cell, MET1, upper[0] - 0.16, CHARGE - BAR / 2, charge_x + STRAP / 2, CHARGE + BAR / 2)

    frame(cell, 0, width, well_left=logic - 0.1)
    pins = {"in": [(x, GATE) for net, x in columns if net == "in"][0], "out": outputs["out"]}
    return cell, width, pins


def draw_wake(layout, inverter, schmitt):
    """Start inverter, XPC and XNC of the wake timer, between its output inverter and its Schmitt trigger.

    The resistor and the capacitor do not fit a row cell, so the block places
    them and wires charge and itimer to this cell's pins. done_b runs from the
    trigger back to the inverter on the li link under the gate pads.
    """
    cell = layout.create_cell("logic_delay_wake")
    inverter_cell, inverter_width, inverter_pins = inverter
    schmitt_cell, schmitt_width, schmitt_pins = schmitt
    groups = [(["start"], (2, ["v5", "start_b"]), (1, ["vss", "start_b"])),
              (["start_b"], (2, ["charge", "v5"]), (2, ["vss", "itimer"]))]
    columns, strips, right = devices(cell, inverter_width + MARGIN, groups)
    front = round(right + MARGIN, 2)
    outputs = connect(cell, columns, strips, ["start"])
    width = front + schmitt_width
    itimer_x, itimer_span = [(x, span) for row, net, x, span in strips if net == "itimer"][0]
    rect(cell, MET1, itimer_x - STRAP / 2, itimer_span[1] - 0.1, itimer_x + STRAP / 2, OUT)
    rect(cell, MET1, itimer_x - PAD_WIDE / 2, OUT - PAD_TALL / 2, itimer_x + PAD_WIDE / 2, OUT + PAD_TALL / 2)
    outputs["itimer"] = (itimer_x, OUT)

    cell.insert(db.CellInstArray(inverter_cell.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(schmitt_cell.cell_index(), db.Trans(db.Vector(nm(front), 0))))
    frame(cell, inverter_width, front)

    # itimer over to the trigger's input
    itimer = outputs["itimer"]
    trigger = (front + schmitt_pins["a"][0], GATE)
    rect(cell, MET1, itimer[0] - PAD_WIDE / 2, OUT - BAR / 2, trigger[0] + PAD_WIDE / 2, OUT + BAR / 2)
    rect(cell, MET1, trigger[0] - PAD_WIDE / 2, GATE, trigger[0] + PAD_WIDE / 2, OUT)

    # done_b back along the link lane to the output inverter's gate
    done_b = front + schmitt_pins["y"][0]
    square = inverter_pins["a"][0]
    rect(cell, LI, square - CONTACT / 2, LINK - 0.125, done_b + CONTACT / 2, LINK + 0.125)
    rect(cell, LI, square - CONTACT / 2, LINK, square + CONTACT / 2, GATE)

    # charge taken up from XPC's drain strip in the PMOS row
    charge_x = [x for row, net, x, _ in strips if net == "charge"][0]
    pins = {"start": [(x, GATE) for net, x in columns if net == "start"][0],
            "charge": (charge_x, PMOS_BOTTOM + 1.0),
            "itimer": itimer,
            "done": inverter_pins["y"]}
    rect(cell, MET1, charge_x - PAD_WIDE / 2, PMOS_BOTTOM + 0.8, charge_x + PAD_WIDE / 2, PMOS_BOTTOM + 1.2)
    return cell, width, pins


# blocks: rows of these cells with a channel of met1 tracks between them, met2 from each pin to its track
TRACK_PITCH = 0.7
TRACK_START = RAIL + 0.6     # first track's centre from the rows' rail
BRANCH = 0.2
VIA_CUT = 0.15


def place(block, cells, row, x, y, flipped=False):
    """Instances of row, a list of (instance, cell, {pin: net}), side by side from (x, y).

    A flipped row has its v5 rail at y and its vss rail at the top. Returns the pins
    as (net, x, y) and the row's right end.
    """
    pins = []
    for _, name, nets in row:
        cell, width, cell_pins = cells[name]
        if flipped:
            trans = db.Trans(db.Trans.M0, nm(x), nm(y + HEIGHT))
        else:
            trans = db.Trans(nm(x), nm(y))
        block.insert(db.CellInstArray(cell.cell_index(), trans))
        for pin, net in nets.items():
            px, py = cell_pins[pin]
            pins.append((net, x + px, y + HEIGHT - py if flipped else y + py))
        x += width
    return pins, x


def landing(cell, x, y):
    """via1 with a narrow met2 pad, onto met1 already there."""
    rect(cell, VIA, x - VIA_CUT / 2, y - VIA_CUT / 2, x + VIA_CUT / 2, y + VIA_CUT / 2)
    rect(cell, MET2, x - PAD_WIDE / 2, y - 0.16, x + PAD_WIDE / 2, y + 0.16)


def channel(block, pins, tracks, bottom, right=None):
    """met1 tracks from bottom up, one level a net as tracks gives it, and a met2 branch from every pin.

    A net in tracks as (net, level, True) runs on to right, where the level above
    the block lands on it. Raises on two nets that share a level and meet, or on
    branches of two nets that would touch.
    """
    levels = {}
    branches = []
    for net, level, *port in tracks:
        y = bottom + TRACK_START + level * TRACK_PITCH
        xs = [px for name, px, _ in pins if name == net]
        if not xs:
            raise ValueError(f"no pin on {net}")
        high = right if port and port[0] else max(xs) + 0.2
        span = (min(xs) - 0.2, high)
        for other, other_span in levels.get(level, []):
            if span[0] < other_span[1] + 0.2 and other_span[0] < span[1] + 0.2:
                raise ValueError(f"{net} and {other} meet on level {level}")
        levels.setdefault(level, []).append((net, span))
        rect(block, MET1, span[0], y - BAR / 2, span[1], y + BAR / 2)
        for name, px, py in pins:
            if name != net:
                continue
            landing(block, px, py)
            landing(block, px, y)
            rect(block, MET2, px - BRANCH / 2, min(py, y), px + BRANCH / 2, max(py, y))
            branches.append((net, px, min(py, y) - 0.16, max(py, y) + 0.16))
    for index, (net, x, low, high) in enumerate(branches):
        for other, other_x, other_low, other_high in branches[index + 1:]:
            if other != net and abs(x - other_x) < 0.4 - 1e-6 and low < other_high + 0.14 and other_low < high + 0.14:
                raise ValueError(f"branches of {net} and {other} touch at x {x:.2f}")
    return {net: bottom + TRACK_START + level * TRACK_PITCH for net, level, *_ in tracks}


def label_ports(block, entries, tracks, right):
    """Labels each port's channel track at the block's right edge; entries are the block's track list."""
    for net, _, *port in entries:
        if port and port[0]:
            label(block, MET1_LABEL, net, right - 0.3, tracks[net])


def prune(layout, block):
    """Drops the gate cells that block does not use, so that its GDS has one top cell."""
    for index in list(layout.each_top_cell()):
        if index != block.cell_index():
            layout.prune_cell(index, -1)


def draw_gates(layout):
    """Every gate cell into layout, as {name: (cell, width, pins)}."""
    cells = {}
    for draw in (draw_inverter, draw_driver, draw_nand2, draw_nor2, draw_aoi21, draw_aoi22, draw_oai21,
                 draw_oai31, draw_schmitt):
        drawn = draw(layout)
        cells[drawn[0].name] = drawn
    # resistor, capacitor (W, L) and the output inverter's PMOS and NMOS widths
    delays = {"logic_delay_dead": (28.5, (6, 6), (2, 1)),
              "logic_delay_floor": (10, (4, 4), (4, 2)),
              "logic_delay_pulse": (43, (6, 6), (2, 1)),
              "logic_delay_timeout": (190, (10, 10), (4, 2))}
    for name, (resistance, capacitance, output) in delays.items():
        cells[name] = draw_delay(layout, name, resistance, capacitance, output)
    cells["logic_delay_wake"] = draw_wake(layout, cells["logic_inverter"], cells["logic_schmitt"])
    return cells


if __name__ == "__main__":
    import os
    folder = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(folder, exist_ok=True)
    gates_layout = db.Layout()
    gates_layout.dbu = 0.001
    draw_gates(gates_layout)
    gates_layout.write(os.path.join(folder, "logic_gates.gds"))
