#!/usr/bin/env python3
"""Generates the sweep tables in doc/ from the log of a make sweep (make crossings, make powerup, make burst).

With --rows it tabulates the row verdicts that signoff sim prints; with --figures it tabulates the named
figures of every run. A line that looks like a verdict or a run but does not parse stops it.
"""

import argparse
import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>met|missed|not met)[^:]*: (?P<value>\S+) (?P<unit>.*?) "
                 r"\((?P<limit>[^)]*)\) at (?P<corner>\w+)")
RUN = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=[^:\s]+)*): (?P<figures>.*)$")
FIGURE = re.compile(r"(\w+)=([^,]+)")


class TableError(Exception):
    pass


def rows_table(lines):
    out = ["| Case | Row | Figure | Limit | Met |", "|---|---|---|---|---|"]
    for number, line in enumerate(lines, 1):
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise TableError(f"line {number}: a row verdict that does not parse: {line.strip()}")
        met = "yes" if match["verdict"] == "met" else "no"
        out.append(f"| {match['corner']} | {match['row']} | {match['value']} {match['unit']} | "
                   f"{match['limit']} | {met} |")
    if len(out) == 2:
        raise TableError("no row verdicts in the log")
    return out


def figures_table(lines, names):
    out = ["| Corner | Case | " + " | ".join(names) + " |", "|---" * (len(names) + 2) + "|"]
    for number, line in enumerate(lines, 1):
        if line.startswith(("row ", "Not a sign-off")) or not line.strip():
            continue
        match = RUN.match(line)
        if not match:
            raise TableError(f"line {number}: a run line that does not parse: {line.strip()}")
        figures = dict(FIGURE.findall(match["figures"]))
        missing = [name for name in names if name not in figures]
        if missing:
            raise TableError(f"line {number}: {match['bench']} at {match['corner']} printed no {', '.join(missing)}")
        case = match["at"].strip() or "-"
        out.append(f"| {match['corner']} | {case} | " + " | ".join(figures[name] for name in names) + " |")
    if len(out) == 2:
        raise TableError("no runs in the log")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log")
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--rows", action="store_true")
    group.add_argument("--figures", nargs="+")
    args = parser.parse_args(argv)
    try:
        path = Path(args.log)
        if not path.is_file():
            raise TableError(f"log not found: {path}")
        lines = path.read_text().splitlines()
        table = rows_table(lines) if args.rows else figures_table(lines, args.figures)
    except TableError as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
