#!/usr/bin/env python3
"""Split of VDRV's current by the states of PHI1 and PHI2 against half of VDRV."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402
import stress  # noqa: E402

LINES = ("phi1", "phi2")
SUPPLY = "vsw"               # VDRV is VSW through a zero-volt sense source
CURRENT = "i(vdrv)"


class SplitError(Exception):
    pass


def read_window(path):
    """Begin and end in seconds and the number of clock periods between them, as the deck printed them."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise SplitError(f"{path}: unparsed line {line!r}")
        try:
            values[name.strip()] = float(value)
        except ValueError as error:
            raise SplitError(f"{path}: {error}") from None
    if set(values) != {"t_begin", "t_end", "periods"}:
        raise SplitError(f"{path}: expected t_begin, t_end and periods, found {sorted(values)}")
    begin, end, periods = values["t_begin"], values["t_end"], values["periods"]
    if not (np.isfinite(begin) and np.isfinite(end)) or end <= begin or periods < 1 or periods != int(periods):
        raise SplitError(f"{path}: window {begin} to {end} s over {periods} periods")
    return begin, end, int(periods)


def split(vectors, begin, end, periods):
    """VDRV's average current in each state of the lines, in A, and each state's time a period, in s."""
    missing = [name for name in ("time", SUPPLY, CURRENT) + LINES if name not in vectors]
    if missing:
        raise SplitError(f"no waveform for {', '.join(missing)}")
    time = vectors["time"]
    if np.any(np.diff(time) < 0):
        raise SplitError("time runs backward")
    if begin < time[0] or end > time[-1]:
        raise SplitError(f"window {begin} to {end} s outside the run, {time[0]} to {time[-1]} s")

    # Every mid-swing crossing becomes a grid point, so each piece of the grid lies in one state.
    margins = [vectors[line] - 0.5 * vectors[SUPPLY] for line in LINES]
    for line, margin in zip(LINES, margins):
        if not np.any(margin[(time >= begin) & (time <= end)] > 0):
            raise SplitError(f"{line} never rises above half of VDRV in the window")
    points = [time[(time > begin) & (time < end)], np.array([begin, end])]
    for margin in margins:
        for rising in (True, False):
            cross = measure.crossings(time, margin, 0.0, rising)
            points.append(cross[(cross > begin) & (cross < end)])
    grid = np.unique(np.concatenate(points))

    current = np.interp(grid, time, vectors[CURRENT])
    charge = 0.5 * (current[1:] + current[:-1]) * np.diff(grid)
    duration = np.diff(grid)
    high = []
    for margin in margins:
        level = np.interp(grid, time, margin)
        high.append(level[1:] + level[:-1] > 0)

    states = {
        "phi1": high[0] & ~high[1],
        "phi2": ~high[0] & high[1],
        "both_high": high[0] & high[1],
        "both_low": ~high[0] & ~high[1],
    }
    window = end - begin
    return {name: (charge[mask].sum() / window, duration[mask].sum() / periods)
            for name, mask in states.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file written by the deck, with PHI1, PHI2, VSW and VDRV's current")
    parser.add_argument("window", help="file with the window's begin and end in seconds and its periods")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    folder = Path(args.dir)
    try:
        begin, end, periods = read_window(folder / args.window)
        parts = split(stress.read_raw(folder / args.raw), begin, end, periods)
    except (SplitError, stress.StressError, OSError, ValueError) as error:
        print(f"power_split: {error}", file=sys.stderr)
        return 1

    for name in ("phi1", "phi2", "both_high", "both_low"):
        print(f"idrv_{name}_ua = {1e6 * parts[name][0]:.4f}")
    for name in ("both_high", "both_low"):
        print(f"t_{name}_ns = {1e9 * parts[name][1]:.3f}")
    total = sum(current for current, _ in parts.values())
    print(f"* VDRV {1e6 * total:.4f} uA over {periods} periods; PHI1 alone above half of VDRV "
          f"{1e9 * parts['phi1'][1]:.2f} ns a period, PHI2 alone {1e9 * parts['phi2'][1]:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
