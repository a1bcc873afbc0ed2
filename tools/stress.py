#!/usr/bin/env python3
"""Worst terminal-pair voltage of every kit device against its breakdown rating."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

# RATINGS
# pairs of a MOS: gate to source, drain and body; drain to source; drain and source
# junctions to the body, judged only in reverse, because the pump relies on forward body bias
LOW_VOLTAGE = 1.95
THICK_GATE = 5.5
THICK_DRAIN = 10.5
MIM = 5.0
WELL_DIODE = 11.0

MOS = re.compile(r"sky130_fd_pr__([np])fet_(01v8\w*|g5v0d10v5|05v0_nvt|03v3_nvt)$")
CAPACITOR = re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]$")
DIODE = re.compile(r"sky130_fd_pr__(model__parasitic__)?diode_(\w+)$")
PASSED_OVER = re.compile(r"sky130_fd_pr__res_\w+$")


class StressError(Exception):
    pass


# NETLIST
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuits and top-level instances of a SPICE netlist, control blocks left out."""
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
        elif word == ".subckt":
            fields = [f for f in line.split()[1:] if "=" not in f]
            current = {"ports": [p.lower() for p in fields[1:]], "body": []}
            subcircuits[fields[0].lower()] = current
        elif word == ".ends":
            current = None
        elif word.startswith("."):
            continue
        else:
            (current["body"] if current else top).append(line)
    return subcircuits, top


def instance_nodes(line, subcircuits):
    line = re.sub(r"\s*=\s*", "=", line)
    fields = [f for f in line.split() if "=" not in f]
    name = fields[0].lower()
    kind = name[0]
    if kind == "x":
        return name, fields[-1].lower(), [n.lower() for n in fields[1:-1]]
    if kind in "rclvisedfghbmkwtuyoqjzpna":
        return name, None, []
    raise StressError(f"cannot read the element line {line!r}")


def flatten(subcircuits, lines, prefix="", mapping=None, depth=0):
    """Kit devices with their terminals as ngspice names the nodes."""
    if depth > 20:
        raise StressError("subcircuits nest more than 20 deep")
    mapping = mapping or {}
    devices = []
    for line in lines:
        name, model, nodes = instance_nodes(line, subcircuits)
        if model is None:
            continue
        resolved = []
        for node in nodes:
            if node in ("0", "gnd"):
                resolved.append("0")
            elif node in mapping:
                resolved.append(mapping[node])
            else:
                resolved.append(prefix + node)
        path = prefix + name
        if model in subcircuits:
            inner = subcircuits[model]
            if len(inner["ports"]) != len(resolved):
                raise StressError(f"{path}: {len(resolved)} nodes for {model}, "
                                  f"which has {len(inner['ports'])} ports")
            devices += flatten(subcircuits, inner["body"], path + ".",
                               dict(zip(inner["ports"], resolved)), depth + 1)
        elif model.startswith("sky130_fd_pr__"):
            devices.append((path, model, resolved))
        else:
            raise StressError(f"{path}: no subcircuit or kit device named {model}")
    return devices


# PAIRS
def pairs(model, nodes):
    """(label, plus node, minus node, rating, both_signs) for one device."""
    found = MOS.match(model)
    if found:
        if len(nodes) != 4:
            raise StressError(f"{model} with {len(nodes)} terminals")
        drain, gate, source, body = nodes
        thick = found.group(2) != "01v8" and not found.group(2).startswith("01v8")
        gate_rating = THICK_GATE if thick else LOW_VOLTAGE
        drain_rating = THICK_DRAIN if thick else LOW_VOLTAGE
        sign = 1 if found.group(1) == "n" else -1
        junction = [(drain, body), (source, body)] if sign > 0 else [(body, drain), (body, source)]
        return [("gs", gate, source, gate_rating, True),
                ("gd", gate, drain, gate_rating, True),
                ("gb", gate, body, gate_rating, True),
                ("ds", drain, source, drain_rating, True),
                ("db", junction[0][0], junction[0][1], drain_rating, False),
                ("sb", junction[1][0], junction[1][1], drain_rating, False)]
    if CAPACITOR.match(model):
        return [("plates", nodes[0], nodes[1], MIM, True)]
    found = DIODE.match(model)
    if found:
        # a diode's anode comes first: reverse is cathode above anode
        rating = 5.5 if "05v5" in found.group(2) else WELL_DIODE
        return [("reverse", nodes[1], nodes[0], rating, False)]
    if PASSED_OVER.match(model):
        return []
    raise StressError(f"no rating for the kit device {model}")


