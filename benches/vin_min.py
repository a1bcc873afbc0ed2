#!/usr/bin/env python3
"""Lowest cell voltage from which the whole circuit, started dark with an empty hold, raises EN in time."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from decks import DeckError  # noqa: E402
from model_bench import TIE_TOP, BenchError, block_run, read_coldstart  # noqa: E402

LOW_V = 0.35
HIGH_V = 0.6
RESOLUTION_V = 0.01
LIMIT_US = 400.0


def enable_time(folder, environment, vdd, lowth):
    """Enable time in us of a cold start from vdd, or None if EN did not rise within the limit."""
    run = folder / f"vin_{vdd * 1000:.0f}mv"
    run.mkdir(exist_ok=True)
    params = {"vdd": f"{vdd:.4f}", "vhold": environment["SIGNOFF_VHOLD"], "iload": environment["SIGNOFF_ILOAD"],
              "tstop": f"{LIMIT_US + 1.0:.0f}u"}
    enable = read_coldstart(block_run(run, environment, "coldstart", params, lines=[TIE_TOP] if lowth else []))
    if enable is not None and enable > LIMIT_US:
        enable = None
    print(f"vin_min: {vdd:.3f} V: " + ("no enable" if enable is None else f"enable at {enable:.1f} us"),
          file=sys.stderr)
    return enable


def bisect(starts, low, high, resolution):
    """Lowest passing voltage to the resolution, from a failing low end and a passing high end."""
    if starts(high) is None:
        raise BenchError(f"no enable from {high:.3f} V, the top of the search")
    if starts(low) is not None:
        raise BenchError(f"enable from {low:.3f} V, the bottom of the search: the minimum lies lower")
    while high - low > resolution + 1e-9:
        middle = round(0.5 * (low + high), 4)
        if starts(middle) is None:
            low = middle
        else:
            high = middle
    return low, high


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lowth", action="store_true", help="LOWTH tied to the hold: the lower threshold")
    arguments = parser.parse_args(argv)
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    times = {}

    def starts(vdd):
        times[vdd] = enable_time(folder, environment, vdd, arguments.lowth)
        return times[vdd]

    try:
        low, high = bisect(starts, LOW_V, HIGH_V, RESOLUTION_V)
    except (BenchError, DeckError) as error:
        print(f"vin_min: {error}", file=sys.stderr)
        return 1
    print(f"vin_min_v = {high:.4g}")
    print(f"vin_fail_v = {low:.4g}")
    print(f"enable_at_min_us = {times[high]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
