# ----------------------------------------------------------------------------
# waveform.py : crossings, delays, transitions and charge from vectors
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def full_ramp(slew, lower=20.0, upper=80.0):
    """Rail-to-rail time of a straight ramp whose lower-to-upper time is slew."""
    return slew / ((upper - lower) / 100.0)


class Wave:
    """Piecewise-linear source built edge by edge, times in ns."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def ramp(self, start, duration, level):
        last = self.points[-1][0]
        if start < last - 1e-9:
            raise MeasureError(f"edge at {start:.4f} ns starts before {last:.4f} ns")
        if start > last:
            self.points.append((start, self.level))
        self.points.append((start + duration, level))
        return start + duration / 2.0

    def pwl(self):
        return " ".join(f"{t:.6f}n {v:.6f}" for t, v in self.points)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossing(time, value, level, rising, after=0.0, before=None):
    """First time after 'after' at which value crosses level in one sense."""
    time = np.asarray(time)
    value = np.asarray(value)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("vectors are missing or of unequal length")
    if not np.all(np.isfinite(value)):
        raise MeasureError("vector holds non-finite values")
    above = value >= level if rising else value <= level
    start = int(np.searchsorted(time, after, side="left"))
    for i in range(max(start, 1), len(time)):
        if before is not None and time[i - 1] > before:
            return None
        if above[i] and not above[i - 1]:
            t = _between(time, value, level, i)
            if t < after:
                continue
            if before is not None and t > before:
                return None
            return float(t)
    return None


def _between(time, value, level, i):
    """Crossing between samples i - 1 and i, from a cubic through four samples.

    A cubic is used because with a 10 ps maximum step a straight line between
    two samples misplaces 20 % and 80 % crossings of fast edges by tenths of a
    picosecond; the straight line is kept where the cubic has no root there."""
    t0, t1 = time[i - 1], time[i]
    v0, v1 = value[i - 1], value[i]
    linear = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    lo, hi = max(i - 2, 0), min(i + 2, len(time))
    if hi - lo < 4:
        return float(linear)
    scale = t1 - t0
    shifted = (np.asarray(time[lo:hi]) - t0) / scale
    coefficients = np.polyfit(shifted, np.asarray(value[lo:hi]) - level, 3)
    roots = [r.real for r in np.roots(coefficients)
             if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1.0 + 1e-9]
    if len(roots) != 1:
        return float(linear)
    return float(t0 + roots[0] * scale)


def level_at(time, value, when):
    return float(np.interp(when, time, value))


def edge(time, value, vdd, rising, after, thresholds, before=None):
    """Delay point and transition of one output edge, in ns."""
    sense = "rise" if rising else "fall"
    mid  = vdd * thresholds[f"output_threshold_pct_{sense}"] / 100.0
    low  = vdd * thresholds[f"slew_lower_threshold_pct_{sense}"] / 100.0
    high = vdd * thresholds[f"slew_upper_threshold_pct_{sense}"] / 100.0
    t_mid = crossing(time, value, mid, rising, after, before)
    if t_mid is None:
        return None
    first, second = (low, high) if rising else (high, low)
    t_first = _last_crossing_before(time, value, first, rising, t_mid)
    t_second = crossing(time, value, second, rising, t_mid, before)
    if t_first is None or t_second is None:
        return None
    return {"t50": t_mid, "transition": (t_second - t_first) / thresholds["slew_derate_from_library"]}


def _last_crossing_before(time, value, level, rising, limit):
    time = np.asarray(time)
    value = np.asarray(value)
    stop = int(np.searchsorted(time, limit, side="right"))
    above = value[:stop] >= level if rising else value[:stop] <= level
    for i in range(stop - 1, 0, -1):
        if above[i] and not above[i - 1]:
            return _between(time, value, level, i)
    return None


def stays(time, value, low, high, start, stop):
    """True when value lies within [low, high] over [start, stop]."""
    time = np.asarray(time)
    value = np.asarray(value)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start:.4f} and {stop:.4f} ns")
    window = value[inside]
    return bool(np.all((window >= low) & (window <= high)))


def charge(time, current, start, stop):
    """Integral of current over [start, stop], trapezoidal, in the vectors' units."""
    time = np.asarray(time)
    current = np.asarray(current)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"charge window {start}..{stop} lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, current)
    return float(np.trapezoid(samples, grid))
