import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp

from model.hold_model import Curve, ModelError

# SI units throughout: V, A, F, H and s.

MAX_CYCLES = 3000
SETTLED_V = 1e-5             # a cycle's lowest hold that moves less than this from the last one has settled
BRACKET_STEPS = 24           # doublings of the controller current from 1 uA
BISECTION_STEPS = 40
CURRENT_TOLERANCE_A = 1e-9
STEP_RTOL = 1e-8


class DiscontinuousModeError(ModelError):
    pass


# CONVERTER AND CELL
@dataclass(frozen=True)
class Converter:
    """Discontinuous-mode boost from the cell node into the hold, started by EN."""

    inductance: float = 22e-6
    on_time: float = 100e-9
    frequency: float = 100e3
    rectifier_drop: float = 0.5
    input_capacitance: float = 10e-9     # 2 us behind the cell's 200 ohm, refilled well within a period
    gate_charge: float = 2e-12           # drawn from the hold during each on-time
    start_delay: float = 10e-6           # EN to the first on-time: one period of a clock started by EN
    controller_current: float = 0.0      # drawn from the hold from EN on

    def __post_init__(self):
        for name in ("inductance", "on_time", "frequency", "input_capacitance"):
            if not getattr(self, name) > 0:
                raise ModelError(f"converter {name} must be positive, not {getattr(self, name)}")
        for name in ("rectifier_drop", "gate_charge", "start_delay", "controller_current"):
            if not getattr(self, name) >= 0:
                raise ModelError(f"converter {name} must not be negative, not {getattr(self, name)}")
        if self.on_time >= 1.0 / self.frequency:
            raise DiscontinuousModeError(f"on-time {self.on_time:g} s fills the whole period")

    @property
    def period(self):
        return 1.0 / self.frequency


STATED = Converter()


@dataclass(frozen=True)
class Cell:
    voltage: float                       # open circuit
    series_resistance: float = 200.0

    def __post_init__(self):
        if not self.voltage > 0 or not self.series_resistance >= 0:
            raise ModelError(f"cell of {self.voltage} V behind {self.series_resistance} ohm")


# IP SIDE
@dataclass(frozen=True)
class HoldSide:
    """What the IP puts on the hold after the latch sets, from its block runs at one corner."""

    capacitance: float
    det_set: Curve                       # hold-rail current of detector and hand-off, latch set
    threshold: float
    en_delay: float
    bor: float
    load: float = 0.0

    def __post_init__(self):
        if not self.capacitance > 0 or not self.en_delay >= 0 or not self.load >= 0:
            raise ModelError("hold capacitance must be positive, EN delay and load not negative")
        if not self.bor < self.threshold:
            raise ModelError(f"BOR level {self.bor} V is not below the threshold {self.threshold} V")

    @classmethod
    def from_record(cls, record, detector="detector"):
        """From a model testbench record: its hold capacitance, load and one detector run."""
        try:
            det = record[detector]
            return cls(capacitance=float(record["c_hold_pf"]) * 1e-12,
                       det_set=Curve(det["v_hold"], np.asarray(det["i_set_na"], dtype=float) * 1e-9),
                       threshold=float(det["vth_rise_v"]), en_delay=float(det["en_delay_us"]) * 1e-6,
                       bor=float(det["bor_v"]), load=float(record["iload_ua"]) * 1e-6)
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"the record has no usable {detector} run ({error!r})") from None

    @classmethod
    def from_json(cls, path, detector="detector"):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error}") from None
        if not isinstance(record, dict):
            raise ModelError(f"{path}: not a record")
        return cls.from_record(record, detector)


# RESULTS
@dataclass(frozen=True)
class Cycle:
    hold_low: float                      # end of the on-time, the cycle's lowest hold
    hold_high: float                     # inductor empty
    input_v: float                       # input node when the inductor is empty
    peak: float
    off_time: float
    charge: float                        # into the hold during the off-time


