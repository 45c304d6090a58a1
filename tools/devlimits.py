#!/usr/bin/env python3
"""Largest gate-source and drain-source voltage of every MOS device of a simulated deck.

The deck writes its node voltages to a raw file; this script flattens the deck's netlist, finds every kit
MOS device and reads its terminals' waveforms. Run as a signoff post script it takes both from $SIGNOFF_DIR.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

GROUND = {"0", "gnd"}
MOS = re.compile(r"^sky130_fd_pr__(?:rf_|esd_)?([np])fet_\w+$")


class LimitError(Exception):
    pass


@dataclass
class Device:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str


@dataclass
class Subcircuit:
    ports: list
    lines: list


# netlist reading

def logical_lines(path, root, seen=None):
    """Lines of a SPICE file with continuations joined, comments dropped and includes followed."""
    seen = set() if seen is None else seen
    path = Path(path)
    if not path.is_file():
        raise LimitError(f"netlist not found: {path}")
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    joined = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s;|\s\$\s", line)[0].strip()
        if line.startswith("+"):
            if not joined:
                raise LimitError(f"continuation with nothing before it in {path}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    result = []
    in_control = False
    for line in joined:
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
        elif lower.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif lower.startswith(".include") or lower.startswith(".inc "):
            name = line.split(None, 1)[1].strip().strip("'\"")
            name = name.replace("$ROOT", str(root))
            target = Path(name) if os.path.isabs(name) else path.parent / name
            if "sky130A/libs.tech" in str(target):
                continue
            result.extend(logical_lines(target, root, seen))
        else:
            result.append(lower)
    return result


def read_netlist(lines):
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise LimitError(f"nested .subckt {words[1]}")
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            current = Subcircuit(ports, [])
            subcircuits[words[1]] = current
        elif words[0] == ".ends":
            if current is None:
                raise LimitError(".ends without .subckt")
            current = None
        elif current is not None:
            current.lines.append(words)
        else:
            top.append(words)
    if current is not None:
        raise LimitError("a .subckt has no .ends")
    return subcircuits, top


def instance_parts(words):
    """Nodes and subcircuit name of an X line."""
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    if len(positional) < 2:
        raise LimitError(f"instance line too short: {' '.join(words)}")
    return positional[:-1], positional[-1]


def flatten(subcircuits, lines, prefix, mapping, devices, depth=0):
    if depth > 50:
        raise LimitError("subcircuits nest deeper than 50 levels")

    def net(node):
        if node in GROUND:
            return "0"
        if node in mapping:
            return mapping[node]
        return prefix + node

    for words in lines:
        if not words[0].startswith("x"):
            continue
        nodes, model = instance_parts(words)
        name = prefix + words[0]
        found = MOS.match(model)
        if found:
            if len(nodes) != 4:
                raise LimitError(f"{name}: a MOS device needs 4 nodes, has {len(nodes)}")
            drain, gate, source, _ = (net(n) for n in nodes)
            devices.append(Device(name, found.group(1), drain, gate, source))
        elif model in subcircuits:
            inner = subcircuits[model]
            if len(inner.ports) != len(nodes):
                raise LimitError(f"{name}: {len(nodes)} nodes for {model}, which has {len(inner.ports)} ports")
            inner_map = {port: net(node) for port, node in zip(inner.ports, nodes)}
            flatten(subcircuits, inner.lines, name + ".", inner_map, devices, depth + 1)
        elif not model.startswith("sky130_fd_pr__"):
            raise LimitError(f"{name}: subcircuit {model} is not defined")


def mos_devices(deck, root):
    subcircuits, top = read_netlist(logical_lines(deck, root))
    devices = []
    flatten(subcircuits, top, "", {}, devices)
    if not devices:
        raise LimitError(f"no MOS device in {deck}")
    return devices


# raw file reading

def read_raw(path):
    """Node voltages of the first real plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise LimitError(f"raw file not found: {path}")
    data = path.read_bytes()
    names = []
    count = points = None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise LimitError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", errors="replace").strip()
        position = end + 1
        key = line.split(":", 1)[0].lower()
        if key == "flags" and "complex" in line.lower():
            raise LimitError(f"{path}: complex data, not a transient")
        elif key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            if count is None:
                raise LimitError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise LimitError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
    if count is None or points is None or not names:
        raise LimitError(f"{path}: header lacks the variables or the point count")
    if key == "binary":
        size = count * points * 8
        if len(data) - position < size:
            raise LimitError(f"{path}: {points} points announced, fewer written")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
    else:
        words = data[position:].decode("ascii", errors="replace").split()
        values = []
        try:
            for index in range(points):
                row = words[index * (count + 1):(index + 1) * (count + 1)]
                if len(row) != count + 1 or int(row[0]) != index:
                    raise ValueError
                values.append([float(w) for w in row[1:]])
        except ValueError:
            raise LimitError(f"{path}: garbled values near point {len(values)}")
        table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise LimitError(f"{path}: values that are not finite")
    waves = {}
    for index, name in enumerate(names):
        found = re.fullmatch(r"v\((.+)\)", name)
        waves[found.group(1) if found else name] = table[:, index]
    if "time" not in waves:
        raise LimitError(f"{path}: no time axis")
    return waves


# the figures

def stresses(device, waves):
    """Gate-source and drain-source waveforms: the source is an NMOS's lower diffusion, a PMOS's higher."""

    def wave(node):
        if node == "0":
            return np.zeros_like(waves["time"])
        if node not in waves:
            raise LimitError(f"{device.name}: node {node} is not in the raw file")
        return waves[node]

    drain, gate, source = wave(device.drain), wave(device.gate), wave(device.source)
    if device.polarity == "n":
        vgs = gate - np.minimum(drain, source)
    else:
        vgs = np.maximum(drain, source) - gate
    return np.abs(vgs), np.abs(drain - source)


def worst(devices, waves, start=0.0):
    keep = waves["time"] >= start
    if not np.any(keep):
        raise LimitError(f"no point at or after {start} s")
    best = {"vgs": (-1.0, None, 0.0), "vds": (-1.0, None, 0.0)}
    for device in devices:
        for key, values in zip(("vgs", "vds"), stresses(device, waves)):
            values = values[keep]
            index = int(np.argmax(values))
            if values[index] > best[key][0]:
                best[key] = (float(values[index]), device.name, float(waves["time"][keep][index]))
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--deck", default=os.path.join(folder, "run.sp"))
    parser.add_argument("--raw", default=os.path.join(folder, "limits.raw"))
    parser.add_argument("--root", default=os.getcwd(), help="what $ROOT stands for in includes")
    parser.add_argument("--start", type=float, default=0.0, help="ignore the waveforms before this time, in s")
    parser.add_argument("--delete", action="store_true", help="remove the raw file once read (it can exceed 100 MB)")
    args = parser.parse_args(argv)
    try:
        devices = mos_devices(args.deck, args.root)
        waves = read_raw(args.raw)
        best = worst(devices, waves, args.start)
    except LimitError as error:
        print(f"devlimits: {error}", file=sys.stderr)
        return 1
    finally:
        if args.delete and os.path.isfile(args.raw):
            os.remove(args.raw)
    for key in ("vgs", "vds"):
        value, name, time = best[key]
        print(f"{key}_max_v = {value:.4f}")
        print(f"worst {key} is {name} at {time * 1e9:.2f} ns")
    print(f"devices read: {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
