#!/usr/bin/env python3
"""Characteristics table of a sign-off run, written into the datasheet and the README."""

import argparse
import csv
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ["signoff/esscoldstart.toml", "signoff/ess_pump.toml"]
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "extracted", "layout", "configured")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATES = ("met", "missed", "not measured")
MODEL_BENCH = "model"
TAKEOVER_OPTIONS = (("ictrl_max_ua", "standard (LOWTH open)"), ("ictrl_max_lower_ua", "lower (LOWTH tied to VHOLD)"))
CONVERTER_WORDS = (("inductance", "L = {:g} uH", 1e6), ("on_time", "t_on = {:g} ns", 1e9),
                   ("frequency", "f_sw = {:g} kHz", 1e-3), ("rectifier_drop", "a {:g} V rectifier drop", 1),
                   ("input_capacitance", "a {:g} nF input capacitor", 1e9),
                   ("gate_charge", "{:g} pC of gate charge a cycle", 1e12),
                   ("start_delay", "the first on-time {:g} us after EN", 1e6))
WHERE = re.compile(r"(?P<corner>\w+)(?P<rest>(?: sample \d+| [A-Za-z_]\w*=\S+)*)")
CONDITION = re.compile(r" sample (\d+)| ([A-Za-z_]\w*)=(\S+)")


class DatasheetError(Exception):
    pass


# CONFIGURATION
def load_config(project, relative):
    """Corners and rows of a configuration, included files first as signoff lists them."""
    path = project / relative
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    corners, rows, layouts = [], [], set()
    name = None
    for file, data in _config_files(project, path, []):
        name = name or data.get("name")
        corners += [corner["name"] for corner in data.get("corner", [])]
        library = data.get("library", {})
        if library.get("layout"):
            layouts.update(library.get("cells", []))
        layouts.update(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))
        for spec in data.get("spec", []):
            row = dict(spec)
            row["own"] = not file.name.endswith(".limits.toml")
            row.setdefault("unit", "")
            row.setdefault("corners", None)
            rows.append(row)
    if not corners:
        raise DatasheetError(f"{path}: no corners in the configuration or its includes")
    for row in rows:
        row["corners"] = row["corners"] or list(corners)
    return {"name": name or path.name.removesuffix(".toml"), "path": relative, "corners": corners,
            "rows": rows, "layouts": layouts}


