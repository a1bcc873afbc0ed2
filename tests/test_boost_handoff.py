import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.boost_handoff import (BoostHandoff, Cell, Converter, DiscontinuousModeError, HoldSide,  # noqa: E402
                                 largest_carried)
from model.hold_model import Curve, ModelError  # noqa: E402

FLAT = Curve([0.5, 2.0], [0.0, 0.0])


def hold_side(c=200e-12, det_a=0.0, vth=1.6, bor=1.1, en_delay=0.0, load=0.0):
    return HoldSide(capacitance=c, det_set=Curve([0.5, 2.0], [det_a, det_a]), threshold=vth, en_delay=en_delay,
                    bor=bor, load=load)


def record(vth=1.6):
    return {"c_hold_pf": 200.0, "iload_ua": 1.0,
            "detector": {"v_hold": [1.05, 1.5, 1.95], "i_set_na": [100.0, 100.0, 100.0], "vth_rise_v": vth,
                         "bor_v": 1.1, "en_delay_us": 2.0}}


# ONE CYCLE
@pytest.mark.parametrize("v_hold", [1.2, 1.6, 2.4])
def test_ideal_cycle_matches_the_closed_form(v_hold):
    converter = Converter(rectifier_drop=0.0, gate_charge=0.0)
    model = BoostHandoff(hold_side(c=1.0), Cell(0.6, series_resistance=0.0), converter)
    step = model.cycle(v_hold, 0.6, i_ctrl=0.0)
    closed = 0.6 ** 2 * 100e-9 ** 2 * 100e3 / (2 * 22e-6 * (v_hold - 0.6))
    assert step.charge * converter.frequency == pytest.approx(closed, rel=1e-4)
    assert step.peak == pytest.approx(0.6 * 100e-9 / 22e-6, rel=1e-6)
    assert step.off_time == pytest.approx(22e-6 * step.peak / (v_hold - 0.6), rel=1e-4)
    assert step.hold_high - step.hold_low == pytest.approx(step.charge / 1.0, rel=1e-6)


def test_series_resistance_and_rectifier_cut_the_charge():
    hold = hold_side(c=1.0)
    ideal = BoostHandoff(hold, Cell(0.6, 0.0), Converter(rectifier_drop=0.0, gate_charge=0.0)).cycle(1.35, 0.6, 0.0)
    # no input capacitor to speak of: the cell's 200 ohm alone feeds the inductor, i_peak = VIN / RS (1 - e^-t RS / L)
    bare = BoostHandoff(hold, Cell(0.6, 200.0), Converter(input_capacitance=1e-12, gate_charge=0.0))
    step = bare.cycle(1.35, 0.6, 0.0)
    assert step.peak == pytest.approx(0.6 / 200.0 * (1 - 2.718281828 ** (-100e-9 * 200.0 / 22e-6)), rel=1e-2)
    assert step.charge * 100e3 == pytest.approx(2.38e-6, rel=0.02)
    assert ideal.charge * 100e3 == pytest.approx(10.91e-6, rel=1e-3)


def test_gate_charge_and_drain_come_off_the_hold_in_the_on_time():
    model = BoostHandoff(hold_side(c=200e-12, det_a=1e-6), Cell(0.6), Converter(gate_charge=2e-12))
    step = model.cycle(1.5, 0.6, i_ctrl=1e-6)
    assert 1.5 - step.hold_low == pytest.approx((2e-12 + 2e-6 * 100e-9) / 200e-12, rel=1e-4)


def test_discontinuous_mode_limit_raises():
    # a 1 kHz converter with a 0.5 ms on-time stores so much that the inductor is not empty in the period
    slow = Converter(on_time=0.5e-3, frequency=1e3, rectifier_drop=0.0, gate_charge=0.0)
    model = BoostHandoff(hold_side(c=1.0), Cell(0.6, 0.0), slow)
    with pytest.raises(DiscontinuousModeError, match="exceeds"):
        model.cycle(0.7, 0.6, 0.0)
    # a hold below the cell less the rectifier drop never lets the inductor empty
    with pytest.raises(DiscontinuousModeError):
        BoostHandoff(hold_side(c=1.0, vth=0.5, bor=0.05), Cell(0.6, 0.0), Converter()).cycle(0.05, 0.6, 0.0)
    with pytest.raises(DiscontinuousModeError):
        Converter(on_time=10e-6, frequency=100e3)


# TAKE-OVER
def test_start_delay_droop_is_the_lowest_hold_when_the_converter_then_wins():
    model = BoostHandoff(hold_side(det_a=0.1e-6, load=1e-6, en_delay=2e-6), Cell(0.6), Converter(gate_charge=0.0))
    result = model.takeover(i_ctrl=1e-6)
    assert result.hold_at_en_v == pytest.approx(1.6 - 1.1e-6 * 2e-6 / 200e-12, rel=1e-6)
    # 2.1 uA for 10 us and the first on-time, then each cycle lifts the hold by more than it loses
    expected = result.hold_at_en_v - 2.1e-6 * (10e-6 + 100e-9) / 200e-12
    assert result.lowest_v == pytest.approx(expected, abs=1e-5)
    assert result.carried and result.rises
    assert result.rise_time == pytest.approx(10.1e-6, rel=1e-6)