# WAVEFORMS
def read_raw(path):
    """Real vectors of an ngspice raw file, binary or ascii."""
    data = Path(path).read_bytes()
    marker = None
    for candidate in (b"Binary:\n", b"Values:\n"):
        if candidate in data:
            marker = candidate
            break
    if marker is None:
        raise StressError(f"{path}: no Binary: or Values: section")
    head, _, body = data.partition(marker)
    header = head.decode("latin-1").splitlines()
    count = points = None
    names = []
    for index, line in enumerate(header):
        if line.startswith("Flags:") and "complex" in line:
            raise StressError(f"{path}: complex data")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        if line.startswith("Variables:"):
            for entry in header[index + 1:index + 1 + (count or 0)]:
                parts = entry.split()
                if len(parts) < 3:
                    raise StressError(f"{path}: garbled variable line {entry!r}")
                names.append(parts[1].lower())
    if not count or not points or len(names) != count:
        raise StressError(f"{path}: garbled header")
    if marker == b"Binary:\n":
        if len(body) < 8 * count * points:
            raise StressError(f"{path}: {len(body)} bytes for {points} points of {count} vectors")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        numbers = body.decode("latin-1").split()
        try:
            flat = [float(n) for i, n in enumerate(numbers) if i % (count + 1) != 0]
        except ValueError as error:
            raise StressError(f"{path}: {error}") from None
        if len(flat) != count * points:
            raise StressError(f"{path}: {len(flat)} values for {points} points of {count} vectors")
        values = np.array(flat).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: values that are not finite")
    vectors = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match.group(1) if match else name] = values[:, column]
    return vectors


def worst(devices, vectors):
    """Worst share of its rating over every pair, as (percent, device, pair, volts, rating)."""
    if not devices:
        raise StressError("no kit device in the netlist")
    length = len(next(iter(vectors.values())))
    zero = np.zeros(length)
    best = None
    for path, model, nodes in devices:
        for label, plus, minus, rating, both in pairs(model, nodes):
            for node in (plus, minus):
                if node != "0" and node not in vectors:
                    raise StressError(f"{path}: no waveform for node {node}")
            difference = vectors.get(plus, zero) - vectors.get(minus, zero)
            volts = float(np.max(np.abs(difference)) if both else np.max(difference))
            share = 100.0 * volts / rating
            if best is None or share > best[0]:
                best = (share, path, label, volts, rating)
    return best


def view(text):
    """(label, file, window) of a raw argument, LABEL=FILE@FROM:TO with label and window optional."""
    label, _, rest = text.rpartition("=")
    name, _, window = rest.partition("@")
    label = label or Path(name).stem
    if not name or not re.fullmatch(r"\w+", label):
        raise StressError(f"cannot read the waveform argument {text!r}")
    if not window:
        return label, name, None
    try:
        start, stop = (float(part) for part in window.split(":"))
    except ValueError:
        raise StressError(f"cannot read the time window of {text!r}, in seconds as FROM:TO") from None
    if not start < stop:
        raise StressError(f"empty time window in {text!r}")
    return label, name, (start, stop)


def judge(folder, raw_names):
    """Worst pair of each waveform argument, by its label."""
    folder = Path(folder)
    text = ""
    for name in ("cells.spice", "run.sp"):
        path = folder / name
        if not path.exists():
            raise StressError(f"missing {path}")
        text += path.read_text() + "\n"
    subcircuits, top = parse(text)
    devices = flatten(subcircuits, top)
    results, waveforms = {}, {}
    for label, name, window in map(view, raw_names):
        path = folder / name
        if not path.exists():
            raise StressError(f"missing {path}")
        if name not in waveforms:
            waveforms[name] = read_raw(path)
        vectors = waveforms[name]
        if window:
            if "time" not in vectors:
                raise StressError(f"{path}: no time vector for the window of {label}")
            inside = (vectors["time"] >= window[0]) & (vectors["time"] <= window[1])
            if not np.any(inside):
                raise StressError(f"{path}: no point between {window[0]:g} and {window[1]:g} s")
            vectors = {key: values[inside] for key, values in vectors.items()}
        results[label] = worst(devices, vectors)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="+", help="raw files written by the deck, in the run folder, each as "
                        "[LABEL=]FILE[@FROM:TO] with the window in seconds")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        results = judge(args.dir, args.raw)
    except (StressError, OSError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    overall = max(results.values())
    for run, (share, path, label, volts, rating) in results.items():
        print(f"{run}_pct = {share:.2f}")
        print(f"* {run}: worst pair {label} of {path}, {volts:.3f} V of {rating} V")
    print(f"rating_pct = {overall[0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