def _config_files(project, path, seen):
    if path in seen:
        raise DatasheetError(f"{path}: included twice")
    seen.append(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = data.get("include", [])
    files = []
    for name in [included] if isinstance(included, str) else included:
        files += _config_files(project, project / name, seen)
    return files + [(path, data)]


# VALUES
def parse_where(text):
    """Corner, mismatch sample and extra conditions of a where field, or None if it does not parse."""
    found = WHERE.fullmatch(text)
    if not found:
        return None
    sample, conditions = None, []
    for number, key, value in CONDITION.findall(found.group("rest")):
        if number:
            if sample is not None:
                return None
            sample = int(number)
        else:
            conditions.append((key, value))
    return found.group("corner"), sample, tuple(conditions)


def read_values(path):
    """Every line of a values.csv, checked field by field."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(COLUMNS)}")
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no values")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}, line {number}"
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{where}: {len(fields)} fields, not {len(COLUMNS)}: {','.join(fields)}")
        row, place, text, unit, netlist = fields
        if not re.fullmatch(r"\w+", row):
            raise DatasheetError(f"{where}: no row name in {row!r}")
        parsed = parse_where(place)
        if parsed is None:
            raise DatasheetError(f"{where}: cannot read the corner and conditions {place!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{where}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: {text!r} is not a finite number")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: unknown netlist {netlist!r}")
        corner, sample, conditions = parsed
        values.append({"row": row, "where": place, "corner": corner, "sample": sample, "conditions": conditions,
                       "value": value, "unit": unit, "netlist": netlist, "line": number})
    return values


def _condition_key(value):
    def number(text):
        try:
            return (0, float(text), "")
        except ValueError:
            return (1, 0.0, text)
    return tuple((key, number(text)) for key, text in value["conditions"])


def summarize(values):
    """Least, typical and greatest value of each row. Typical is the tt value, the tt samples' mean for a
    mismatch row, and one tt value for each set of conditions where a row has several."""
    rows = {}
    for value in values:
        rows.setdefault(value["row"], []).append(value)
    summary = {}
    for row, own in rows.items():
        numbers = [v["value"] for v in own]
        typical = [v for v in own if v["corner"] == "tt"]
        samples = [v["value"] for v in typical if v["sample"] is not None]
        if samples:
            typ = [sum(samples) / len(samples)]
        else:
            typ = [v["value"] for v in sorted(typical, key=_condition_key)]
        summary[row] = {"min": min(numbers), "max": max(numbers), "typ": typ, "count": len(numbers),
                        "mismatch": any(v["sample"] is not None for v in own)}
    return summary


def check_values(values, config, path):
    rows = {row["name"] for row in config["rows"]}
    for value in values:
        if value["row"] not in rows:
            raise DatasheetError(f"{path}, line {value['line']}: row {value['row']} is not in {config['path']}")


# SOURCES
def cells_of(folder):
    """Cells of one run and whether each was extracted, from the comment above each subcircuit."""
    path = folder / "cells.spice"
    if not path.is_file():
        return None
    cells = {}
    comment = ""
    for line in path.read_text().splitlines():
        if line.startswith("*"):
            comment = line[1:].strip()
        elif line.lower().startswith(".subckt"):
            name = line.split()[1]
            if comment.split(",")[0].strip() == name:
                cells[name] = "extracted" in comment
            comment = ""
        elif line.strip():
            comment = ""
    return cells


def source(value, row, config, spec_folder):
    """Model, schematic or extracted, for one figure."""
    bench = row["figure"].split(".")[0]
    if bench == MODEL_BENCH:
        text = "model"
    else:
        folder = spec_folder / bench / value["where"].replace(" ", "_").replace("=", "_")
        cells = cells_of(folder)
        if cells:
            drawn = sorted(name for name, extracted in cells.items() if extracted)
            if not drawn:
                text = "schematic"
            elif len(drawn) == len(cells):
                text = "extracted"
            else:
                text = "schematic, " + " and ".join(drawn) + " extracted"
        elif value["netlist"] == "configured":
            text = "extracted" if row.get("cell") in config["layouts"] else "schematic"
        else:
            text = "schematic" if value["netlist"] == "schematic" else "extracted"
    return text + (", mismatch" if value["sample"] is not None else "")


# SIGNOFF TABLE
def read_table(path, config):
    """Worst, where and status of each row from the tool's own table, matched to the rows in order."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    cells = [[field.strip() for field in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    rows = config["rows"]
    found = {}
    position = 0
    for number, fields in enumerate(cells[2:], start=3):
        if len(fields) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(fields)} columns, not {len(TABLE_HEADER)}")
        label, _, worst, _, where, _, _, status = fields
        while position < len(rows) and label not in (rows[position].get("about"), rows[position]["name"]):
            position += 1
        if position == len(rows):
            raise DatasheetError(f"{path}, line {number}: {label!r} is no row of {config['path']} in this order")
        state = next((s for s in STATES if status.startswith(s)), None)
        if state is None:
            raise DatasheetError(f"{path}, line {number}: cannot read the status {status!r}")
        found[rows[position]["name"]] = {"worst": _number(worst, path, number), "where": where, "state": state,
                                         "status": status}
        position += 1
    missing = [row["name"] for row in rows if row["name"] not in found]
    if missing:
        raise DatasheetError(f"{path}: no line for {', '.join(missing)}, so the run did not cover every row")
    return found


def _number(text, path, line):
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{path}, line {line}: {text!r} is not a number") from None


