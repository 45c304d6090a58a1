#!/usr/bin/env python3
# Draws nonoverlap into build/gds/nonoverlap.gds: two rows of gate cells facing a channel
from gates import (GATE, HEIGHT, MARGIN, NMOS_TOP, RAIL, capacitor, channel, draw_gates, frame, label_ports, pad,
                   place, prune)
from shapes import MET1, MET1_LABEL, MET2, MET2_LABEL, label, rect, via, write_blocks

EDGE = 2.0                   # power straps left of the rows
STRAP_WIDTH = 1.2
CHANNEL = 10.8
WIDTH = 113.5                # the ports' right edge, where the top's column lands

# bottom row: armed latch, gated trigger, dead time and the high-side latch
LOWER = [
    ("Xready_inv", "logic_inverter", {"a": "ready", "y": "ready_b"}),
    ("Xtrig_inv", "logic_inverter", {"a": "trig5", "y": "trig_b"}),
    ("Xarm_set", "logic_aoi21", {"a1": "ready", "a2": "trig_b", "b": "armed", "y": "armed_b"}),
    ("Xarm_hold", "logic_nor2", {"a": "ready_b", "b": "armed_b", "y": "armed"}),
    ("Xgate_nand", "logic_nand2", {"a": "trig5", "b": "armed", "y": "t_b"}),
    ("Xgate_inv", "logic_inverter", {"a": "t_b", "y": "t"}),
    ("Xidle_inv", "logic_inverter", {"a": "t", "y": "idle"}),
    ("Xquiet_nor", "logic_nor2", {"a": "t", "b": "hs_on", "y": "quiet"}),
    ("Xdead", "logic_delay_dead", {"in": "t", "out": "dead"}),
    ("Xhs_gate", "logic_aoi22", {"a1": "t", "a2": "dead", "b1": "hs_on", "b2": "keep", "y": "hs_on_b"}),
    ("Xhs_drive", "logic_driver", {"a": "hs_on_b", "y": "hs_on"}),
    ("Xhold_timer", "logic_delay_timeout", {"in": "hs_on", "out": "hold_expired"}),
    ("Xdone_gate", "logic_oai31", {"a1": "pg_back_b", "a2": "hold_expired", "a3": "done", "b": "hs_on",
                                   "y": "keep"}),
    ("Xdone_inv", "logic_inverter", {"a": "keep", "y": "done"}),
    ("Xpg_inv", "logic_inverter", {"a": "pg_back", "y": "pg_back_b"}),
]

# top row, flipped: hs_off pulse and the ls_on release
UPPER = [
    ("Xoff_delay", "logic_delay_pulse", {"in": "quiet", "out": "off_end"}),
    ("Xwake_nand", "logic_nand2", {"a": "rail_on", "b": "ready_b", "y": "wake_b"}),
    ("XCW", "nonoverlap_wake_load", {"g": "wake_b"}),
    ("Xoff_end_nand", "logic_nand2", {"a": "wake_b", "b": "off_end", "y": "off_open"}),
    ("Xoff_nand", "logic_nand2", {"a": "quiet", "b": "off_open", "y": "hs_off_b"}),
    ("Xoff_drive", "logic_driver", {"a": "hs_off_b", "y": "hs_off"}),
    ("Xrelease_timer", "logic_delay_timeout", {"in": "quiet", "out": "released"}),
    ("Xok_nand", "logic_nand2", {"a": "off_end", "b": "pg_back", "y": "ok_b"}),
    ("Xok_inv", "logic_inverter", {"a": "ok_b", "y": "ok"}),
    ("Xfloor", "logic_delay_floor", {"in": "ok", "out": "floor"}),
    ("Xls_gate", "logic_oai21", {"a1": "floor", "a2": "released", "b": "idle", "y": "ls_on_b"}),
    ("Xls_drive", "logic_driver", {"a": "ls_on_b", "y": "ls_on"}),
]

# channel tracks: (net, level) and, for a port, True to run on to the right edge
TRACKS = [
    ("ready", 0, True),
    ("ready_b", 1),
    ("off_open", 1),
    ("hs_off", 1, True),
    ("trig5", 2, True),
    ("hs_on", 3, True),
    ("trig_b", 4),
    ("armed", 4),
    ("t", 4),
    ("floor", 4),
    ("ls_on", 4, True),
    ("armed_b", 5),
    ("t_b", 5),
    ("idle", 5),
    ("hs_off_b", 6),
    ("dead", 6),
    ("keep", 6),
    ("wake_b", 7),
    ("hs_on_b", 7),
    ("ok_b", 7),
    ("hold_expired", 7),
    ("done", 7),
    ("ls_on_b", 7),
    ("rail_on", 8, True),
    ("pg_back", 9, True),
    ("off_end", 10),
    ("pg_back_b", 10),
    ("quiet", 11),
    ("released", 11),
    ("ok", 12),
]


def draw_wake_load(layout):
    """XCW, a 4/4 gate capacitor on wake_b, as a row cell."""
    cell = layout.create_cell("nonoverlap_wake_load")
    gate_x, right = capacitor(cell, MARGIN, NMOS_TOP - 4, 4, 4, GATE)
    pad(cell, gate_x, GATE)
    width = round(right + MARGIN, 2)
    frame(cell, 0, width)
    return cell, width, {"g": (gate_x, GATE)}


def draw_nonoverlap(layout):
    cells = draw_gates(layout)
    cells["nonoverlap_wake_load"] = draw_wake_load(layout)
    block = layout.create_cell("nonoverlap")

    lower_pins, lower_end = place(block, cells, LOWER, EDGE, 0)
    upper_y = HEIGHT + CHANNEL
    upper_pins, upper_end = place(block, cells, UPPER, EDGE, upper_y, flipped=True)
    top = upper_y + HEIGHT
    if max(lower_end, upper_end) + 0.33 > WIDTH:
        raise ValueError("nonoverlap's rows run past its port edge")
    tracks = channel(block, lower_pins + upper_pins, TRACKS, HEIGHT, WIDTH)

    # v5 on a met1 strap across the channel, vss on a met2 strap up the left edge
    for low, high in ((0, RAIL), (HEIGHT - RAIL, HEIGHT), (upper_y, upper_y + RAIL), (top - RAIL, top)):
        rect(block, MET1, 0, low, EDGE, high)
    rect(block, MET1, 0, HEIGHT - RAIL, STRAP_WIDTH, upper_y + RAIL)
    rect(block, MET2, 0, 0, STRAP_WIDTH, top)
    for y in (RAIL / 2, top - RAIL / 2):
        for x in (0.3, 0.9):
            via(block, x, y)

    # ports
    label(block, MET1_LABEL, "v5", STRAP_WIDTH / 2, HEIGHT + CHANNEL / 2)
    label(block, MET2_LABEL, "vss", STRAP_WIDTH / 2, HEIGHT + CHANNEL / 2)
    label_ports(block, TRACKS, tracks, WIDTH)
    prune(layout, block)
    return block


if __name__ == "__main__":
    write_blocks(draw_nonoverlap)
