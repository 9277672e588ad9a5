"""Comparator offsets read from a tracking loop's waveforms."""

import math
from dataclasses import dataclass

import numpy as np

from . import tuning

# a latch output counts as decided beyond these shares of the supply
HIGH = 0.9
LOW = 0.1
# q is read this long (s) before the next sampling edge
READ_BEFORE = 0.2e-9
# a settled loop swings over at most this many of its finest steps
SETTLED_STEPS = 4


class OffsetError(ValueError):
    """Loop waveforms from which no offset can be read."""


@dataclass
class Settled:
    offset: float   # V of the decision variable, mean over the fine clocks
    low: float      # V, least input over the fine clocks
    high: float     # V, greatest input over the fine clocks
    clocks: int     # fine clocks averaged


def _series(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise OffsetError(f"{name} holds non-numeric values") from None
    if array.ndim != 1 or array.size == 0:
        raise OffsetError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise OffsetError(f"{name} holds non-finite values")
    return array


def _record(time, waves):
    time = _series("time", time)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise OffsetError("time must hold at least two increasing points")
    arrays = []
    for name, wave in waves.items():
        array = _series(name, wave)
        if array.size != time.size:
            raise OffsetError(f"{name} has {array.size} points, time has {time.size}")
        arrays.append(array)
    return time, arrays


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise OffsetError(f"{name} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise OffsetError(f"{name} {value} is not a positive number")
    return value


def decision_variable(pairs):
    """Summed difference (V) of a comparator's input pairs, each given as (positive pin, negative pin)."""
    pairs = list(pairs)
    if not pairs:
        raise OffsetError("no input pairs")
    total = None
    for number, pair in enumerate(pairs, start=1):
        try:
            positive, negative = pair
        except (TypeError, ValueError):
            raise OffsetError(f"pair {number} is not a (positive, negative) pair") from None
        positive = _series(f"pair {number} positive pin", positive)
        negative = _series(f"pair {number} negative pin", negative)
        if positive.size != negative.size:
            raise OffsetError(f"pair {number}'s pins differ in length")
        if total is not None and positive.size != total.size:
            raise OffsetError(f"pair {number} has {positive.size} points, pair 1 has {total.size}")
        difference = positive - negative
        total = difference if total is None else total + difference
    return total


def worst_and_rms(offsets):
    """Largest magnitude and rms of a set of offsets, in their own unit."""
    offsets = _series("offsets", offsets)
    return float(np.abs(offsets).max()), float(np.sqrt(np.mean(offsets ** 2)))


def fine_edges(time, clock, step, vdd):
    """Rising clock edges (s) at which the loop's step has reached its final, smallest value.

    step is the loop's step as the deck's source gives it, in any unit.
    """
    vdd = _positive("supply", vdd)
    time, (clock, step) = _record(time, {"clock": clock, "step": step})
    final = step[-1]
    if not final > 0:
        raise OffsetError(f"the loop's last step is {final:g}, not positive")
    edges = tuning.crossings(time, clock, 0.5 * vdd, rising=True)
    fine = np.abs(np.interp(edges, time, step) - final) <= 1e-6 * final
    if fine.any() and not fine[np.argmax(fine):].all():
        raise OffsetError("the loop's step leaves its last value after reaching it")
    return edges[fine]


def settle(time, variable, q, edges, vdd, step):
    """Offset from the decision variable at the fine edges, or OffsetError if the loop has not settled.

    variable is the difference on which the comparator decides (V), q its
    output, edges the fine sampling edges (s) and step the loop's finest
    step (V a clock). The decision taken at each edge is read from q just
    before the next one. A loop has settled when it decides both ways over
    the fine edges and its input swings over at most SETTLED_STEPS steps.
    """
    vdd = _positive("supply", vdd)
    step = _positive("step", step)
    time, (variable, q) = _record(time, {"variable": variable, "q": q})
    edges = np.sort(_series("edges", edges))
    if edges.size < 3:
        raise OffsetError(f"{edges.size} fine edges, need 3 or more")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise OffsetError("a fine edge lies outside the record")

    inputs = np.interp(edges, time, variable)
    high = np.interp(edges[1:] - READ_BEFORE, time, q) > 0.5 * vdd
    if high.all() or not high.any():
        side = "high" if high.all() else "low"
        raise OffsetError(f"decided {side} at all {high.size} fine edges, at {inputs[-1] * 1e3:+.3f} mV")
    swing = float(inputs.max() - inputs.min())
    if swing > SETTLED_STEPS * step * (1 + 1e-9):
        raise OffsetError(f"input swings over {swing * 1e3:.3f} mV in the fine steps, "
                          f"more than {SETTLED_STEPS} steps of {step * 1e3:.3g} mV")
    return Settled(float(inputs.mean()), float(inputs.min()), float(inputs.max()), int(edges.size))


def undecided(time, out_p, out_n, strobes, vdd):
    """The strobes (s) at which a latch has not decided.

    The latch has decided when one output lies above HIGH and the other
    below LOW of the supply.
    """
    vdd = _positive("supply", vdd)
    time, (out_p, out_n) = _record(time, {"out_p": out_p, "out_n": out_n})
    strobes = np.asarray(strobes, dtype=float)
    if strobes.ndim != 1 or not np.all(np.isfinite(strobes)):
        raise OffsetError("strobes must be a 1-D sequence of finite times")
    if strobes.size == 0:
        raise OffsetError("no strobes")
    if strobes.min() < time[0] or strobes.max() > time[-1]:
        raise OffsetError("a strobe lies outside the record")
    p = np.interp(strobes, time, out_p)
    n = np.interp(strobes, time, out_n)
    decided = ((p > HIGH * vdd) & (n < LOW * vdd)) | ((n > HIGH * vdd) & (p < LOW * vdd))
    return strobes[~decided]