# TAKE-OVER MAP
def read_takeover(folder, corners):
    """Take-over figures and converter of the model testbench at each corner of a run."""
    found = {}
    for corner in corners:
        path = folder / "spec" / MODEL_BENCH / corner / "model.json"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file, so the model testbench has no take-over figures at {corner}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        takeover = data.get("takeover") if isinstance(data, dict) else None
        if not isinstance(takeover, dict) or not isinstance(takeover.get("converter"), dict):
            raise DatasheetError(f"{path}: no take-over figures with their converter")
        figures = {}
        for key, _ in TAKEOVER_OPTIONS:
            value = takeover.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise DatasheetError(f"{path}: take-over figure {key} is {value!r}, not a current")
            figures[key] = float(value)
        figures["converter"] = takeover["converter"]
        found[corner] = figures
    converters = {json.dumps(figures["converter"], sort_keys=True) for figures in found.values()}
    if len(converters) != 1:
        raise DatasheetError(f"{folder}: the corners' take-over figures are for different converters")
    return found


def converter_text(converter):
    words = []
    for key, pattern, scale in CONVERTER_WORDS:
        value = converter.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DatasheetError(f"the take-over converter has no {key}")
        words.append(pattern.format(float(f"{value * scale:.4g}")))
    return ", ".join(words[:-1]) + " and " + words[-1]


def takeover_section(found, run):
    corners = list(found)
    lines = ["| threshold option | " + " | ".join(corners) + " | least |", "|---|" + "---|" * (len(corners) + 1)]
    for key, words in TAKEOVER_OPTIONS:
        values = [found[corner][key] for corner in corners]
        least = min(range(len(values)), key=lambda index: values[index])
        lines.append(f"| {words} | " + " | ".join(number(v) for v in values)
                     + f" | {number(values[least])} ({corners[least]}) |")
    converter = converter_text(found[corners[0]]["converter"])
    return ("\n".join(lines) + f"\n\nLargest controller current in uA that the hold carries above the BOR level "
            f"through the take-over, for a converter with {converter}, from the boost hand-off model fed with the "
            f"model testbench's detector runs at each corner ({run_words(run)}).\n")