@dataclass(frozen=True)
class Takeover:
    carried: bool                        # the hold stayed above the BOR level
    lowest_v: float
    lowest_at: float                     # time of the lowest hold after EN
    hold_at_en_v: float
    rises: bool                          # the cycles' lowest holds climb again after lowest_at
    cycles: int

    @property
    def rise_time(self):
        """Time after EN until the hold is rising again, or None."""
        return self.lowest_at if self.carried and self.rises else None


# HOLD AFTER EN
class BoostHandoff:
    """C_hold dV/dt = I_boost - I_ctrl - Q_g f_sw - I_det(V) - I_load from EN on, a switching cycle at a time."""

    def __init__(self, hold, cell, converter=STATED):
        self.hold = hold
        self.cell = cell
        self.converter = converter

    def drain(self, v, i_ctrl):
        return i_ctrl + float(self.hold.det_set(v)) + self.hold.load

    def _input_slope(self, v_cin, i):
        """C_in dv/dt = (VIN - v) / RS - i; an ideal cell (RS = 0) pins the node at VIN."""
        rs = self.cell.series_resistance
        if rs == 0:
            return 0.0
        return ((self.cell.voltage - v_cin) / rs - i) / self.converter.input_capacitance

    def input_recovery(self, v_cin, duration):
        rs = self.cell.series_resistance
        if rs == 0:
            return self.cell.voltage
        tau = rs * self.converter.input_capacitance
        return self.cell.voltage + (v_cin - self.cell.voltage) * math.exp(-duration / tau)

    def cycle(self, v_hold, v_cin, i_ctrl=None):
        """One on-time and the off-time after it, from zero inductor current."""
        c = self.converter
        i_ctrl = c.controller_current if i_ctrl is None else i_ctrl
        hold = self.hold.capacitance
        drain = self.drain(v_hold, i_ctrl)
        if self.cell.series_resistance == 0:
            v_cin = self.cell.voltage

        # on-time: L di/dt = v_cin
        def on(t, x):
            i, v_in, v = x
            return [v_in / c.inductance, self._input_slope(v_in, i), -(drain + c.gate_charge / c.on_time) / hold]

        charged = solve_ivp(on, (0.0, c.on_time), [0.0, v_cin, v_hold], rtol=STEP_RTOL,
                            atol=[1e-12, 1e-10, 1e-10])
        if not charged.success:
            raise ModelError(f"on-time step failed: {charged.message}")
        i_peak, v_in, v_low = charged.y[:, -1]

        # off-time: L di/dt = v_cin - V - V_rect until the inductor is empty; q is the charge into the hold
        def off(t, x):
            i, v_in, v, q = x
            return [(v_in - v - c.rectifier_drop) / c.inductance, self._input_slope(v_in, i), (i - drain) / hold, i]

        def empty(t, x):
            return x[0]
        empty.terminal = True
        empty.direction = -1

        room = c.period - c.on_time
        emptied = solve_ivp(off, (0.0, room), [i_peak, v_in, v_low, 0.0], events=empty, rtol=STEP_RTOL,
                            atol=[1e-12, 1e-10, 1e-10, 1e-18])
        if not emptied.success:
            raise ModelError(f"off-time step failed: {emptied.message}")
        if i_peak <= 0 or len(emptied.t_events[0]) == 0:
            raise DiscontinuousModeError(
                f"the inductor is not empty within the period at a {v_hold:.3f} V hold: t_on + t_off exceeds "
                f"1 / f_sw = {c.period * 1e6:g} us")
        _, v_in, v_high, charge = emptied.y_events[0][0]
        return Cycle(hold_low=float(v_low), hold_high=float(v_high), input_v=float(v_in), peak=float(i_peak),
                     off_time=float(emptied.t_events[0][0]), charge=float(charge))

    def _droop(self, v, duration, i_ctrl):
        """Hold after duration with the converter idle; (None, time) once it falls to the BOR level."""
        if duration <= 0:
            return v, None

        def slope(t, x):
            return [-self.drain(x[0], i_ctrl) / self.hold.capacitance]

        def brownout(t, x):
            return x[0] - self.hold.bor
        brownout.terminal = True
        brownout.direction = -1

        if v <= self.hold.bor:
            return None, 0.0
        solution = solve_ivp(slope, (0.0, duration), [v], events=brownout, rtol=STEP_RTOL, atol=1e-10)
        if not solution.success:
            raise ModelError(f"droop step failed: {solution.message}")
        if len(solution.t_events[0]):
            return None, float(solution.t_events[0][0])
        return float(solution.y[0, -1]), None

    def hold_at_en(self):
        """The threshold less what the detector and load take over the EN delay; None if BOR comes first."""
        v, _ = self._droop(self.hold.threshold, self.hold.en_delay, 0.0)
        return v

    def lows(self, i_ctrl=None, hold_at_en=None):
        """(time after EN, hold at the end of the on-time) for each cycle, and a hold of None at a brown-out."""
        c = self.converter
        i_ctrl = c.controller_current if i_ctrl is None else i_ctrl
        if i_ctrl < 0:
            raise ModelError(f"controller current {i_ctrl} A is negative")
        v = self.hold_at_en() if hold_at_en is None else hold_at_en
        if v is None:
            yield 0.0, None
            return

        # EN to the first on-time: the controller draws, the converter is idle
        v, lost = self._droop(v, c.start_delay, i_ctrl)
        if v is None:
            yield lost, None
            return

        v_cin = self.cell.voltage
        t = c.start_delay
        for _ in range(MAX_CYCLES):
            step = self.cycle(v, v_cin, i_ctrl)
            if step.hold_low <= self.hold.bor:
                yield t + c.on_time, None
                return
            yield t + c.on_time, step.hold_low
            idle = c.period - c.on_time - step.off_time
            v, lost = self._droop(step.hold_high, idle, i_ctrl)
            if v is None:
                yield t + c.on_time + step.off_time + lost, None
                return
            v_cin = self.input_recovery(step.input_v, idle)
            t += c.period
        raise ModelError(f"the hold neither rose, settled nor browned out in {MAX_CYCLES} cycles")

    def takeover(self, i_ctrl=None, hold_at_en=None):
        """Lowest hold from EN on, until the cycles' lowest holds rise, settle or reach the BOR level.

        The hold at EN defaults to the threshold less the droop over the EN delay, which is where a cell that
        only just reaches the threshold leaves it.
        """
        at_en = self.hold_at_en() if hold_at_en is None else hold_at_en
        lowest = None
        count = 0
        for count, (t, v) in enumerate(self.lows(i_ctrl, at_en), start=1):
            if v is None:
                return Takeover(False, self.hold.bor, t, self.hold.bor if at_en is None else at_en, False, count)
            if lowest is not None and v > lowest[0]:
                return Takeover(True, lowest[0], lowest[1], at_en, True, count)
            if lowest is not None and lowest[0] - v < SETTLED_V:
                return Takeover(True, v, t, at_en, False, count)
            lowest = (v, t)
        raise ModelError(f"the take-over ended after {count} cycles with no verdict")

    def carries(self, i_ctrl):
        return self.takeover(i_ctrl).carried

    def max_controller_current(self):
        """Largest controller current that the hold carries through the take-over, by bisection."""
        return largest_carried(self.carries)


# BOUNDARY
def largest_carried(carries, start=1e-6, tolerance=CURRENT_TOLERANCE_A):
    """Largest current for which carries(current) holds, given that it holds for all smaller ones."""
    if not carries(0.0):
        return 0.0
    low, high = 0.0, start
    for _ in range(BRACKET_STEPS):
        if not carries(high):
            break
        low, high = high, 2.0 * high
    else:
        raise ModelError(f"the hold still carries {high:g} A, so there is no boundary to find")
    for _ in range(BISECTION_STEPS):
        if high - low <= tolerance:
            break
        middle = 0.5 * (low + high)
        if carries(middle):
            low = middle
        else:
            high = middle
    return low
