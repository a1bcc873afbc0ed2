#!/usr/bin/env python3
"""Boost take-over testbench: the whole circuit on transistors with a converter stand-in, against the model."""

import itertools
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
from decks import DeckError, deck_text, simulate  # noqa: E402
from model import measure  # noqa: E402
from model.boost_handoff import STATED, BoostHandoff, Cell, HoldSide  # noqa: E402
from model.hold_model import ModelError  # noqa: E402
from model_bench import TIE_DETECTOR, TIE_TOP, BenchError, block_run, load_raw, read_detector  # noqa: E402
import stress  # noqa: E402

BENCHES = ROOT / "benches"
MODES = (("standard", False), ("lower", True))  # LOWTH tied to the hold
# 2 uA of controller current lets the hold fall by 100 mV or more before the first on-time, which comes
# 6 to 16 us after EN
CONVERTER = replace(STATED, controller_current=2e-6, start_delay=6e-6)
CELL_OHM = 200.0
PRECHARGE_BELOW_V = 0.1
FALL_MIN_V = 0.1
LIGHT_S = 35e-6


# TRANSISTOR RUN
def read_takeover(path, period):
    """EN, the clock's first on-time, the hold at EN and its lowest point after EN from one take-over run."""
    vectors = load_raw(path)
    time = measure.vector(vectors, "time")
    hold = measure.vector(vectors, "v(vhold)")
    enable = measure.vector(vectors, "v(en)") - 0.5 * hold
    clock = measure.vector(vectors, "v(drive)")

    rises = measure.crossings(time, enable, 0.0, rising=True)
    rises = rises[rises > LIGHT_S]
    if len(rises) == 0:
        raise BenchError(f"{path}: EN never rose")
    t_en = float(rises[0])
    falls = measure.crossings(time, enable, 0.0, rising=False)
    if len(falls[falls > t_en]):
        raise BenchError(f"{path}: EN fell again at {falls[falls > t_en][0] * 1e6:.1f} us, so the hold browned out")
    edges = measure.crossings(time, clock, 0.5, rising=True)
    edges = edges[edges > t_en]
    if len(edges) == 0:
        raise BenchError(f"{path}: the converter's clock never started")

    after = time >= t_en
    lowest = int(np.argmin(np.where(after, hold, np.inf)))
    if time[-1] - time[lowest] < 1.5 * period:
        raise BenchError(f"{path}: the hold is lowest {(time[-1] - time[lowest]) * 1e6:.1f} us before the end of "
                         "the run, so it has not been seen rising again")
    at_en = measure.value_at(time, hold, t_en)
    valleys = [float(np.min(hold[(time > edge - 0.5 * period) & (time < edge + 0.5 * period)]))
               for edge in edges if edge + 0.5 * period < time[-1]]
    return {"en_s": t_en, "first_on_s": float(edges[0]), "hold_at_en_v": at_en, "lowest_v": float(hold[lowest]),
            "lowest_at_s": float(time[lowest]), "fall_v": at_en - float(hold[lowest]), "valleys_v": valleys}


def agreement_pct(model_lowest_v, run):
    """Model's lowest hold against the transistor run's, as a share of the hold's fall in that run."""
    if run["fall_v"] < FALL_MIN_V:
        raise BenchError(f"the hold fell by {run['fall_v'] * 1e3:.1f} mV after EN, less than the "
                         f"{FALL_MIN_V * 1e3:.0f} mV that the comparison needs")
    return 100.0 * abs(model_lowest_v - run["lowest_v"]) / run["fall_v"]


def worst(figures, name):
    """Largest of the modes' values of one figure."""
    values = [figures[f"{name}_{mode}"] for mode, _ in MODES]
    return max(values)


# MODES
def deck_params(params, vpre, converter):
    return dict(params, vpre=f"{vpre:.6f}", ictrl=f"{converter.controller_current:g}",
                lconv=f"{converter.inductance:g}", ton=f"{converter.on_time:g}", fsw=f"{converter.frequency:g}",
                vrect=f"{converter.rectifier_drop:g}", cin=f"{converter.input_capacitance:g}",
                qg=f"{converter.gate_charge:g}", tstart=f"{converter.start_delay:g}")


def run_mode(folder, environment, params, mode, lowth, iload_ua, vdd):
    detector = read_detector(block_run(folder, environment, "detector", params, run=f"detector_{mode}",
                                       lines=[TIE_DETECTOR] if lowth else []))
    record = {"c_hold_pf": detector.pop("c_hold_pf"), "iload_ua": iload_ua, mode: detector}
    hold = HoldSide.from_record(record, mode)

    vpre = hold.threshold - PRECHARGE_BELOW_V
    name = f"takeover_{mode}"
    text = deck_text(BENCHES / "boost_takeover.sp", environment, deck_params(params, vpre, CONVERTER),
                     lines=[TIE_TOP] if lowth else [])
    if text.count("write boost.raw") != 1:
        raise BenchError("boost_takeover.sp does not write boost.raw exactly once")
    simulate(folder, name, text.replace("write boost.raw", f"write {name}.raw"), f"{name}.raw")
    run = read_takeover(folder / f"{name}.raw", CONVERTER.period)

    # The model takes the stand-in's first on-time as measured, and starts from the run's hold at EN: the
    # pump goes on charging the hold past the threshold until the latch sets, which the block runs do not see.
    converter = replace(CONVERTER, start_delay=run["first_on_s"] - run["en_s"])
    model = BoostHandoff(hold, Cell(voltage=vdd, series_resistance=CELL_OHM), converter)
    predicted = model.takeover(hold_at_en=run["hold_at_en_v"])
    if not predicted.carried:
        print(f"boost: the model browns the hold out in the {mode} mode", file=sys.stderr)
    lows = [v for _, v in itertools.islice(model.lows(hold_at_en=run["hold_at_en_v"]), len(run["valleys_v"]))]
    if len(lows) != len(run["valleys_v"]) or None in lows:
        raise BenchError(f"the model browns out within the {len(run['valleys_v'])} cycles of the {mode} run")
    from_threshold = model.takeover()
    figures = {"vth_v": hold.threshold, "hold_at_en_v": run["hold_at_en_v"], "lowest_v": run["lowest_v"],
               "fall_mv": run["fall_v"] * 1e3, "lowest_us": (run["lowest_at_s"] - run["en_s"]) * 1e6,
               "start_us": converter.start_delay * 1e6, "model_lowest_v": predicted.lowest_v,
               "model_lowest_us": predicted.lowest_at * 1e6, "agreement_pct": agreement_pct(predicted.lowest_v, run),
               "last_valley_v": run["valleys_v"][-1], "model_last_valley_v": lows[-1],
               "last_valley_pct": 100.0 * abs(lows[-1] - run["valleys_v"][-1]) / run["fall_v"],
               "threshold_start_lowest_v": from_threshold.lowest_v}
    return {f"{key}_{mode}": value for key, value in figures.items()}


# MAIN
def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    params = {"vdd": environment["SIGNOFF_VDD"], "iload": environment["SIGNOFF_ILOAD"]}
    iload_ua = float(params["iload"]) * 1e6
    figures = {}
    try:
        for mode, lowth in MODES:
            figures.update(run_mode(folder, environment, params, mode, lowth, iload_ua, vdd))
        figures["model_agreement_pct"] = worst(figures, "agreement_pct")
    except (BenchError, DeckError, ModelError, measure.MeasureError, stress.StressError, KeyError) as error:
        print(f"boost: {error}", file=sys.stderr)
        return 1
    print(f"boost: converter {CONVERTER}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