# RUN
def git(project, *arguments):
    done = subprocess.run(["git", "-C", str(project), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} in {project}: {done.stderr.strip()}")
    return done.stdout


def describe_run(folder):
    """Commit, date, command and verdict of the run in a configuration's run folder."""
    folder = Path(folder).resolve()
    try:
        project = Path(git(folder, "rev-parse", "--show-toplevel").strip())
    except DatasheetError:
        raise DatasheetError(f"{folder} is not inside a git work tree, so its commit cannot be named") from None
    commit = git(project, "rev-parse", "--short", "HEAD").strip()
    report = folder / "report.json"
    if report.is_file():
        try:
            data = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{report}: {error}") from None
        changed = []
        for name, digest in sorted(data.get("inputs", {}).items()):
            relative = os.path.normpath(name)
            if subprocess.run(["git", "-C", str(project), "cat-file", "-e", f"HEAD:{relative}"],
                              capture_output=True).returncode != 0:
                continue
            blob = subprocess.run(["git", "-C", str(project), "cat-file", "blob", f"HEAD:{relative}"],
                                  capture_output=True, check=True).stdout
            if hashlib.sha256(blob).hexdigest() != digest:
                changed.append(relative)
        if changed:
            raise DatasheetError(f"{folder} was not run on commit {commit}: {len(changed)} of its inputs differ "
                                 f"({', '.join(changed[:4])})")
        command, stamp, verdict = "signoff run", report.stat().st_mtime, data.get("verdict")
        figures = data.get("figures", {})
    else:
        values = folder / "spec" / "values.csv"
        if not values.is_file():
            raise DatasheetError(f"{values}: no such file")
        command, stamp, verdict, figures = "signoff sim", values.stat().st_mtime, None, {}
    date = datetime.fromtimestamp(stamp, tz=timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        shown = folder.relative_to(project)
    except ValueError:
        shown = folder
    return {"project": project, "commit": commit, "date": date, "command": command, "verdict": verdict,
            "folder": str(shown), "figures": figures}


def run_words(run):
    words = f"`{run['command']}` in {run['folder']}, commit {run['commit']}, {run['date']}"
    return words + (f", verdict {run['verdict']}" if run["verdict"] else "")


def pending_keys(project):
    path = project / "signoff" / "pending"
    if not path.is_file():
        return []
    return [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


# FORMAT
def number(value):
    """Four significant digits for a measured value, whole numbers as such."""
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:#.4g}".rstrip(".")


def setting(value):
    return f"{value:g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{setting(low)} to {setting(high)}"
    return f">= {setting(low)}" if low is not None else f"<= {setting(high)}"


def condition_text(key, values):
    """One condition of a row or a run, with its settings joined, as a reader of the datasheet names it."""
    try:
        amounts = [float(v) for v in values]
    except ValueError:
        return f"{key} {' and '.join(values)}"
    scale, before, after = {"vdd": (1, "VIN ", " V"), "temp": (1, "", " C"), "iload": (1e6, "", " uA load"),
                            "vhold": (1, "hold ", " V")}.get(key, (1, f"{key} ", ""))
    return before + " and ".join(setting(a * scale) for a in amounts) + after


def conditions(row, config):
    corners = row["corners"]
    parts = ["every corner" if corners == config["corners"] else ", ".join(corners)]
    for key, value in (row.get("at") or {}).items():
        parts.append(condition_text(key, [str(v) for v in (value if isinstance(value, list) else [value])]))
    if row.get("samples"):
        parts.append(f"{row['samples']} samples at each")
    return ", ".join(parts)


def where_text(where):
    parsed = parse_where(where) if where else None
    if parsed is None:
        return where
    corner, sample, extra = parsed
    parts = [corner] + ([f"sample {sample}"] if sample is not None else [])
    return ", ".join(parts + [condition_text(k, [v]) for k, v in extra])


def status_text(row, line, pending, config):
    text = line["state"]
    if row.get("stretch"):
        text += " (stretch)"
    key = f"{config['name']}:spec:{row['name']}"
    if any(fnmatch.fnmatchcase(key, pattern) for pattern in pending):
        text += ", pending"
    return text


# TABLES
def characteristics(sheet):
    config, summary, table = sheet["config"], sheet["summary"], sheet["table"]
    groups = [("Specification", [r for r in config["rows"] if not r["own"] and not r.get("stretch")]),
              ("Stretch", [r for r in config["rows"] if r.get("stretch")]),
              ("Own rows", [r for r in config["rows"] if r["own"] and not r.get("stretch")])]
    lines = []
    for title, rows in groups:
        if not rows:
            continue
        if len(config["rows"]) > len(rows):
            lines += [f"**{title}**", ""]
        lines += ["| row | conditions | min | typ | max | unit | limit | source | status |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row in rows:
            seen = summary.get(row["name"])
            figures = ["", "", ""]
            if seen:
                figures = [number(seen["min"]), " / ".join(map(number, seen["typ"])), number(seen["max"])]
            cells = [row["name"], conditions(row, config), *figures, row["unit"], limit_text(row),
                     "; ".join(sheet["sources"].get(row["name"], [])),
                     status_text(row, table[row["name"]], sheet["pending"], config)]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def runs_text(sheets):
    parts = []
    for sheet in sheets:
        run = sheet["run"]
        verdict = f", verdict {run['verdict']}" if run["verdict"] else ""
        parts.append(f"{sheet['config']['path']} (`{run['command']}` in {run['folder']}, {run['date']}{verdict})")
    return (f"Generated by tools/datasheet.py from the sign-off run of commit {sheets[0]['run']['commit']} on "
            + " and ".join(parts) + ".")


def drawn_text(run):
    """Area and wiring capacitance of each drawn cell, from the run's report."""
    words = []
    for key, value in sorted(run["figures"].items()):
        if key.endswith(".area_um2"):
            cell = key.removesuffix(".area_um2")
            text = f"{cell} covers {value:,.0f} um2"
            wiring = run["figures"].get(f"{cell}.wiring_fF")
            if wiring is not None:
                text += f" with {wiring / 1e3:.2f} pF of extracted wiring capacitance"
            words.append(text)
    return ". ".join(words) + "." if words else ""


def datasheet_section(sheets):
    lines = [runs_text(sheets) + " Typical is the tt value, and the mean of the tt samples for a mismatch row.", ""]
    for index, sheet in enumerate(sheets):
        if index:
            lines += [f"**{sheet['config']['name']}** ({sheet['config']['path']})", ""]
        lines += characteristics(sheet)
        drawn = drawn_text(sheet["run"])
        if drawn:
            lines += [drawn, ""]
    return "\n".join(lines).rstrip() + "\n"


def readme_section(sheets):
    lines = [runs_text(sheets) + " doc/datasheet.md has the least, typical and greatest value of each row.", "",
             "| row | limit | worst | where | source | status |", "|---|---|---|---|---|---|"]
    for index, sheet in enumerate(sheets):
        config = sheet["config"]
        for row in config["rows"]:
            line = sheet["table"][row["name"]]
            name = row["name"] + (" (own)" if row["own"] else "")
            if index:
                name += f", {config['name']}"
            worst = f"{number(line['worst'])} {row['unit']}".strip() if line["worst"] is not None else ""
            cells = [name, f"{limit_text(row)} {row['unit']}".strip(), worst, where_text(line["where"]),
                     "; ".join(sheet["sources"].get(row["name"], [])),
                     status_text(row, line, sheet["pending"], config)]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def replace_between(path, name, text):
    """Puts text between the two marker comments of a generated section."""
    begin = f"<!-- {name}: generated by tools/"
    end = f"<!-- end of {name} -->"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    content = path.read_text()
    start = content.find(begin)
    stop = content.find(end)
    if start < 0 or stop < start or content.count(begin) != 1 or content.count(end) != 1:
        raise DatasheetError(f"{path}: needs exactly one pair of markers {begin}... and {end}")
    opening = content.index("-->", start) + 3
    path.write_text(content[:opening] + "\n" + text + content[stop:])


# MAIN
def load_sheet(folder, config_path):
    values_path = folder / "spec" / "values.csv"
    values = read_values(values_path)
    run = describe_run(folder)
    config = load_config(run["project"], config_path)
    check_values(values, config, values_path)
    summary = summarize(values)
    table = read_table(folder / "spec" / "table.md", config)
    rows = {row["name"]: row for row in config["rows"]}
    sources = {}
    for value in values:
        text = source(value, rows[value["row"]], config, folder / "spec")
        if text not in sources.setdefault(value["row"], []):
            sources[value["row"]].append(text)
    return {"config": config, "summary": summary, "table": table, "sources": sources, "run": run,
            "pending": pending_keys(run["project"]), "folder": folder}


def model_sheet(sheets):
    """The sheet whose configuration holds the model testbench's rows."""
    for sheet in sheets:
        if any(row["figure"].split(".")[0] == MODEL_BENCH for row in sheet["config"]["rows"]):
            return sheet
    raise DatasheetError(f"no configuration has a row of the {MODEL_BENCH} testbench, so there is no take-over map")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff", help="folder of the sign-off run folders")
    parser.add_argument("--config", action="append", help="configuration, relative to the run's project")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    arguments = parser.parse_args(argv)
    try:
        base = Path(arguments.run)
        if not base.is_dir():
            raise DatasheetError(f"{base}: no such run folder")
        sheets = []
        for config_path in arguments.config or CONFIGS:
            name = Path(config_path).name.removesuffix(".toml")
            folder = base / name
            if not folder.is_dir():
                raise DatasheetError(f"{folder}: no run of {config_path}")
            sheets.append(load_sheet(folder, config_path))
        run = sheets[0]["run"]
        for sheet in sheets[1:]:
            if sheet["run"]["commit"] != run["commit"] or sheet["run"]["project"] != run["project"]:
                raise DatasheetError(f"{sheet['run']['folder']} is from another project or commit than "
                                     f"{run['folder']}")
        model = model_sheet(sheets)
        takeover = takeover_section(read_takeover(model["folder"], model["config"]["corners"]), model["run"])
        replace_between(Path(arguments.doc), "characteristics", datasheet_section(sheets))
        replace_between(Path(arguments.doc), "takeover map", takeover)
        replace_between(Path(arguments.readme), "results", readme_section(sheets))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {arguments.doc} and {arguments.readme} from commit {run['commit']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
