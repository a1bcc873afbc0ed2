import numpy as np


class MeasureError(Exception):
    pass


def vector(vectors, name):
    """A vector by its ngspice name; raw files name node voltages without v()."""
    wanted = {name.lower()}
    if name.lower().startswith("v(") and name.endswith(")"):
        wanted.add(name[2:-1].lower())
    for key, values in vectors.items():
        if key.lower() in wanted:
            return np.asarray(values, dtype=float)
    raise MeasureError(f"the run has no vector {name}")


# EDGES AND LEVELS
def crossings(time, signal, level, rising=True):
    """Interpolated times where the signal passes the level in one direction."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def value_at(time, signal, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the run")
    return float(np.interp(at, time, signal))


def plateaus(time, level, min_length, tolerance=1e-6):
    """(start, end, level) of every stretch where a source's voltage stays put for min_length."""
    flat = np.abs(np.diff(level)) <= tolerance
    found = []
    start = None
    for k, still in enumerate(flat):
        if still and start is None:
            start = k
        if (not still or k == len(flat) - 1) and start is not None:
            end = k + 1 if still else k
            if time[end] - time[start] >= min_length:
                found.append((float(time[start]), float(time[end]), float(level[start])))
            start = None
    return found


# AVERAGES
def integral(time, signal, t_from, t_to):
    inside = (time > t_from) & (time < t_to)
    t = np.concatenate(([t_from], time[inside], [t_to]))
    s = np.interp(t, time, signal)
    return float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(t)))


def mean_over_periods(time, signal, clock, t_from, t_to, min_periods):
    """Mean of the signal over the whole clock periods inside a window; also the period."""
    mid = 0.5 * (np.max(clock) + np.min(clock))
    edges = crossings(time, clock, mid, rising=True)
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if len(edges) < min_periods + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} clock periods between {t_from:g} s and {t_to:g} s, "
                           f"fewer than {min_periods}")
    first, last = edges[0], edges[-1]
    periods = len(edges) - 1
    return integral(time, signal, first, last) / (last - first), (last - first) / periods


def binned(x, y, edges):
    """Mean of y in each bin of x; NaN where a bin holds no sample."""
    which = np.digitize(x, edges) - 1
    means = np.full(len(edges) - 1, np.nan)
    for k in range(len(edges) - 1):
        chosen = which == k
        if np.any(chosen):
            means[k] = float(np.mean(y[chosen]))
    return means


def equivalent_delay(time, current, t_from, t_to, settled):
    """Time lost before a source delivers its settled current, from the charge it gave by t_to."""
    if settled <= 0:
        raise MeasureError("no settled current to measure a delay against")
    return t_to - integral(time, current, t_from, t_to) / settled
