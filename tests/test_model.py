import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import stress  # noqa: E402
from model import measure  # noqa: E402
from model.hold_model import Curve, HoldModel, ModelError  # noqa: E402
from test_stress import write_raw  # noqa: E402


def flat_model(pump_ua=5.0, det_na=0.0, iload_ua=0.0, vth=1.6, bor=1.1, delay=3.0, c=200.0, c_charge=None,
               en_delay=0.0):
    volts = [0.3, 1.0, 2.2]
    c_charge = c_charge or Curve(volts, [c] * 3)
    return HoldModel(c_hold_pf=c, c_charge=c_charge, pump_net=Curve(volts, [pump_ua] * 3),
                     det_clear=Curve(volts, [0.0] * 3), det_set=Curve(volts, [det_na * 1e-3] * 3), vth_v=vth,
                     bor_v=bor, delay_us=delay, en_delay_us=en_delay, iload_ua=iload_ua, period_us=0.7)


# HOLD EQUATION
def test_constant_pump_into_200_pf_matches_the_closed_form():
    assert flat_model().startup() == pytest.approx(3.0 + 200.0 * 1.6 / 5.0, rel=1e-4)


def test_pump_charge_above_the_floor_and_en_delay_add_time():
    # 200 pF up to 1.0 V, 250 pF from 1.2 V, linear in between
    c_charge = Curve([1.0, 1.2], [200.0, 250.0])
    model = flat_model(c_charge=c_charge, en_delay=2.5)
    expected = 3.0 + (200.0 * 1.0 + 225.0 * 0.2 + 250.0 * 0.4) / 5.0 + 2.5
    assert model.startup() == pytest.approx(expected, rel=1e-3)


def test_load_slows_the_start_with_its_knee_at_0_1_v():
    # 1 uA above 0.1 V, falling linearly to zero below it
    knee = (200.0 / 10.0) * math.log(5.0 / 4.0)
    expected = 3.0 + knee + 200.0 * 1.5 / 4.0
    assert flat_model(iload_ua=1.0).startup() == pytest.approx(expected, rel=1e-4)


def test_pump_below_the_load_stalls():
    stalled = flat_model(pump_ua=0.5, iload_ua=1.0)
    assert stalled.startup() is None
    assert stalled.stall_level() == pytest.approx(0.05, abs=1e-3)


def test_droop_and_bridge_time_after_enable():
    model = flat_model(det_na=100.0, iload_ua=1.0)
    assert model.droop_rate() == pytest.approx(1e3 * 1.1 / 200.0, rel=1e-6)
    assert model.bridge_time() == pytest.approx(200.0 * 0.5 / 1.1, rel=1e-6)
    assert model.bridge_time(load_ua=4.0) == pytest.approx(200.0 * 0.5 / 4.1, rel=1e-6)


def test_ripple_is_half_a_period_of_pump_charge():
    assert flat_model().ripple() == pytest.approx(1e3 * 5.0 * 0.35 / 200.0, rel=1e-6)


def test_charge_curve_ends_at_the_threshold():
    model = flat_model()
    t = np.array([0.0, 2.9, model.startup()])
    v = model.charge(t)
    assert v[0] == 0.0 and v[1] == 0.0
    assert v[2] == pytest.approx(1.6, abs=1e-4)


# CURVES
def test_curve_reads_the_same_in_both_orders():
    volts = [0.3, 1.0, 1.35, 1.95]
    amps = [9.0, 8.5, 7.0, 4.0]
    forward = Curve(volts, amps)
    backward = Curve(volts[::-1], amps[::-1])
    probe = np.array([0.0, 0.65, 1.2, 1.5, 1.95, 2.5])
    assert np.allclose(forward(probe), backward(probe))
    assert forward(0.0) == pytest.approx(9.0) and forward(2.5) == pytest.approx(4.0)
    assert 4.0 < forward(1.5) < 7.0


def test_agreement_is_a_share_of_the_reference():
    model = flat_model(pump_ua=5.5)
    assert model.agreement(1.5, 5.0) == pytest.approx(10.0)
    assert flat_model(pump_ua=4.5).agreement(1.5, 5.0) == pytest.approx(10.0)


def test_curve_refuses_repeated_or_missing_points():
    with pytest.raises(ModelError):
        Curve([1.0, 1.0], [2.0, 3.0])
    with pytest.raises(ModelError):
        Curve([1.0, 2.0], [2.0, float("nan")])
    with pytest.raises(ModelError):
        Curve([1.0], [2.0])


