#!/usr/bin/env python3
"""Checks the kit's enclosures of diffusion and taps by hvi, psdm and nsdm on top cells of a GDS.

The sign-off decks do not report these rules, so the project runs them itself on every drawn block:

    diff/tap.22  hvi encloses each diffusion or tap that it touches by 0.18 um; one that crosses
                 hvi's edge counts as enclosed by 0
    psd.5a       psdm encloses each diffusion that it touches by 0.125 um
    psd.5b       psdm encloses each tap that it touches by 0.125 um
    nsd.5a       nsdm encloses each diffusion that it touches by 0.125 um
    nsd.5b       nsdm encloses each tap that it touches by 0.125 um

The kit excepts a butting edge (diffusion against a tap of the other implant) from the implant rules.
This check does not: the project draws no butted tap, and such an edge is reported.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# the kit's layer numbers, written out here and not taken from layout/shapes.py, so that a wrong number
# there is not shared by the check of what it draws
DIFF = (65, 20)
TAP = (65, 44)
HVI = (75, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# name, marking layer, marked layers, least enclosure in um
RULES = (
    ("diff/tap.22", HVI, (DIFF, TAP), 0.18),
    ("psd.5a", PSDM, (DIFF,), 0.125),
    ("psd.5b", PSDM, (TAP,), 0.125),
    ("nsd.5a", NSDM, (DIFF,), 0.125),
    ("nsd.5b", NSDM, (TAP,), 0.125),
)


class RuleError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def check_cell(layout, cell):
    """Returns {rule: [(enclosure um, (x, y)), ...]} for one cell, flattened, least enclosure first."""
    dbu = layout.dbu
    marked_by_layer = {layer: region(layout, cell, layer) for layer in (DIFF, TAP)}
    if all(shapes.is_empty() for shapes in marked_by_layer.values()):
        raise RuleError(f"{cell.name} holds no diffusion or tap, so there is nothing to check")
    found = {}
    for name, marker_layer, marked_layers, least in RULES:
        marker = region(layout, cell, marker_layer)
        marked = db.Region()
        for layer in marked_layers:
            marked += marked_by_layer[layer]
        touched = marked.interacting(marker)
        misses = []
        for pair in marker.enclosing_check(touched, round(least / dbu)).each():
            centre = pair.bbox().center()
            misses.append((pair.distance() * dbu, (centre.x * dbu, centre.y * dbu)))
        for piece in (touched - marker).each():
            centre = piece.bbox().center()
            misses.append((0.0, (centre.x * dbu, centre.y * dbu)))
        found[name] = sorted(misses)
    return found


def check_file(gds, cells=None):
    """Returns {cell: findings} for the named cells, or for every top cell of the GDS."""
    if not gds.is_file():
        raise RuleError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"{gds} does not read as a layout: {error}") from None
    if cells:
        chosen = []
        for name in cells:
            cell = layout.cell(name)
            if cell is None:
                raise RuleError(f"{gds} has no cell {name}")
            chosen.append(cell)
    else:
        chosen = list(layout.top_cells())
        if not chosen:
            raise RuleError(f"{gds} holds no cell")
    return {cell.name: check_cell(layout, cell) for cell in chosen}


def describe(cell, findings):
    count = sum(len(misses) for misses in findings.values())
    if not count:
        return f"implants {cell}: clean ({', '.join(findings)})"
    parts = []
    for name, misses in findings.items():
        if misses:
            where = ", ".join(f"({x:.3f}, {y:.3f})" for _, (x, y) in misses[:3])
            more = f" and {len(misses) - 3} more" if len(misses) > 3 else ""
            parts.append(f"{name}: {len(misses)}, least {misses[0][0]:.3f} um, at {where}{more}")
    return f"implants {cell}: {count} violations; " + "; ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", type=Path, nargs="+")
    parser.add_argument("--cell", action="append", help="a cell to check (default: every top cell)")
    args = parser.parse_args(argv)

    status = 0
    for gds in args.gds:
        try:
            results = check_file(gds, args.cell)
        except RuleError as error:
            print(f"implants {gds}: FAIL, {error}")
            status = 1
            continue
        for cell, findings in results.items():
            print(describe(cell, findings))
            if any(findings.values()):
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
