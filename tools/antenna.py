#!/usr/bin/env python3
"""Runs Magic's antenna check with the kit's rules on one cell of a GDS and counts its violations."""

import argparse
import os
import re
import signal
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

# gds read, extract, antennacheck, as the kit's check_antenna.py drives it for a .mag
SCRIPT = """crashbackups stop
drc off
snap internal
gds read {gds}
load {cell} -dereference
select top cell
expand
extract do local
extract no all
extract all

set devices 0
foreach name [glob -nocomplain *.ext] {{
    set file [open $name]
    foreach line [split [read $file] "\\n"] {{
        if {{[regexp {{^(device|fet) }} $line]}} {{ incr devices }}
    }}
    close $file
}}
puts "antenna devices $devices"

feedback clear
antennacheck debug
antennacheck
puts "antenna feedback [feedback count]"
puts "antenna check done"
quit -noprompt
"""

VIOLATION = re.compile(r"^Antenna violation detected at plane (\S+)( contact)?\s*$", re.M)
RATIO = re.compile(r"^Effective antenna ratio (\S+) > limit (\S+)\s*$", re.M)


class AntennaError(Exception):
    pass


def figure(text, name):
    found = re.findall(rf"^antenna {name} (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise AntennaError(f"'antenna {name}' printed {len(found)} times, expected once")
    return int(found[0])


def parse(text):
    """Returns the violations per plane of a Magic antenna log; raises AntennaError on an incomplete log."""
    for marker in ("Running antenna checks.", "antennacheck finished.", "antenna check done"):
        if marker not in text:
            raise AntennaError(f"no '{marker}' in the log: the check did not complete")

    devices = figure(text, "devices")
    if devices == 0:
        raise AntennaError("the extraction holds no device, so no gate was checked")

    planes = [match[1] + (match[2] or "") for match in VIOLATION.finditer(text)]
    ratios = RATIO.findall(text)
    loose = len(re.findall(r"Antenna violation", text))
    if loose != len(planes) or len(ratios) != len(planes):
        raise AntennaError(f"{loose} violation lines, {len(planes)} that parse and {len(ratios)} ratio lines")

    # Magic marks every violation with feedback, so a count without feedback (or the reverse) is a misread log
    feedback = figure(text, "feedback")
    if (feedback > 0) != (len(planes) > 0):
        raise AntennaError(f"{len(planes)} violations but {feedback} feedback areas")

    return Counter(planes)


def run(gds, cell, log, timeout):
    work = log.parent / cell
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*.ext"):
        old.unlink()
    script = work / "antenna.tcl"
    script.write_text(SCRIPT.format(gds=gds.resolve(), cell=cell))
    pdk = os.environ.get("PDK", "sky130A")
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / pdk / "libs.tech/magic" / f"{pdk}.magicrc"
    if not rcfile.is_file():
        raise AntennaError(f"no Magic rules at {rcfile}")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]

    # Magic runs in its own session, so a time-out ends everything it started
    started = time.monotonic()
    process = subprocess.Popen(command, cwd=work, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, errors="replace", start_new_session=True)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        log.write_text(output + f"\nmagic timed out after {timeout} s\n")
        raise AntennaError(f"magic timed out after {timeout} s")
    seconds = time.monotonic() - started

    log.write_text(output + f"\nmagic exit status {process.returncode}, {seconds:.1f} s\n")
    if process.returncode != 0:
        raise AntennaError(f"magic exited with status {process.returncode}")
    return parse(output), figure(output, "devices"), seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("log", type=Path)
    parser.add_argument("--timeout", type=float, default=3600.0, help="seconds")
    args = parser.parse_args(argv)

    if not args.gds.is_file():
        print(f"antenna {args.cell}: FAIL, no GDS at {args.gds}")
        return 1
    args.log.parent.mkdir(parents=True, exist_ok=True)
    try:
        violations, devices, seconds = run(args.gds, args.cell, args.log, args.timeout)
    except AntennaError as error:
        print(f"antenna {args.cell}: FAIL, {error} (log {args.log})")
        return 1

    count = sum(violations.values())
    planes = ", ".join(f"{plane} {number}" for plane, number in sorted(violations.items()))
    print(f"antenna {args.cell}: {count} violations{' (' + planes + ')' if planes else ''}, "
          f"{devices} devices, {seconds:.1f} s (log {args.log})")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