# MEASUREMENTS
def test_mean_over_whole_periods_ignores_the_window_phase():
    time = np.linspace(0.0, 20e-6, 20001)
    clock = (np.sin(2 * np.pi * 1e6 * time) > 0).astype(float)
    signal = 2.0 + np.sin(2 * np.pi * 1e6 * time)
    mean, period = measure.mean_over_periods(time, signal, clock, 2.3e-6, 17.6e-6, 8)
    assert mean == pytest.approx(2.0, abs=1e-3)
    assert period == pytest.approx(1e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_over_periods(time, signal, clock, 2.3e-6, 5e-6, 8)


def test_crossings_tell_rising_from_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(measure.crossings(time, signal, 0.25, rising=True), [0.25, 2.25])
    assert np.allclose(measure.crossings(time, signal, 0.25, rising=False), [1.75])


def test_equivalent_delay_of_a_late_source():
    time = np.linspace(0.0, 10.0, 1001)
    current = np.where(time < 4.0, 0.0, 2.0)
    assert measure.equivalent_delay(time, current, 0.0, 10.0, 2.0) == pytest.approx(4.0, abs=0.02)


# RUNS
def staircase_rows(levels, currents, c_pf=250.0):
    """Plateaus of 40 us; each step takes c_pf times its height in its first 2 us."""
    rows, t = [], 0.0
    step = 0.05e-6
    for k, (level, current) in enumerate(zip(levels, currents)):
        start = t
        dip = 0.0 if k == 0 else c_pf * 1e-12 * (level - levels[k - 1]) / 2e-6
        for _ in range(int(40e-6 / step)):
            phase = (t * 1e6) % 1.0
            taken = dip if t - start < 2e-6 - 1e-12 else 0.0
            rows.append([t, level, current - taken, 0.6 if phase < 0.5 else 0.0, 0.6, 0.0])
            t += step
    return rows


NAMES = ["time", "holdsrc", "i(vhold)", "xdut.phi1", "xdut.vsw", "en"]


def test_staircase_reads_each_level(tmp_path):
    levels = [0.3, 0.7, 1.2, 1.95]
    currents = [9e-6, 8e-6, 6e-6, 3e-6]
    write_raw(tmp_path / "staircase.raw", NAMES, staircase_rows(levels, currents))
    found = model_bench.read_staircase(tmp_path / "staircase.raw", 0.6)
    assert found["v_hold"] == pytest.approx(levels)
    assert found["i_ua"] == pytest.approx([9.0, 8.0, 6.0, 3.0], rel=1e-3)
    assert found["period_us"] == pytest.approx(1.0, rel=1e-2)
    assert found["c_v"] == pytest.approx([0.5, 0.95, 1.575])
    assert found["c_pf"] == pytest.approx([250.0] * 3, rel=0.02)


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_staircase(tmp_path / "none.raw", 0.6)
    rows = staircase_rows([0.3, 0.7, 1.2], [9e-6, 8e-6, 6e-6])
    write_raw(tmp_path / "cut.raw", NAMES, rows)
    data = (tmp_path / "cut.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(stress.StressError):
        model_bench.read_staircase(tmp_path / "cut.raw", 0.6)
    write_raw(tmp_path / "flat.raw", NAMES, staircase_rows([0.3], [9e-6]))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_staircase(tmp_path / "flat.raw", 0.6)
    (tmp_path / "model.json").write_text(json.dumps({"c_hold_pf": "two hundred"}))
    with pytest.raises((ModelError, KeyError, TypeError)):
        HoldModel.from_json(tmp_path / "model.json")


def test_reference_reads_whole_periods_once_settled(tmp_path):
    step = 0.05e-6
    stop = model_bench.reference_stop_s(1e-6)
    rows = []
    for k in range(0, int(stop / step) + 1):
        t = k * step
        phase = (t * 1e6) % 1.0
        current = 5e-6 if t >= model_bench.REFERENCE_FROM_S else 20e-6
        rows.append([t, current, 0.6 if phase < 0.5 else 0.0])
    write_raw(tmp_path / "reference.raw", ["time", "i(vhold)", "xdut.phi1"], rows)
    assert model_bench.read_reference(tmp_path / "reference.raw") == pytest.approx(5.0, rel=1e-3)
    cut = int((model_bench.REFERENCE_FROM_S + 0.5 * model_bench.REFERENCE_PERIODS * 1e-6) / step)
    write_raw(tmp_path / "short.raw", ["time", "i(vhold)", "xdut.phi1"], rows[:cut])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_reference(tmp_path / "short.raw")