def test_take_over_starts_from_a_given_hold_at_en():
    model = BoostHandoff(hold_side(det_a=0.1e-6, load=1e-6, en_delay=2e-6), Cell(0.6), Converter(gate_charge=0.0))
    result = model.takeover(i_ctrl=1e-6, hold_at_en=1.7)
    assert result.hold_at_en_v == 1.7
    assert result.lowest_v == pytest.approx(1.7 - 2.1e-6 * 10.1e-6 / 200e-12, abs=1e-5)
    lows = [low for _, low in zip(range(3), model.lows(i_ctrl=1e-6, hold_at_en=1.7))]
    assert lows[0][1] == pytest.approx(result.lowest_v) and lows[1][1] > lows[0][1]


def test_a_drain_above_the_converter_browns_the_hold_out():
    model = BoostHandoff(hold_side(load=1e-6), Cell(0.6), Converter())
    result = model.takeover(i_ctrl=20e-6)
    assert not result.carried and result.lowest_v == 1.1 and result.rise_time is None


def test_hold_settles_above_bor_without_rising():
    # no start delay: the hold falls cycle by cycle to where the converter balances the drain
    model = BoostHandoff(hold_side(load=1e-6, bor=0.9), Cell(0.6), Converter(start_delay=0.0))
    result = model.takeover(i_ctrl=4e-6)
    assert result.carried and not result.rises and result.rise_time is None
    balance = model.cycle(result.lowest_v, 0.6, 4e-6)
    assert balance.charge == pytest.approx(5e-6 * 10e-6 + 2e-12, rel=0.02)


def test_lower_threshold_carries_less():
    standard = BoostHandoff(HoldSide.from_record(record(1.6)), Cell(0.6)).max_controller_current()
    lower = BoostHandoff(HoldSide.from_record(record(1.35)), Cell(0.6)).max_controller_current()
    assert 0 < lower < standard
    # with 10 us of droop from 1.35 V the lower mode is bound by the room above BOR
    at_en = 1.35 - 1.1e-6 * 2e-6 / 200e-12
    room = ((at_en - 1.1) * 200e-12 - 2e-12) / 10.1e-6 - 1.1e-6
    assert lower == pytest.approx(room, abs=2e-9)


# BOUNDARY
@pytest.mark.parametrize("boundary", [3.7e-6, 0.4e-6, 55e-6])
def test_largest_carried_finds_the_boundary(boundary):
    found = largest_carried(lambda current: current <= boundary)
    assert boundary - 1e-9 <= found <= boundary


def test_largest_carried_is_zero_when_nothing_is_carried_and_fails_without_a_boundary():
    assert largest_carried(lambda current: False) == 0.0
    with pytest.raises(ModelError):
        largest_carried(lambda current: True)


# INPUTS
def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        HoldSide.from_json(tmp_path / "model.json")
    (tmp_path / "model.json").write_text('{"c_hold_pf": 200.0, "detector": {')
    with pytest.raises(ModelError):
        HoldSide.from_json(tmp_path / "model.json")
    broken = record()
    del broken["detector"]["bor_v"]
    (tmp_path / "model.json").write_text(json.dumps(broken))
    with pytest.raises(ModelError, match="detector"):
        HoldSide.from_json(tmp_path / "model.json")
    (tmp_path / "model.json").write_text(json.dumps(record()))
    with pytest.raises(ModelError, match="detector_lower"):
        HoldSide.from_json(tmp_path / "model.json", "detector_lower")
    garbled = record()
    garbled["detector"]["i_set_na"] = [100.0, "many", 100.0]
    (tmp_path / "model.json").write_text(json.dumps(garbled))
    with pytest.raises(ModelError):
        HoldSide.from_json(tmp_path / "model.json")


def test_threshold_below_bor_is_refused():
    with pytest.raises(ModelError):
        hold_side(vth=1.0, bor=1.1)


# TESTBENCH READINGS
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import boost_bench  # noqa: E402
import stress  # noqa: E402
from model_bench import BenchError  # noqa: E402
from test_stress import write_raw  # noqa: E402

NAMES = ["time", "vhold", "en", "drive"]


