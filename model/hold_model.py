import json
from pathlib import Path

import numpy as np
from scipy.integrate import quad, solve_ivp
from scipy.interpolate import PchipInterpolator

# Units throughout: V, uA, pF and us, so that uA / pF is V/us.

LOAD_KNEE_V = 0.1  # the benches' load falls linearly to zero below this hold level
HORIZON_US = 10_000.0


class ModelError(Exception):
    pass


# CURVES
class Curve:
    """Monotone cubic through measured points, held flat beyond the first and last."""

    def __init__(self, x, y):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
            raise ModelError("a curve needs two or more points with one value each")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ModelError("a curve point is not a finite number")
        order = np.argsort(x)
        x, y = x[order], y[order]
        if np.any(np.diff(x) <= 0):
            raise ModelError("a curve has two points at the same level")
        self.x, self.y = x, y
        self._cubic = PchipInterpolator(x, y)

    def __call__(self, v):
        return self._cubic(np.clip(v, self.x[0], self.x[-1]))


# HOLD NODE
class HoldModel:
    """C(V) dV/dt = I_pump(V) - I_det(V) - I_load(V) until the detector trips, then C_hold alone."""

    def __init__(self, c_hold_pf, c_charge, pump_net, det_clear, det_set, vth_v, bor_v, delay_us, en_delay_us,
                 iload_ua, period_us):
        # pump_net is the staircase's hold current, the pump's delivery net of the detector and
        # hand-off draw with the latch held clear, so I_pump is that plus det_clear.
        # c_charge is the capacitance that the running pump sees: C_hold, and above the output
        # disconnect's floor the pump's own stored charge per volt, which C_hold alone lacks.
        if c_hold_pf <= 0 or period_us <= 0 or delay_us < 0 or en_delay_us < 0 or iload_ua < 0:
            raise ModelError("capacitance and clock period must be positive, delay and load not negative")
        if not bor_v < vth_v:
            raise ModelError(f"BOR level {bor_v} V is not below the threshold {vth_v} V")
        if vth_v > pump_net.x[-1]:
            raise ModelError(f"threshold {vth_v} V lies above the pump curve's last level {pump_net.x[-1]} V")
        if np.any(c_charge.y <= 0):
            raise ModelError("the charging capacitance is not positive at every level")
        self.c = c_hold_pf
        self.c_charge = c_charge
        self.en_delay = en_delay_us
        self.pump_net = pump_net
        self.det_clear = det_clear
        self.det_set = det_set
        self.vth = vth_v
        self.bor = bor_v
        self.delay = delay_us
        self.iload = iload_ua
        self.period = period_us

    @classmethod
    def from_json(cls, path):
        return cls.from_record(json.loads(Path(path).read_text()))

    @classmethod
    def from_record(cls, data, detector="detector"):
        """From a model testbench record: its pump curves and one detector run."""
        det = data[detector]
        volts = det["v_hold"]
        return cls(c_hold_pf=data["c_hold_pf"],
                   c_charge=Curve(data["pump"]["c_v"], data["pump"]["c_pf"]),
                   pump_net=Curve(data["pump"]["v_hold"], data["pump"]["i_ua"]),
                   det_clear=Curve(volts, np.asarray(det["i_clear_na"]) * 1e-3),
                   det_set=Curve(volts, np.asarray(det["i_set_na"]) * 1e-3),
                   vth_v=det["vth_rise_v"], bor_v=det["bor_v"], delay_us=data["delay_us"],
                   en_delay_us=det["en_delay_us"],
                   iload_ua=data["iload_ua"], period_us=data["period_us"])

    # currents
    def load(self, v, load_ua=None):
        load_ua = self.iload if load_ua is None else load_ua
        return load_ua * np.clip(np.asarray(v, dtype=float) / LOAD_KNEE_V, 0.0, 1.0)

    def pump_current(self, v):
        return self.pump_net(v) + self.det_clear(v)

    def det_current(self, v):
        return self.det_clear(v)

    def charging_rate(self, v):
        return (self.pump_current(v) - self.det_current(v) - self.load(v)) / self.c_charge(v)

    # start-up
    def _charge(self):
        """Hold voltage from the pump's delay on, up to the threshold, or None if it stalls below."""
        probe = np.linspace(0.0, self.vth, 400)
        if np.any(self.charging_rate(probe) <= 0):
            return None

        def reach(t, v):
            return v[0] - self.vth
        reach.terminal = True
        reach.direction = 1
        solution = solve_ivp(lambda t, v: self.charging_rate(v), (self.delay, self.delay + HORIZON_US), [0.0],
                             events=reach, dense_output=True, max_step=1.0, rtol=1e-6, atol=1e-9)
        if not solution.success or len(solution.t_events[0]) == 0:
            return None
        return solution

    def startup(self):
        """Enable time after VIN appears, or None where the pump stalls below the threshold."""
        solution = self._charge()
        return None if solution is None else float(solution.t_events[0][0]) + self.en_delay

    def stall_level(self):
        """Hold level where pump and load balance below the threshold, or None."""
        probe = np.linspace(0.0, self.vth, 2000)
        stalled = np.nonzero(self.charging_rate(probe) <= 0)[0]
        return None if len(stalled) == 0 else float(probe[stalled[0]])

    def charge(self, t_us):
        """Hold voltage against time from VIN appearing, up to the threshold."""
        solution = self._charge()
        if solution is None:
            raise ModelError("the hold does not reach the threshold")
        t_us = np.asarray(t_us, dtype=float)
        end = solution.t_events[0][0]
        inside = np.clip(t_us, self.delay, end)
        return np.where(t_us < self.delay, 0.0, solution.sol(inside)[0])

    # after enable
    def droop_rate(self, load_ua=None):
        """Hold slope in mV/us just after EN, with the pump stopped."""
        return 1e3 * float(self.det_set(self.vth) + self.load(self.vth, load_ua)) / self.c

    def bridge_time(self, load_ua=None):
        """Time from EN until the hold has fallen to the BOR level and the latch clears."""
        def dt_dv(v):
            return self.c / float(self.det_set(v) + self.load(v, load_ua))
        time, _ = quad(dt_dv, self.bor, self.vth, limit=200)
        return float(time)

    def ripple(self, v=None):
        """Peak-to-peak hold ripple in mV from one half period's pumped charge."""
        v = self.vth if v is None else v
        return 1e3 * float(self.pump_current(v)) * 0.5 * self.period / self.c

    def agreement(self, v_ref, i_ref):
        """Model pump current against a transistor run at v_ref, in percent of the latter."""
        if i_ref == 0:
            raise ModelError("the reference run delivered no current")
        return 100.0 * abs(float(self.pump_net(v_ref)) - i_ref) / abs(i_ref)
