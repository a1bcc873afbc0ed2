#!/usr/bin/env python3
"""CPU time of a sign-off run per testbench, as a reStructuredText table."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

RUN_LOGS = ("run.log", "command.log")


class TableError(Exception):
    pass


# RUN FOLDERS
def run_folders(root):
    return sorted(folder for folder in [root, *root.rglob("*")]
                  if folder.is_dir() and any((folder / name).is_file() for name in RUN_LOGS))


def span_s(folder):
    """Time from the first to the last file written in the folder."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(times) - min(times)


def line_of(root, folder):
    """(configuration, testbench) that a run folder is counted under; a planted fault is a line of its own."""
    parts = list(folder.relative_to(root).parts)
    fault = None
    if "faults" in parts[:-1]:
        index = parts.index("faults")
        fault = parts[index + 1]
        del parts[index:index + 2]
    if "spec" in parts[:-1]:
        index = parts.index("spec")
        configuration, bench = "/".join(parts[:index]), parts[index + 1]
    elif fault:
        configuration, bench = "/".join(parts), "own command"
    else:
        configuration, bench = "/".join(parts[:-1]), parts[-1] if parts else root.resolve().name
    if fault:
        bench = f"{bench}, fault {fault}"
    return configuration or root.resolve().name, bench


def collect(root):
    if not root.is_dir():
        raise TableError(f"{root}: no such folder")
    folders = run_folders(root)
    if not folders:
        raise TableError(f"{root}: no run folder (one holding {' or '.join(RUN_LOGS)}), so there is nothing to count")
    lines = defaultdict(lambda: [0, 0.0])
    for folder in folders:
        entry = lines[line_of(root, folder)]
        entry[0] += 1
        entry[1] += span_s(folder)
    return dict(lines)


# TABLE
def table(root, lines):
    order = sorted(lines.items(), key=lambda item: (item[0][0], -item[1][1]))
    rows = [(name[0], name[1], str(runs), f"{seconds / 60:.1f}") for name, (runs, seconds) in order]
    total_runs = sum(runs for runs, _ in lines.values())
    total_s = sum(seconds for _, seconds in lines.values())
    footer = ("total", "", str(total_runs), f"{total_s / 60:.1f}")
    header = ("configuration", "testbench", "runs", "CPU minutes")
    widths = [max(len(row[k]) for row in [header, footer, *rows]) for k in range(4)]

    def text(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    rule = "  ".join("=" * width for width in widths)
    body = [rule, text(header), rule, *map(text, rows), text(footer), rule]
    title = "CPU time"
    return "\n".join([
        title, "=" * len(title), "",
        f"Counted from the sign-off run in {root}. The CPU time of a run folder (one holding run.log or "
        "command.log) is the time from the first to the last file written in it. A testbench's line adds up its "
        "corners and samples, and each planted fault that reruns it has a line of its own.", "",
        *body, ""])


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff", help="a sign-off output folder")
    parser.add_argument("--out", help="write the table here rather than to standard output")
    arguments = parser.parse_args(argv)
    root = Path(arguments.folder)
    try:
        text = table(root, collect(root))
    except (TableError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    if arguments.out:
        Path(arguments.out).write_text(text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