def takeover_rows(dips, t_en=50e-6, first_on=60e-6, end=140e-6, fall_en=True):
    """Hold at 1.6 V up to EN, then falling to each dip's level at each 20 us mark, with one pulse at each."""
    marks = [(0.0, 1.6), (t_en, 1.6)] + [(first_on + 20e-6 * k, level) for k, level in enumerate(dips)]
    marks.append((end, dips[-1] + 0.2))
    step = 0.05e-6
    times = np.arange(0.0, end + step / 2, step)
    hold = np.interp(times, [m[0] for m in marks], [m[1] for m in marks])
    enable = np.where(times < t_en, 0.0, hold)
    if not fall_en:
        enable = np.where(times > t_en + 30e-6, 0.0, enable)
    clock = np.where((times >= first_on) & (((times - first_on) % 10e-6) < 100e-9), 1.0, 0.0)
    return [[t, h, e, c] for t, h, e, c in zip(times, hold, enable, clock)]



def test_takeover_run_reads_en_clock_and_lowest_hold(tmp_path):
    write_raw(tmp_path / "run.raw", NAMES, takeover_rows([1.45, 1.40, 1.5]))
    run = boost_bench.read_takeover(tmp_path / "run.raw", 10e-6)
    assert run["en_s"] == pytest.approx(50e-6, abs=0.06e-6)
    assert run["first_on_s"] == pytest.approx(60e-6, abs=0.06e-6)
    assert run["hold_at_en_v"] == pytest.approx(1.6, abs=1e-3)
    assert run["lowest_v"] == pytest.approx(1.40, abs=1e-6)
    assert run["lowest_at_s"] == pytest.approx(80e-6, abs=0.06e-6)
    assert run["fall_v"] == pytest.approx(0.2, abs=1e-3)


def test_lowest_hold_is_picked_in_both_orders(tmp_path):
    write_raw(tmp_path / "deep_first.raw", NAMES, takeover_rows([1.38, 1.44, 1.5]))
    write_raw(tmp_path / "deep_second.raw", NAMES, takeover_rows([1.44, 1.38, 1.5]))
    first = boost_bench.read_takeover(tmp_path / "deep_first.raw", 10e-6)
    second = boost_bench.read_takeover(tmp_path / "deep_second.raw", 10e-6)
    assert first["lowest_v"] == pytest.approx(1.38) and second["lowest_v"] == pytest.approx(1.38)
    assert first["lowest_at_s"] == pytest.approx(60e-6, abs=0.06e-6)
    assert second["lowest_at_s"] == pytest.approx(80e-6, abs=0.06e-6)


def test_takeover_run_that_cannot_be_read_fails(tmp_path):
    with pytest.raises(BenchError, match="no waveform"):
        boost_bench.read_takeover(tmp_path / "none.raw", 10e-6)
    write_raw(tmp_path / "cut.raw", NAMES, takeover_rows([1.45, 1.40, 1.5]))
    data = (tmp_path / "cut.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(stress.StressError):
        boost_bench.read_takeover(tmp_path / "cut.raw", 10e-6)
    rows = [[t, h, 0.0, c] for t, h, _, c in takeover_rows([1.45, 1.40, 1.5])]
    write_raw(tmp_path / "dark.raw", NAMES, rows)
    with pytest.raises(BenchError, match="EN never rose"):
        boost_bench.read_takeover(tmp_path / "dark.raw", 10e-6)
    write_raw(tmp_path / "falling.raw", NAMES, takeover_rows([1.45, 1.40, 1.35], end=100.5e-6))
    with pytest.raises(BenchError, match="rising again"):
        boost_bench.read_takeover(tmp_path / "falling.raw", 10e-6)
    write_raw(tmp_path / "brownout.raw", NAMES, takeover_rows([1.45, 1.40, 1.5], fall_en=False))
    with pytest.raises(BenchError, match="browned out"):
        boost_bench.read_takeover(tmp_path / "brownout.raw", 10e-6)
    write_raw(tmp_path / "noclock.raw", NAMES, [[t, h, e, 0.0] for t, h, e, _ in takeover_rows([1.45, 1.4, 1.5])])
    with pytest.raises(BenchError, match="clock"):
        boost_bench.read_takeover(tmp_path / "noclock.raw", 10e-6)


def test_agreement_is_a_share_of_the_fall_and_needs_100_mv():
    run = {"lowest_v": 1.40, "fall_v": 0.2}
    assert boost_bench.agreement_pct(1.42, run) == pytest.approx(10.0)
    assert boost_bench.agreement_pct(1.38, run) == pytest.approx(10.0)
    with pytest.raises(BenchError, match="100 mV"):
        boost_bench.agreement_pct(1.42, {"lowest_v": 1.5, "fall_v": 0.08})


@pytest.mark.parametrize("standard, lower", [(2.5, 7.0), (7.0, 2.5)])
def test_worst_mode_is_picked_in_both_orders(standard, lower):
    figures = {"agreement_pct_standard": standard, "agreement_pct_lower": lower}
    assert boost_bench.worst(figures, "agreement_pct") == 7.0
