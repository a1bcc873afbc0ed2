#!/usr/bin/env python3
"""Hold-node model testbench: block runs at this corner, the model fed by them, and the transistors it answers to."""

import argparse
import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from decks import DeckError, deck_text, simulate  # noqa: E402
from model import measure  # noqa: E402
from model.boost_handoff import STATED, BoostHandoff, Cell, HoldSide  # noqa: E402
from model.hold_model import HoldModel, ModelError  # noqa: E402
import stress  # noqa: E402

BENCHES = ROOT / "benches"
# LOWTH tied to the hold, added only to the lower mode's decks, since a netlist .if voids the kit's parameters
TIE_DETECTOR = "Vtie vh lowth 0"
TIE_TOP = "Vtie vhold lowth 0"
LIGHT_S = 1e-6               # the cell model lights at 1 us in every deck
REFERENCE_V = 1.5
REFERENCE_FROM_S = 55e-6
REFERENCE_PERIODS = 30
HOLD_UNITS = 10              # 100 x 100 um MIM units on the hold
HOLD_WIRE_PF = 0.2           # CwVHOLD in the top
DET_RAMP_V_PER_S = 2.0 / 1e-3
EN_LEVEL_V = 0.7             # as the detector testbench reads EN
MIN_PERIODS = 6              # a 12 us level holds 7 whole periods of the 0.72 MHz clock at ss
LEVEL_SETTLING_S = 14e-6     # the pump current at ss is settled to 0.4 % by then


class BenchError(Exception):
    pass


def load_raw(path):
    if not Path(path).is_file():
        raise BenchError(f"no waveform file {path}")
    return stress.read_raw(path)


# BLOCK RUNS
def block_run(folder, environment, name, params, run=None, lines=()):
    """Runs benches/model_NAME.sp, which writes NAME.raw, as run RUN (NAME unless given); returns RUN.raw."""
    run = run or name
    text = deck_text(BENCHES / f"model_{name}.sp", environment, params, lines=lines)
    if run != name:
        if text.count(f"write {name}.raw") != 1:
            raise BenchError(f"model_{name}.sp does not write {name}.raw exactly once")
        text = text.replace(f"write {name}.raw", f"write {run}.raw")
    simulate(folder, run, text, f"{run}.raw")
    return folder / f"{run}.raw"


def read_detector(path):
    """Trips, hold-rail current with the latch clear and set, and the hold capacitance."""
    vectors = load_raw(path)
    time = measure.vector(vectors, "time")
    hold = measure.vector(vectors, "v(vh)")
    enable = measure.vector(vectors, "v(en)")
    det = measure.vector(vectors, "v(det)")
    current = -measure.vector(vectors, "i(vhold)")
    top = 1e-3

    rises = measure.crossings(time, enable, EN_LEVEL_V, rising=True)
    rises = rises[rises < top]
    falls = measure.crossings(time, enable, 0.5, rising=False)
    falls = falls[falls > top]
    det_falls = measure.crossings(time, det, EN_LEVEL_V, rising=False)
    det_falls = det_falls[det_falls > top]
    if len(rises) == 0 or len(falls) == 0 or len(det_falls) == 0:
        raise BenchError("detector: EN did not rise on the way up and fall on the way down")
    t_rise, t_fall = rises[0], falls[0]
    vth = measure.value_at(time, hold, t_rise)
    bor = measure.value_at(time, hold, t_fall)
    vth_fall = measure.value_at(time, hold, det_falls[0])

    fast = 2.1e-3
    passes = measure.crossings(time, hold, vth, rising=True)
    ends = measure.crossings(time, measure.vector(vectors, "v(en)") - 0.5 * hold, 0.01, rising=True)
    passes, ends = passes[passes > fast], ends[ends > fast]
    if len(passes) == 0 or len(ends) == 0:
        raise BenchError("detector: EN did not rise again on the fast ramp")
    en_delay = ends[0] - passes[0]

    edges = np.arange(0.0, 2.05, 0.1)
    centres = 0.5 * (edges[1:] + edges[:-1])
    going_up = (time > 20e-6) & (time < t_rise)
    going_down = (time > top) & (time < t_fall)
    clear = measure.binned(hold[going_up], current[going_up], edges)
    held = measure.binned(hold[going_down], current[going_down], edges)
    # only bins that the ramp crossed whole, since the trips draw a spike of current; the rest
    # take the nearest whole bin's value, so that both curves share their levels
    clear[edges[1:] > vth] = np.nan
    held[edges[:-1] < bor] = np.nan
    both = np.isfinite(clear) & np.isfinite(held)
    clear = np.interp(centres, centres[np.isfinite(clear)], clear[np.isfinite(clear)])
    held = np.interp(centres, centres[np.isfinite(held)], held[np.isfinite(held)])
    if np.count_nonzero(both) < 2:
        raise BenchError("detector: too few hold levels seen with the latch both clear and set")

    unit = -measure.vector(vectors, "i(vunit)")
    inside = (time > 0.1e-3) & (time < 0.9e-3)
    c_unit = float(np.mean(unit[inside])) / DET_RAMP_V_PER_S
    return {"v_hold": centres.tolist(), "i_clear_na": (clear * 1e9).tolist(), "i_set_na": (held * 1e9).tolist(),
            "vth_rise_v": vth, "vth_fall_v": vth_fall, "bor_v": bor, "en_delay_us": en_delay * 1e6,
            "c_hold_pf": HOLD_UNITS * c_unit * 1e12 + HOLD_WIRE_PF}


