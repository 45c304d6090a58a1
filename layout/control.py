#!/usr/bin/env python3
# Draws control into build/gds/control.gds: one row of gate cells, the wake timer's capacitor and resistor above its channel
import klayout.db as db

from gates import HEIGHT, RAIL, channel, draw_gates, label_ports, pad, place, prune, serpentine
from shapes import (HVI, IMPLANT, MET1, MET1_LABEL, MET2, MET2_LABEL, NSDM, PSDM, SD, TAP_WIDTH, along, label, mos,
                    nm, rect, tap, via, write_blocks)

EDGE = 2.0                   # power straps left of the row
STRAP_WIDTH = 1.2
CHANNEL = 6.4
TIMER_WIDTH, TIMER_LENGTH = 34, 20
TIMER_RESISTOR = 740
RESISTOR_DROP = 29.0         # longest segment of the serpentine
GATE_CLEAR = 0.4             # the capacitor's gate pad below its diffusion

ROW = [
    ("Xen_inv", "logic_inverter", {"a": "en5", "y": "en_b"}),
    ("Xrail", "logic_nand2", {"a": "en_b", "b": "ls_on", "y": "rail_on"}),
    ("Xtimer", "logic_delay_wake", {"start": "en5", "charge": "charge", "itimer": "itimer", "done": "done"}),
    ("Xdone_inv", "logic_inverter", {"a": "done", "y": "done_b"}),
    ("Xready", "logic_nor2", {"a": "en_b", "b": "done_b", "y": "ready"}),
]

# channel tracks: (net, level) and, for a port, True to run on to the right edge
TRACKS = [
    ("en5", 0, True),
    ("en_b", 1),
    ("rail_on", 2, True),
    ("ls_on", 3, True),
    ("done", 4),
    ("ready", 4, True),
    ("charge", 5),
    ("itimer", 6, True),
    ("done_b", 7),
]


def draw_control(layout):
    cells = draw_gates(layout)
    block = layout.create_cell("control")
    pins, row_end = place(block, cells, ROW, EDGE, 0)
    devices_y = HEIGHT + CHANNEL

    # XC: the timer capacitor above the channel, its gate pad below it and a vss tap down each side
    cap_x = EDGE + 1.0
    cap_y = devices_y + 1.0
    gate_y = cap_y - GATE_CLEAR
    cap_along = along(TIMER_LENGTH, 1)
    strips, _ = mos(block, cap_x, cap_y, TIMER_WIDTH, TIMER_LENGTH, 1, below=GATE_CLEAR + 0.135)
    rect(block, NSDM, cap_x - IMPLANT, cap_y - IMPLANT, cap_x + cap_along + IMPLANT, cap_y + TIMER_WIDTH + IMPLANT)
    gate_x = cap_x + SD + TIMER_LENGTH / 2
    pad(block, gate_x, gate_y)
    taps = []
    for strip, side in zip(strips, (-1, 1)):
        edge = cap_x if side < 0 else cap_x + cap_along
        inner = edge + side * 0.4
        outer = inner + side * TAP_WIDTH
        tap(block, min(inner, outer), cap_y, max(inner, outer), cap_y + TIMER_WIDTH, PSDM)
        taps.append((min(inner, outer), max(inner, outer)))
        for y in (cap_y + 4, cap_y + TIMER_WIDTH / 2, cap_y + TIMER_WIDTH - 4):
            rect(block, MET1, min(strip, inner), y - 0.3, max(strip, inner), y + 0.3)
    cap_top = cap_y + TIMER_WIDTH
    rect(block, MET1, taps[0][0], cap_top - 0.6, taps[1][1], cap_top)
    rect(block, MET1, 0, cap_y + TIMER_WIDTH / 2 - 0.3, taps[0][1], cap_y + TIMER_WIDTH / 2 + 0.3)
    rect(block, HVI, taps[0][0] - 0.2, gate_y - 0.4, taps[1][1] + 0.2, cap_top + 0.4)

    # XR: a serpentine with both heads at its lower end, drawn heads up and placed mirrored
    resistor = layout.create_cell("control_timer_resistor")
    ends, box = serpentine(resistor, 0, 0, TIMER_RESISTOR, lowest=-RESISTOR_DROP, even=True)
    resistor_x = taps[1][1] + 1.5
    resistor_y = devices_y + 0.6 + box[3]
    block.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Trans.M0, nm(resistor_x), nm(resistor_y))))
    head_pins = [(resistor_x + x, resistor_y - (li[1] - 0.2)) for x, li in ends]
    pins += [("charge",) + head_pins[0], ("itimer",) + head_pins[1], ("itimer", gate_x, gate_y)]
    right = max(resistor_x + box[2] + 0.2, row_end + 0.33)
    tracks = channel(block, pins, TRACKS, HEIGHT, right)

    # v5 on a short met1 strap from the rail, vss on a met2 strap up the left edge
    rect(block, MET1, 0, 0, EDGE, RAIL)
    rect(block, MET1, 0, HEIGHT - RAIL, EDGE, HEIGHT)
    rect(block, MET1, 0, HEIGHT - RAIL, STRAP_WIDTH, HEIGHT + 1.0)
    rect(block, MET2, 0, 0, STRAP_WIDTH, cap_top)
    for y in (RAIL / 2, cap_y + TIMER_WIDTH / 2):
        for x in (0.3, 0.9):
            via(block, x, y)

    # ports
    label(block, MET1_LABEL, "v5", STRAP_WIDTH / 2, HEIGHT + 0.4)
    label(block, MET2_LABEL, "vss", STRAP_WIDTH / 2, HEIGHT / 2)
    label_ports(block, TRACKS, tracks, right)
    prune(layout, block)
    return block


if __name__ == "__main__":
    write_blocks(draw_control)
