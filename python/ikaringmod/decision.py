"""Comparator decisions read from transient waveforms."""

import math
from dataclasses import dataclass

import numpy as np

# a decision is read against these shares of the supply
HIGH = 0.9
LOW = 0.1
# an applied difference below this is no test case
LEAST_DIFFERENCE = 0.25e-3


class DecisionError(ValueError):
    """Waveforms from which the decisions cannot be read."""


@dataclass
class Case:
    edge: float            # s, sampling edge at the clock source
    level: float           # V, mean input level
    expected: int          # +1 for q high, -1 for q low
    correct: bool          # q on the expected side at capture, with no glitch
    decide: float | None   # s from the edge to q crossing mid-supply, None if q held


def _series(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise DecisionError(f"{name} holds non-numeric values") from None
    if array.ndim != 1 or array.size == 0:
        raise DecisionError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise DecisionError(f"{name} holds non-finite values")
    return array


def _record(time, *waves):
    time = _series("time", time)
    arrays = [_series(f"wave {k}", wave) for k, wave in enumerate(waves)]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise DecisionError("time must hold at least two increasing points")
    for array in arrays:
        if array.size != time.size:
            raise DecisionError(f"a wave has {array.size} points, time has {time.size}")
    return time, arrays


def _supply(vdd):
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise DecisionError("supply is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise DecisionError(f"supply {vdd} V is not a positive number")
    return vdd


def crossings(time, wave, level, rising=None):
    """Times (s) at which wave crosses level, by linear interpolation.

    rising=True or False keeps one direction, None keeps both.
    """
    time, (wave,) = _record(time, wave)
    above = wave >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampling_edges(time, clock, enable, vdd):
    """Rising clock edges (s) at which enable is high."""
    vdd = _supply(vdd)
    time, (clock, enable) = _record(time, clock, enable)
    edges = crossings(time, clock, 0.5 * vdd, rising=True)
    if edges.size == 0:
        raise DecisionError("the clock never rises")
    return edges[np.interp(edges, time, enable) > 0.5 * vdd]


def judge(time, q, difference, level, edges, vdd, capture):
    """One Case per sampling edge for a comparator output q.

    difference is the summed input difference (V) and level the mean input
    level (V), both as applied at the sources. The decision is read at
    edge + capture (s) and is correct when q lies beyond 90% or below 10% of
    the supply on the side of the difference's sign and crossed mid-supply
    at most once since the edge.
    """
    vdd = _supply(vdd)
    time, (q, difference, level) = _record(time, q, difference, level)
    edges = np.sort(_series("edges", edges))
    capture = float(capture)
    if not capture > 0:
        raise DecisionError("capture delay must be positive")
    if edges[0] < time[0] or edges[-1] + capture > time[-1]:
        raise DecisionError("a sampling edge or its capture lies outside the record")

    switch = crossings(time, q, 0.5 * vdd)
    cases = []
    for edge in edges:
        applied = float(np.interp(edge, time, difference))
        if abs(applied) < LEAST_DIFFERENCE:
            raise DecisionError(f"input difference at {edge:.4g} s is {applied:.3g} V, no test case")
        expected = 1 if applied > 0 else -1
        value = float(np.interp(edge + capture, time, q))
        correct = value > HIGH * vdd if expected > 0 else value < LOW * vdd
        inside = switch[(switch >= edge) & (switch <= edge + capture)]
        if inside.size > 1:
            correct = False
        decide = float(inside[-1] - edge) if inside.size else None
        cases.append(Case(float(edge), float(np.interp(edge, time, level)), expected, bool(correct), decide))
    return cases


def cleared_errors(time, outputs, enable, vdd, settle):
    """Count of (output, interval) pairs in which an output is not low.

    The intervals are those where enable is low, each from settle (s) after
    enable falls, or from the record's start, until enable rises again.
    """
    vdd = _supply(vdd)
    if len(outputs) == 0:
        raise DecisionError("no outputs")
    time, (enable, *outputs) = _record(time, enable, *outputs)
    falls = crossings(time, enable, 0.5 * vdd, rising=False)
    rises = crossings(time, enable, 0.5 * vdd, rising=True)
    starts = list(falls + settle)
    if enable[0] < 0.5 * vdd:
        starts.insert(0, time[0])
    intervals = []
    for start in starts:
        later = rises[rises > start]
        intervals.append((start, later[0] if later.size else time[-1]))
    intervals = [(start, stop) for start, stop in intervals if stop > start]
    if not intervals:
        raise DecisionError("enable is never low")

    errors = 0
    for output in outputs:
        for start, stop in intervals:
            inside = (time >= start) & (time <= stop)
            peak = max(float(np.interp(start, time, output)), float(np.interp(stop, time, output)),
                       float(output[inside].max()) if inside.any() else -math.inf)
            errors += peak >= LOW * vdd
    return errors


def passing_range(levels, passed, centre):
    """Lowest and highest level (V) between which every case about centre passes.

    Returns None when no passing case lies on one side of centre, or a
    case exactly at centre fails.
    """
    levels = _series("levels", levels)
    passed = np.asarray(passed, dtype=bool)
    if passed.shape != levels.shape:
        raise DecisionError("levels and pass flags differ in length")
    failed = levels[~passed]
    if np.any(failed == centre):
        return None
    below = failed[failed < centre].max(initial=-math.inf)
    above = failed[failed > centre].min(initial=math.inf)
    low = levels[passed & (levels > below) & (levels <= centre)]
    high = levels[passed & (levels >= centre) & (levels < above)]
    if low.size == 0 or high.size == 0:
        return None
    return float(low.min()), float(high.max())


def mean_power(time, currents, vdd, start, stop):
    """Power (W) delivered by supplies at vdd whose currents (A) ngspice gives.

    A source's current flows into its positive node, so a supply that
    delivers power has a negative current.
    """
    vdd = _supply(vdd)
    time, currents = _record(time, *currents)
    if not time[0] <= start < stop <= time[-1]:
        raise DecisionError(f"window {start:g} to {stop:g} s is empty or outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    total = 0.0
    for current in currents:
        samples = np.concatenate(([np.interp(start, time, current)], current[inside],
                                  [np.interp(stop, time, current)]))
        total += float(np.trapezoid(samples, points))
    return -vdd * total / (stop - start)