def takeover_map(record, converter=STATED):
    """Largest controller current that the hold carries after EN, for each threshold option."""
    cell = Cell(voltage=record["vin_v"])
    found = {}
    for detector, name in (("detector", "ictrl_max_ua"), ("detector_lower", "ictrl_max_lower_ua")):
        model = BoostHandoff(HoldSide.from_record(record, detector), cell, converter)
        found[name] = model.max_controller_current() * 1e6
    return found


def read_staircase(path, vdd):
    """Net hold current at each level over whole clock periods, and the pump's start-up delay."""
    vectors = load_raw(path)
    time = measure.vector(vectors, "time")
    source = measure.vector(vectors, "v(holdsrc)")
    current = measure.vector(vectors, "i(vhold)")
    clock = measure.vector(vectors, "v(xdut.phi1)")
    levels = measure.plateaus(time, source, 20e-6)
    if len(levels) < 3 or abs(levels[0][2] - 0.3) > 1e-3:
        raise BenchError(f"staircase: {len(levels)} hold levels found, or the first is not 0.3 V")

    points, periods = [], []
    for k, (start, end, level) in enumerate(levels):
        begin = end - 25e-6 if k == 0 else start + LEVEL_SETTLING_S
        mean, period = measure.mean_over_periods(time, current, clock, begin, end, MIN_PERIODS)
        points.append((level, mean * 1e6))
        periods.append(period)
        half = 0.5 * (begin + end)
        early, _ = measure.mean_over_periods(time, current, clock, begin, half, MIN_PERIODS // 2)
        late, _ = measure.mean_over_periods(time, current, clock, half, end, MIN_PERIODS // 2)
        print(f"staircase {level:.2f} V: {mean * 1e6:.3f} uA, halves {early * 1e6:.3f} and {late * 1e6:.3f}",
              file=sys.stderr)

    # hold capacitance seen by the pump at each step: the charge that the step took beyond the
    # settled currents, which holds the pump's own stored charge once its output follows the hold
    step_v, step_pf = [], []
    for (_, end, low), (start, stop, high), (_, i_low), (_, i_high) in zip(levels, levels[1:], points, points[1:]):
        expected = 0.5 * (i_low + i_high) * 1e-6 * (start - end) + i_high * 1e-6 * (stop - start)
        taken = expected - measure.integral(time, current, end, stop)
        step_v.append(0.5 * (low + high))
        step_pf.append(taken / (high - low) * 1e12)

    first_end = levels[0][1]
    delay = measure.equivalent_delay(time, current, 0.5e-6, first_end, points[0][1] * 1e-6) - LIGHT_S
    starts = measure.crossings(time, clock, 0.5 * vdd, rising=True)
    starts = starts[starts > LIGHT_S]
    if len(starts) == 0:
        raise BenchError("staircase: the clocks never ran")
    return {"v_hold": [p[0] for p in points], "i_ua": [p[1] for p in points], "c_v": step_v, "c_pf": step_pf,
            "delay_us": delay * 1e6, "osc_start_us": (starts[0] - LIGHT_S) * 1e6,
            "period_us": float(np.median(periods)) * 1e6}


def read_coldstart(path):
    """Enable time after VIN appears, or None."""
    vectors = load_raw(path)
    time = measure.vector(vectors, "time")
    enable = measure.vector(vectors, "v(en)") - 0.5 * measure.vector(vectors, "v(vhold)")
    rises = measure.crossings(time, enable, 0.01, rising=True)
    if len(rises) == 0:
        return None
    return (rises[0] - LIGHT_S) * 1e6


def reference_stop_s(period_s):
    """End of the reference run: its periods from REFERENCE_FROM_S on, and a few to spare."""
    return REFERENCE_FROM_S + (REFERENCE_PERIODS + 3) * period_s


def read_reference(path):
    """Net hold current over whole clock periods once the pump has settled at the reference level."""
    vectors = load_raw(path)
    time = measure.vector(vectors, "time")
    clock = measure.vector(vectors, "v(xdut.phi1)")
    mid = 0.5 * (np.max(clock) + np.min(clock))
    edges = measure.crossings(time, clock, mid, rising=True)
    edges = edges[edges >= REFERENCE_FROM_S]
    if len(edges) < REFERENCE_PERIODS + 1:
        raise BenchError(f"reference: {len(edges)} clock edges after {REFERENCE_FROM_S * 1e6:g} us, "
                         f"fewer than {REFERENCE_PERIODS + 1}")
    current = measure.vector(vectors, "i(vhold)")
    first, last = edges[0], edges[REFERENCE_PERIODS]
    return measure.integral(time, current, first, last) / (last - first) * 1e6


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--coldstart", default="", metavar="CORNERS",
                        help="corners, with commas between them, at which the cold start on transistors is run")
    arguments = parser.parse_args(argv)
    coldstart_corners = {name for name in arguments.coldstart.split(",") if name}
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    params = {"vdd": environment["SIGNOFF_VDD"], "vhold": environment["SIGNOFF_VHOLD"],
              "iload": environment["SIGNOFF_ILOAD"]}
    record = {"corner": environment.get("SIGNOFF_CORNER", ""), "vin_v": vdd,
              "temp_c": float(environment["SIGNOFF_TEMP"]), "iload_ua": float(params["iload"]) * 1e6}
    try:
        record["detector"] = read_detector(block_run(folder, environment, "detector", params))
        record["c_hold_pf"] = record["detector"].pop("c_hold_pf")
        record["detector_lower"] = read_detector(block_run(folder, environment, "detector", params, run="detector_lower",
                                                           lines=[TIE_DETECTOR]))
        record["detector_lower"].pop("c_hold_pf")
        pump = read_staircase(block_run(folder, environment, "staircase", params), vdd)
        for key in ("delay_us", "osc_start_us", "period_us"):
            record[key] = pump.pop(key)
        record["pump"] = pump
        (folder / "model.json").write_text(json.dumps(record, indent=1))
        model = HoldModel.from_json(folder / "model.json")

        startup = model.startup()
        predicted = {"droop_mv_per_us": model.droop_rate(), "bridge_us": model.bridge_time(),
                     "ripple_mv": model.ripple()}
        if startup is None:
            print(f"model: the hold stalls at {model.stall_level():.3f} V, short of the {model.vth:.3f} V threshold, "
                  "so there is no start-up time; the cold start on transistors is not run", file=sys.stderr)
        else:
            predicted["startup_us"] = startup
        lower = HoldModel.from_record(record, "detector_lower")
        startup_lower = lower.startup()
        if startup_lower is None:
            print(f"model: with LOWTH tied to the hold, the hold stalls at {lower.stall_level():.3f} V, short of "
                  f"the {lower.vth:.3f} V threshold", file=sys.stderr)
        else:
            predicted["startup_lower_us"] = startup_lower
        if startup is not None and record["corner"] in coldstart_corners:
            tstop = f"{min(1.25 * startup + 20.0, 800.0):.1f}u"
            enable = read_coldstart(block_run(folder, environment, "coldstart", dict(params, tstop=tstop)))
            if enable is None:
                print("model: no enable in the cold start on transistors", file=sys.stderr)
            else:
                record["coldstart"] = {"enable_us": enable, "err_pct": 100.0 * (startup - enable) / enable}
        elif startup is not None:
            print(f"model: the cold start on transistors runs only at {arguments.coldstart or 'no corner'}",
                  file=sys.stderr)

        tstop = f"{reference_stop_s(record['period_us'] * 1e-6) * 1e6:.1f}u"
        current = read_reference(block_run(folder, environment, "reference",
                                           dict(params, vref=REFERENCE_V, tstop=tstop)))
        record["reference"] = {"v_hold": REFERENCE_V, "i_ua": current}
        predicted["i_model_ua"] = float(model.pump_net(REFERENCE_V))
        predicted["agree_pct"] = model.agreement(REFERENCE_V, current)
        record["model"] = predicted
        record["takeover"] = {"converter": asdict(STATED), **takeover_map(record)}
    except (BenchError, DeckError, ModelError, measure.MeasureError, stress.StressError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / "model.json").write_text(json.dumps(record, indent=1))

    figures = {"c_hold_pf": record["c_hold_pf"], "vth_v": record["detector"]["vth_rise_v"],
               "bor_v": record["detector"]["bor_v"], "delay_us": record["delay_us"],
               "osc_start_us": record["osc_start_us"], "f_mhz": 1.0 / record["period_us"],
               "i_reference_ua": current}
    figures.update(predicted)
    if "coldstart" in record:
        figures["coldstart_us"] = record["coldstart"]["enable_us"]
        figures["coldstart_err_pct"] = abs(record["coldstart"]["err_pct"])
    figures["vth_lower_v"] = record["detector_lower"]["vth_rise_v"]
    figures["bor_lower_v"] = record["detector_lower"]["bor_v"]
    figures["ictrl_max_ua"] = record["takeover"]["ictrl_max_ua"]
    figures["ictrl_max_lower_ua"] = record["takeover"]["ictrl_max_lower_ua"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
