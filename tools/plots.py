#!/usr/bin/env python3
"""Datasheet plots from the model testbench's runs at each corner."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
import datasheet  # noqa: E402
import stress  # noqa: E402
from model import measure  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
SIZE_IN = (6.4, 4.0)
DPI = 100
LOADS_UA = np.geomspace(0.5, 20.0, 60)
BENCH = "model"
LIGHT_US = 1.0           # every deck lights the cell at 1 us
SLOW_RAMPS_S = 2e-3      # the detector deck's slow ramps end at 2 ms


class PlotError(Exception):
    pass


# INPUTS
def model_folder(run):
    """The model testbench's folder in a configuration's run folder or in the folder above it."""
    for candidate in (run / "spec" / BENCH, run / "esscoldstart" / "spec" / BENCH):
        if candidate.is_dir():
            return candidate
    raise PlotError(f"{run}: no spec/{BENCH} or esscoldstart/spec/{BENCH} folder, so the model testbench has not run")


def hold_model():
    """The model class and the error it raises on curves it cannot use."""
    try:
        from model import hold_model as module
    except ImportError as error:
        raise PlotError(f"cannot import the hold model: {error}") from None
    return module.HoldModel, getattr(module, "ModelError", ValueError)


class Corner:
    def __init__(self, folder, name, model_class, model_error):
        self.folder = folder / name
        self.name = name
        path = self.folder / "model.json"
        if not path.is_file():
            raise PlotError(f"{path}: no such file")
        try:
            self.data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise PlotError(f"{path}: {error}") from None
        try:
            self.model = model_class.from_json(path)
        except (KeyError, ValueError, TypeError, model_error) as error:
            raise PlotError(f"{path}: the hold model cannot read it ({error!r})") from None
        self.path = path

    def field(self, *keys):
        value = self.data
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise PlotError(f"{self.path}: no {'.'.join(keys)}")
            value = value[key]
        return value

    def current(self, *keys):
        value = self.field(*keys)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
            raise PlotError(f"{self.path}: {'.'.join(keys)} is {value!r}, not a current")
        return float(value)

    def vectors(self, raw, names):
        path = self.folder / raw
        if not path.is_file():
            raise PlotError(f"{path}: no such file")
        try:
            vectors = stress.read_raw(path)
        except stress.StressError as error:
            raise PlotError(str(error)) from None
        missing = [name for name in names if name not in vectors]
        if missing:
            raise PlotError(f"{path}: no vector {', '.join(missing)}")
        return vectors


def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE_IN, dpi=DPI)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# PUMP CURVE
def pump_curve(corners, path):
    figure, axes = new_figure()
    for corner in corners:
        colour = COLOURS[corner.name]
        volts = np.asarray(corner.field("pump", "v_hold"), dtype=float)
        current = np.asarray(corner.field("pump", "i_ua"), dtype=float)
        grid = np.linspace(volts.min(), volts.max(), 200)
        axes.plot(grid, corner.model.pump_net(grid), "-", color=colour)
        axes.plot(volts, current, "o", color=colour, markersize=4)
        axes.plot(corner.field("reference", "v_hold"), corner.field("reference", "i_ua"), "*", color=colour,
                  markersize=12, markeredgecolor="black", markeredgewidth=0.6)
    load = corners[0].field("iload_ua")
    axes.axhline(load, color="black", linestyle="--", linewidth=1)
    handles = [Line2D([], [], color=COLOURS[c.name], label=c.name) for c in corners]
    handles += [Line2D([], [], color="grey", marker="o", linestyle="", markersize=4, label="transistors, staircase"),
                Line2D([], [], color="grey", label="model"),
                Line2D([], [], color="grey", marker="*", linestyle="", markersize=10, markeredgecolor="black",
                       label="transistors, settled at 1.5 V"),
                Line2D([], [], color="black", linestyle="--", label=f"{load:g} uA load")]
    axes.legend(handles=handles, fontsize=8)
    axes.set_xlabel("hold voltage (V)")
    axes.set_ylabel("net current into the hold (uA)")
    axes.grid(alpha=0.3)
    save(figure, path)


# COLD START
def coldstart(corner, path):
    vectors = corner.vectors("coldstart.raw", ["time", "vin", "vhold", "xdut.vsw", "en"])
    time = vectors["time"] * 1e6
    light = LIGHT_US
    if len(measure.crossings(time, vectors["vin"], 0.5 * float(np.max(vectors["vin"])))) == 0:
        raise PlotError(f"{corner.folder / 'coldstart.raw'}: VIN never comes up")
    # EN as the model testbench reads it
    rises = measure.crossings(time, vectors["en"] - 0.5 * vectors["vhold"], 0.01)
    rises = rises[rises > light]
    if len(rises) == 0:
        raise PlotError(f"{corner.folder / 'coldstart.raw'}: EN never rises")
    enable = float(rises[0])
    startup = corner.model.startup()
    if startup is None:
        raise PlotError(f"{corner.path}: the model's hold never reaches the threshold")

    figure, axes = new_figure()
    axes.plot(time, vectors["vhold"], color="tab:blue", label="VHOLD")
    axes.plot(time, vectors["xdut.vsw"], color="tab:orange", linewidth=0.8, label="VSW")
    axes.plot(time, vectors["en"], color="tab:red", label="EN")
    model_time = np.linspace(0.0, startup, 400)
    axes.plot(model_time + light, corner.model.charge(model_time), color="black", linestyle="--",
              label=f"model, enable at {startup:.1f} us")
    axes.axvline(enable, color="tab:red", linestyle=":", linewidth=1)
    axes.annotate(f"EN at {enable - light:.1f} us", (enable, 0.04), xytext=(-4, 0), textcoords="offset points",
                  ha="right", fontsize=8, color="tab:red", xycoords=("data", "axes fraction"))
    axes.set_xlim(0.0, min(float(time[-1]), enable + 20.0))
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    save(figure, path)


# DETECTOR
def detector(corner, path):
    vectors = corner.vectors("detector.raw", ["time", "vh", "det", "bor", "en"])
    # the slow ramps alone; the fast ramp after them measures EN's delay
    slow = vectors["time"] <= SLOW_RAMPS_S
    vectors = {name: values[slow] for name, values in vectors.items()}
    hold = vectors["vh"]
    top = int(np.argmax(hold))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, sharex=True)
    traces = ((upper, "det", "tab:purple", "DET"), (lower, "en", "tab:red", "EN"), (lower, "bor", "tab:grey", "BOR"))
    for axes, name, colour, label in traces:
        axes.plot(hold[:top + 1], vectors[name][:top + 1], color=colour, label=f"{label}, hold rising")
        axes.plot(hold[top:], vectors[name][top:], color=colour, linestyle="--", label=f"{label}, hold falling")
    marks = (("vth_rise_v", "rising trip", upper, 1), ("vth_fall_v", "falling trip", upper, -1),
             ("bor_v", "EN cleared", lower, -1))
    for key, words, axes, side in marks:
        level = corner.field("detector", key)
        upper.axvline(level, color="black", linestyle=":", linewidth=0.8)
        lower.axvline(level, color="black", linestyle=":", linewidth=0.8)
        axes.annotate(f"{words}\n{level:.3f} V", (level, 0.5), xytext=(3 * side, 0), textcoords="offset points",
                      ha="left" if side > 0 else "right", va="center", fontsize=7,
                      xycoords=("data", "axes fraction"))
    for axes in (upper, lower):
        axes.set_ylabel("voltage (V)")
        axes.legend(fontsize=7, loc="upper left")
        axes.grid(alpha=0.3)
    lower.set_xlabel("hold voltage (V)")
    save(figure, path)


# DROOP AFTER ENABLE
def droop(corners, path):
    figure, (left, right) = new_figure(2)
    for corner in corners:
        rates = [corner.model.droop_rate(load) for load in LOADS_UA]
        bridges = [corner.model.bridge_time(load) for load in LOADS_UA]
        left.loglog(LOADS_UA, rates, color=COLOURS[corner.name], label=corner.name)
        right.loglog(LOADS_UA, bridges, color=COLOURS[corner.name], label=corner.name)
    left.set_ylabel("droop right after EN (mV/us)")
    right.set_ylabel("EN to BOR clear (us)")
    for axes in (left, right):
        axes.set_xlabel("load (uA)")
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=8)
    save(figure, path)


# TAKE-OVER MAP
def takeover(corners, path):
    options = (("ictrl_max_ua", "standard, LOWTH open", "tab:blue"),
               ("ictrl_max_lower_ua", "lower, LOWTH tied to VHOLD", "tab:orange"))
    figure, axes = plt.subplots(figsize=(SIZE_IN[0], 0.75 * SIZE_IN[1]), dpi=DPI)
    width = 0.38
    places = np.arange(len(corners))
    highest = 0.0
    for offset, (key, label, colour) in zip((-0.5 * width, 0.5 * width), options):
        values = [corner.current("takeover", key) for corner in corners]
        bars = axes.bar(places + offset, values, width, color=colour, label=label)
        axes.bar_label(bars, fmt="%.2f", fontsize=7)
        highest = max(highest, *values)
    axes.set_xticks(places, [corner.name for corner in corners])
    axes.set_ylim(0.0, 1.35 * highest if highest > 0 else 1.0)
    axes.set_ylabel("largest controller current (uA)")
    axes.legend(fontsize=8, loc="upper center", ncol=2)
    axes.grid(alpha=0.3, axis="y")
    save(figure, path)


# CAPTIONS
CAPTIONS = {
    "pump_curve": "Net pump current into the hold against the hold voltage at tt, ss and ff. The points are the "
                  "transistor staircase, the lines the model's curve, the stars the settled transistor runs at a "
                  "1.5 V hold that model_agreement compares with, and the dashed line the {load:g} uA load.",
    "coldstart_tt": "Full cold start on transistors at tt from the dark with an empty hold, VIN {vin:g} V and a "
                    "{load:g} uA load. The dashed line is the model's hold voltage up to its enable time, and the "
                    "dotted line marks EN on transistors.",
    "detector_tt": "DET, EN and BOR against the hold at tt as the hold is ramped from 0 to 2.0 V and back to 0.5 V. "
                   "The dotted lines mark the rising and falling trips of DET and the level where BOR clears EN.",
    "droop": "Hold droop right after EN (left) and the time from EN until BOR clears the latch (right) against the "
             "load, with no converter, from the model at each corner.",
    "takeover": "Largest controller current that the hold carries above the BOR level through the take-over, for "
                "each threshold option at each corner, from the boost hand-off model with the converter of the "
                "take-over map and a {load:g} uA load.",
}
ALT = {"pump_curve": "pump curve", "coldstart_tt": "cold start at tt", "detector_tt": "detector at tt",
       "droop": "droop and bridge time", "takeover": "take-over map"}


def caption(name, run, corner):
    text = CAPTIONS[name].format(vin=corner.field("vin_v"), load=corner.field("iload_ua"))
    return f"![{ALT[name]}]({name}.png)\n\n*{text} From the model testbench ({datasheet.run_words(run)}).*\n"


# MODEL FIGURES
MODEL_ROWS = (
    ("hold capacitance, ten MIM units and wiring", "pF", lambda c: c.field("c_hold_pf")),
    ("capacitance the running pump sees at the threshold", "pF", lambda c: float(c.model.c_charge(c.model.vth))),
    ("rising threshold, slow ramp", "V", lambda c: c.field("detector", "vth_rise_v")),
    ("BOR level where EN is cleared", "V", lambda c: c.field("detector", "bor_v")),
    ("EN delay after the threshold, fast ramp", "us", lambda c: c.field("detector", "en_delay_us")),
    ("oscillator start after VIN appears", "us", lambda c: c.field("osc_start_us")),
    ("pump delay after VIN appears, from its first charge", "us", lambda c: c.field("delay_us")),
    ("pump current at 1.5 V, model", "uA", lambda c: c.field("model", "i_model_ua")),
    ("pump current at 1.5 V, transistors", "uA", lambda c: c.field("reference", "i_ua")),
    ("start-up, model", "us", lambda c: c.field("model", "startup_us")),
    ("start-up, whole circuit on transistors", "us",
     lambda c: c.field("coldstart", "enable_us") if "coldstart" in c.data else None),
    ("rising threshold with LOWTH tied to VHOLD, slow ramp", "V", lambda c: c.field("detector_lower", "vth_rise_v")),
    ("start-up with LOWTH tied to VHOLD, model", "us", lambda c: c.field("model", "startup_lower_us")),
    ("hold ripple at the threshold, model", "mV", lambda c: c.field("model", "ripple_mv")),
    ("droop right after EN, iload", "mV/us", lambda c: c.field("model", "droop_mv_per_us")),
    ("EN to BOR clear with iload and no converter", "us", lambda c: c.field("model", "bridge_us")),
)


def model_table(corners, run):
    names = [c.name for c in corners]
    lines = [f"| figure | unit | {' | '.join(names)} |", "|---|---|" + "---|" * len(names)]
    for words, unit, read in MODEL_ROWS:
        values = ["not run" if value is None else f"{value:.3g}" for value in (read(c) for c in corners)]
        lines.append(f"| {words} | {unit} | " + " | ".join(values) + " |")
    return ("\n".join(lines) + f"\n\nFrom the model testbench at each corner ({datasheet.run_words(run)}), with the "
            f"corner's VIN and a {corners[0].field('iload_ua'):g} uA load.\n")


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff",
                        help="a run folder of signoff/esscoldstart.toml, or the folder that holds it")
    parser.add_argument("--only", action="append", choices=sorted(CAPTIONS), help="just this plot")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNGs")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "datasheet.md"),
                        help="datasheet whose captions name the run")
    arguments = parser.parse_args(argv)
    names = arguments.only or list(CAPTIONS)
    try:
        run = Path(arguments.run)
        if not run.is_dir():
            raise PlotError(f"{run}: no such run folder")
        folder = model_folder(run)
        described = datasheet.describe_run(folder.parents[1])
        model_class, model_error = hold_model()
        needed = CORNERS if {"pump_curve", "droop", "takeover"} & set(names) else ("tt",)
        corners = [Corner(folder, name, model_class, model_error) for name in needed]
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in names:
            path = out / f"{name}.png"
            try:
                if name == "pump_curve":
                    pump_curve(corners, path)
                elif name == "coldstart_tt":
                    coldstart(corners[0], path)
                elif name == "detector_tt":
                    detector(corners[0], path)
                elif name == "takeover":
                    takeover(corners, path)
                else:
                    droop(corners, path)
            except model_error as error:
                raise PlotError(f"{name}: the hold model failed: {error}") from None
            datasheet.replace_between(Path(arguments.doc), f"figure {name}", caption(name, described, corners[0]))
            print(f"plots: {path}")
        if len(corners) == len(CORNERS):
            datasheet.replace_between(Path(arguments.doc), "model figures", model_table(corners, described))
    except (PlotError, datasheet.DatasheetError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
