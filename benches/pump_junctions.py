#!/usr/bin/env python3
"""Pump testbench with a junction-current probe on every pump MOS of the netlist under test."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import stress  # noqa: E402
from decks import DeckError, deck_text, simulate  # noqa: E402

DECK = ROOT / "benches/pump.sp"
PUMP = "xdut.xpump."
OTHER_BLOCKS = ["spice/ess_osc.sp", "spice/ess_det.sp", "spice/ess_handoff.sp"]

# drawn widths of every pump switch, so that a device the probes miss is seen
NMOS_WIDTH = 8 * 80.0
PMOS_WIDTH = 6 * 48.0 + 2 * 12.0


class BenchError(Exception):
    pass


# DEVICES
def pump_devices(netlist_text):
    """Junction probe of every MOS inside ess_pump, once the widths add up to the drawn switches."""
    subcircuits, _ = stress.parse(netlist_text)
    if "ess_pump" not in subcircuits:
        raise BenchError("the netlist has no subcircuit ess_pump")
    widths = {}
    for cell in ("ess_pump", "ess_pump_stage", "ess_pump_last"):
        for line in subcircuits.get(cell, {"body": []})["body"]:
            found = re.search(r"(?i)\sw\s*=\s*([0-9.eE+-]+)", line)
            if found:
                widths[cell, line.split()[0].lower()] = float(found.group(1))
    stages = {line.split()[0].lower(): line.split()[-1].lower() for line in subcircuits["ess_pump"]["body"]
              if line.split() and line.split()[-1].lower().startswith("ess_pump_")}
    devices = []
    for path, model, _ in stress.flatten(subcircuits, subcircuits["ess_pump"]["body"], PUMP):
        kind = re.fullmatch(r"sky130_fd_pr__([np])fet_01v8_lvt", model)
        if kind:
            names = path[len(PUMP):].split(".")
            cell = stages[names[0]] if len(names) > 1 else "ess_pump"
            devices.append((f"@m.{path}.m{model}", kind.group(1), widths[cell, names[-1]]))
    for kind, want in (("n", NMOS_WIDTH), ("p", PMOS_WIDTH)):
        total = sum(width for _, each, width in devices if each == kind)
        if abs(total - want) > 1e-6 * want:
            raise BenchError(f"the pump's {kind.upper()}MOS widths add up to {total:g} um, not {want:g} um")
    return [probe for probe, _, _ in devices]


# DECK
def probe_deck(probes, environment):
    params = {name: environment["SIGNOFF_" + name.upper()] for name in ("vdd", "vhold", "iload")}
    blocks = [f".include {ROOT / block}" for block in OTHER_BLOCKS]
    body = deck_text(DECK, environment, params, lines=blocks).splitlines()
    if ".control" not in [line.strip() for line in body]:
        raise BenchError(f"{DECK} has no control section")
    lines = []
    for line in body:
        if line.strip() == ".endc":
            lines += junction_charge(probes)
        lines.append(line)
        if line.strip() == ".control":
            lines += [f"save {probe}[ibd] {probe}[ibs]" for probe in probes]
    return "\n".join(lines) + "\n"


def junction_charge(probes):
    """MOS source and drain junctions over the delivery window of the testbench."""
    lines = ["let body_current = 0 * time"]
    lines += [f"let body_current = body_current + abs({probe}[ibd]) + abs({probe}[ibs])" for probe in probes]
    lines += ["let body_charge = -1",
              "meas tran body_charge integ body_current from=$from_s to=$to_s",
              "let body_charge_pct = 100 * body_charge / (hold_current * 100 * period)",
              'echo "body_charge_pct = $&body_charge_pct"']
    return lines


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    netlist_text = Path(environment["SIGNOFF_NETLIST"]).read_text()
    try:
        probes = pump_devices(netlist_text)
    except (BenchError, stress.StressError, KeyError) as error:
        print(f"pump_junctions: {error}", file=sys.stderr)
        return 1
    try:
        output = simulate(folder, "junctions", probe_deck(probes, environment))
    except (BenchError, DeckError) as error:
        print(f"pump_junctions: {error}", file=sys.stderr)
        return 1
    figures = [line for line in output.splitlines() if re.match(r"\w+ = \S+$", line)]
    if not any(line.startswith("body_charge_pct = ") for line in figures):
        print("pump_junctions: no body_charge_pct in the ngspice output", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
