# ----------------------------------------------------------------------------
# reduce.py : saved vectors to the numbers that the cache keeps
# ----------------------------------------------------------------------------

import json
from functools import partial

import numpy as np

from .waveform import MeasureError, charge, crossing, edge, level_at, stays


class SettleError(MeasureError):
    pass


SETTLED_FRAC = 0.02     # output within 2 % of its rail at a phase end
REDUCERS     = {}


def _reducer(function):
    REDUCERS[function.__name__] = function
    return function


def plan(name, **params):
    """Reduction of one transient and its label; the label holds every parameter,
    so that the cache key holds everything the reduction reads besides the vectors."""
    if name not in REDUCERS:
        raise MeasureError(f"no reduction named {name}")
    text = json.dumps(params, sort_keys=True, separators=(",", "="), default=_plain)
    return partial(_run, name, params), f"{name} {text}"


def _plain(value):
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    raise TypeError(f"reduction parameter {value!r} has no plain form")


def _run(name, params, vectors):
    return REDUCERS[name](vectors, **params)


def in_ns(measure):
    """measure applied to vectors whose time is scaled from seconds to ns."""
    def scaled(vectors):
        return measure({key: (value * 1e9 if key == "time" else value)
                        for key, value in vectors.items()})
    return scaled


# ----------------------------------------------------------------------------
# Constraint and pulse outputs
# ----------------------------------------------------------------------------

def _excursion(time, value, level, start, stop):
    """Largest distance of value from level over [start, stop], V."""
    time, value = np.asarray(time), np.asarray(value)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start:.4f} and {stop:.4f} ns")
    return float(np.max(np.abs(value[inside] - level)))


@_reducer
def constraint_output(vectors, node, vdd, test, before, captured, origin, watch, stop, stand,
                      settle, fall):
    """Output of one constraint probe: a delay and whether it settled, a clock
    gate's pulse, or whether a standing output stood and how far it moved."""
    time, value = vectors["time"], vectors[node]
    if test == "stand":
        level = vdd * before
        return {"held": stays(time, value, level - stand, level + stand, watch, stop),
                "excursion": _excursion(time, value, level, watch, stop)}
    if test == "pulse":
        return pulse_measure(time, value, vdd, origin, fall, watch, stop, stand)
    target = vdd * captured
    rising = captured > 0.5
    t50 = crossing(time, value, vdd / 2.0, rising, after=watch, before=stop)
    if t50 is None:
        return {"delay": None, "settled": False}
    if settle == "level":
        settled = abs(level_at(time, value, stop) - target) <= stand
    else:
        band = (target - stand, target + stand)
        entered = crossing(time, value, band[0] if rising else band[1], rising,
                           after=t50, before=stop)
        settled = entered is not None and stays(time, value, *band, entered, stop)
    return {"delay": t50 - origin, "settled": bool(settled)}


def _held(time, value, level, start, stop):
    """Output at or above level over [start, stop]; with no sample between them,
    the level at stop decides."""
    time = np.asarray(time)
    if not np.any((time >= start) & (time <= stop)):
        return level_at(time, value, stop) >= level
    return stays(time, value, level, float("inf"), start, stop)


def pulse_measure(time, value, vdd, rise_origin, fall_origin, watch, stop, stand):
    """Clock-gate output pulse: rise and fall delays, and whether it held and returned.

    Enabled, GCLK must rise, stay above 90 % of the swing from its 90 % crossing
    until the clock's return edge (a pulse cut short fails), and fall back."""
    high = 0.9 * vdd
    t_rise = crossing(time, value, vdd / 2.0, True, after=watch, before=stop)
    if t_rise is None:
        return {"delay": None, "fall": None, "settled": False}
    t_high = crossing(time, value, high, True, after=t_rise, before=fall_origin)
    held = t_high is not None and _held(time, value, high, t_high, fall_origin)
    t_fall = crossing(time, value, vdd / 2.0, False, after=t_rise, before=stop)
    returned = t_fall is not None and level_at(time, value, stop) <= stand
    return {"delay": t_rise - rise_origin,
            "fall": None if t_fall is None else t_fall - fall_origin,
            "settled": bool(held and returned)}


@_reducer
def pulse_output(vectors, node, vdd, test, after, origin, watch, stop, stand):
    """Output of one pulse-width probe, timed from the edge it moves at."""
    time, value = vectors["time"], vectors[node]
    target = vdd * after
    rising = after == 1
    band = (target - stand, target + stand)
    if test == "stand":
        # the output must reach the new level and stay there, and must not
        # rise from its lowest level by more than the band on the way, so
        # that a runt pulse before it settles fails as one after
        entered = crossing(time, value, band[1], False, after=watch, before=stop)
        held = entered is not None and stays(time, value, *band, entered, stop)
        window = np.asarray(value)[(np.asarray(time) >= watch) & (np.asarray(time) <= stop)]
        rebound = float(np.max(window - np.minimum.accumulate(window))) if window.size else 0.0
        return {"held": bool(held and rebound <= stand)}
    t50 = crossing(time, value, vdd / 2.0, rising, after=watch, before=stop)
    if t50 is None:
        return {"delay": None, "settled": False}
    entered = crossing(time, value, band[0] if rising else band[1], rising, after=t50,
                       before=stop)
    settled = entered is not None and stays(time, value, *band, entered, stop) and \
        abs(level_at(time, value, stop) - target) <= stand
    return {"delay": t50 - origin, "settled": bool(settled)}


# ----------------------------------------------------------------------------
# Delay, transition and capacitance
# ----------------------------------------------------------------------------

def _check_settled(time, value, vdd, at, high):
    level = level_at(time, value, at)
    target = vdd if high else 0.0
    if abs(level - target) > SETTLED_FRAC * vdd:
        raise SettleError(f"output at {level:.3f} V at {at:.3f} ns, expected {target:.2f} V")


@_reducer
def delay_edges(vectors, node, vdd, ramp, marks, thresholds):
    """Delay and transition of each marked output edge, ns."""
    time, value = vectors["time"], vectors[node]
    result = {}
    for mid, rising, end in marks:
        _check_settled(time, value, vdd, mid - ramp / 2, not rising)
        found = edge(time, value, vdd, rising, mid - ramp / 2, thresholds, before=end)
        if found is None:
            raise SettleError(f"output made no {'rising' if rising else 'falling'} edge")
        _check_settled(time, value, vdd, end, rising)
        key = "rise" if rising else "fall"
        result[f"cell_{key}"] = found["t50"] - mid
        result[f"{key}_transition"] = found["transition"]
    return result


@_reducer
def input_charge(vectors, node, vdd, windows):
    """Rise and fall capacitance of an input from its source's charge, pF."""
    time, current = vectors["time"], vectors[node]
    # source current flows out of the positive node: its charge is negated
    return {name: abs(charge(time, current, *window)) * 1e-9 / vdd * 1e12
            for name, window in windows.items()}
