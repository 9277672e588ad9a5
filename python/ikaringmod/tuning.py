"""Tuning curve, decision phases and crossing levels of the ring assembly, numpy only."""

import math
from dataclasses import dataclass

import numpy as np

PHASE_STEP_DEG = 22.5
DECISIONS = 16


class TuningError(ValueError):
    """A tuning measurement that cannot be made from the data given."""


def _series(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TuningError(f"{name} holds non-numeric values") from None
    if array.ndim != 1 or array.size == 0:
        raise TuningError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise TuningError(f"{name} holds non-finite values")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TuningError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise TuningError(f"{name} is not finite")
    return number


def _record(time, *waves):
    time = _series("time", time)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise TuningError("time must hold at least two increasing points")
    arrays = []
    for index, wave in enumerate(waves):
        array = _series(f"wave {index}", wave)
        if array.size != time.size:
            raise TuningError(f"wave {index} has {array.size} points, time has {time.size}")
        arrays.append(array)
    return time, arrays


def crossings(time, wave, level, rising=True):
    """Times (s) at which wave crosses level in one direction, by linear interpolation."""
    time, (wave,) = _record(time, wave)
    level = _number("level", level)
    before, after = wave[:-1], wave[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, wave, level, rearm):
    """Rising crossings of level, each counted only after the wave has fallen below rearm.

    Kickback can put a short dip on a slow edge, which would otherwise count twice.
    """
    time, (wave,) = _record(time, wave)
    level, rearm = _number("level", level), _number("rearm", rearm)
    if rearm >= level:
        raise TuningError("the re-arming level must lie below the crossing level")
    found = crossings(time, wave, level, rising=True)
    below = time[wave < rearm]
    if found.size == 0 or below.size == 0:
        return found[:0]
    # keep a crossing only if the wave was below rearm since the previous kept one
    kept = []
    last = -np.inf
    for edge in found:
        dipped = below[(below > last) & (below < edge)]
        if dipped.size:
            kept.append(edge)
            last = edge
    return np.array(kept)


# frequency

@dataclass(frozen=True)
class Periods:
    frequency: float    # Hz
    periods: int
    edges: np.ndarray   # s, rising crossings bounding the whole periods


def whole_periods(time, wave, threshold, start, rearm, skip=2, minimum=4):
    """Frequency over the largest whole number of periods after start.

    The first skip rising edges after start are dropped, so that the ring
    has settled after release.
    """
    start = _number("start", start)
    edges = rising_edges(time, wave, threshold, rearm)
    edges = edges[edges >= start][skip:]
    periods = edges.size - 1
    if periods < minimum:
        raise TuningError(f"{max(periods, 0)} whole periods after {start:g} s and {skip} skipped "
                          f"edges, need {minimum}")
    return Periods(periods / (edges[-1] - edges[0]), periods, edges)


def drift(time, wave, edges):
    """Mean of wave over the later half of the periods between edges less its mean over the earlier half (V).

    Each half holds whole periods, so ripple at the ring frequency drops out.
    """
    time, (wave,) = _record(time, wave)
    edges = _series("edges", edges)
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise TuningError("need at least three increasing edges")
    if not (time[0] <= edges[0] and edges[-1] <= time[-1]):
        raise TuningError("the edges lie outside the record")
    middle = edges[edges.size // 2]

    def mean(start, stop):
        values = np.interp(np.linspace(start, stop, 4001), time, wave)
        return (values.sum() - 0.5 * (values[0] + values[-1])) / (values.size - 1)

    return float(mean(middle, edges[-1]) - mean(edges[0], middle))


# tuning line

@dataclass(frozen=True)
class Line:
    slope: float          # Hz/V
    intercept: float      # Hz at 0 V
    deviation_pct: float  # largest |f - line| in % of span
    fmin: float           # Hz, lowest of the curve
    fmax: float           # Hz, highest of the curve
    span: float           # Hz, top end less bottom end


def linearity(vin, frequency):
    """Least-squares line through a tuning curve and its largest deviation in % of span.

    The curve need not be monotonic, since a ring pulled by the clock makes
    steps, but its top must lie above its bottom. The span is taken between
    the end points.
    """
    vin, frequency = _series("vin", vin), _series("frequency", frequency)
    if vin.size != frequency.size:
        raise TuningError(f"{vin.size} inputs but {frequency.size} frequencies")
    if vin.size < 3:
        raise TuningError(f"a tuning line needs at least 3 points, got {vin.size}")
    order = np.argsort(vin)
    vin, frequency = vin[order], frequency[order]
    if np.any(np.diff(vin) == 0):
        raise TuningError("repeated input voltage")
    if frequency[-1] <= frequency[0]:
        raise TuningError("frequency at the top of the input range is not above the bottom")
    slope, intercept = np.polyfit(vin, frequency, 1)
    span = frequency[-1] - frequency[0]
    deviation = np.max(np.abs(frequency - (slope * vin + intercept)))
    return Line(float(slope), float(intercept), float(100.0 * deviation / span),
                float(frequency.min()), float(frequency.max()), float(span))


def locked(frequency, reference, largest_divisor=8, tolerance=1e-4):
    """Whether a frequency lies within tolerance (relative) of reference times p / q, q up to largest_divisor."""
    frequency, reference = _number("frequency", frequency), _number("reference", reference)
    if frequency <= 0 or reference <= 0:
        raise TuningError("frequencies must be positive")
    for divisor in range(1, largest_divisor + 1):
        multiple = round(frequency * divisor / reference)
        if multiple > 0 and abs(frequency - reference * multiple / divisor) <= tolerance * frequency:
            return True
    return False


# decision phases

def ring_phase(edges, times):
    """Ring phase (degrees, 0 to 360) at times, from the rising crossings of phase 0 around them.

    Times outside the span of edges give nan.
    """
    edges, times = _series("edges", edges), _series("times", times)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise TuningError("need at least two increasing edges")
    phase = np.interp(times, edges, 360.0 * np.arange(edges.size), left=np.nan, right=np.nan)
    return phase % 360.0


@dataclass(frozen=True)
class Transitions:
    rising_deg: float    # ring phase at which the decision turns from 0 to 1
    falling_deg: float   # and back from 1 to 0
    mismatches: int      # samples on the wrong side of the fitted transitions


def transitions(phase_deg, decision):
    """The two ring phases at which one comparator's decision changes, fitted to samples.

    Samples (phase in degrees, decision 0 or 1) are sorted around the circle and
    split into one arc of ones and one of zeros with the fewest samples on the
    wrong side. Each transition is placed midway between the samples that bound it.
    """
    phase, decision = _series("phase", phase_deg), _series("decision", decision)
    if phase.size != decision.size:
        raise TuningError(f"{phase.size} phases but {decision.size} decisions")
    if not np.all((decision == 0) | (decision == 1)):
        raise TuningError("decisions must be 0 or 1")
    ones = int(decision.sum())
    if ones < 2 or ones > decision.size - 2:
        raise TuningError(f"{ones} of {decision.size} decisions are 1, so no transition can be placed")

    order = np.argsort(phase % 360.0)
    phase, decision = phase[order] % 360.0, decision[order]
    count = phase.size
    prefix = np.concatenate(([0], np.cumsum(decision)))

    # an arc holds samples first .. last - 1 (indices on a doubled circle)
    first = np.arange(count)[:, None]
    length = np.arange(1, count)[None, :]
    last = first + length
    inside = np.where(last <= count, prefix[np.minimum(last, count)] - prefix[first],
                      prefix[count] - prefix[first] + prefix[np.maximum(last - count, 0)])
    ones_arc = length - 2 * inside + ones               # arc of ones: zeros in it, ones outside
    zeros_arc = inside + (count - length) - (ones - inside)  # arc of zeros: ones in it, zeros outside
    best_ones = np.unravel_index(np.argmin(ones_arc), ones_arc.shape)
    best_zeros = np.unravel_index(np.argmin(zeros_arc), zeros_arc.shape)
    if ones_arc[best_ones] <= zeros_arc[best_zeros]:
        start, size = best_ones[0], best_ones[1] + 1
        mismatches = int(ones_arc[best_ones])
        arc_is_ones = True
    else:
        start, size = best_zeros[0], best_zeros[1] + 1
        mismatches = int(zeros_arc[best_zeros])
        arc_is_ones = False

    def gap_before(index):
        before = phase[(index - 1) % count] - (360.0 if index % count == 0 else 0.0)
        return (0.5 * (before + phase[index % count])) % 360.0

    enter, leave = gap_before(start), gap_before(start + size)
    if arc_is_ones:
        return Transitions(enter, leave, mismatches)
    return Transitions(leave, enter, mismatches)


def input_crossings(time, difference, edges):
    """Ring phases (degrees) at which one comparator's input difference crosses zero, upward and downward.

    Crossings between the first and last of edges are taken, and those of each
    direction are averaged around the circle. A comparator without offset
    decides exactly there.
    """
    time, (difference,) = _record(time, difference)
    edges = _series("edges", edges)
    found = []
    for rising in (True, False):
        times = crossings(time, difference, 0.0, rising=rising)
        times = times[(times >= edges[0]) & (times <= edges[-1])]
        if times.size == 0:
            raise TuningError("the input difference does not cross zero within the measured periods")
        radians = np.radians(ring_phase(edges, times))
        found.append(math.degrees(math.atan2(np.sin(radians).mean(), np.cos(radians).mean())) % 360.0)
    return Transitions(found[0], found[1], 0)


def crossing_slope(time, difference, edges):
    """Smallest steepness (V per degree of ring phase) of one comparator's input difference where it crosses zero.

    A comparator offset divided by this is its decision-phase error.
    """
    time, (difference,) = _record(time, difference)
    edges = _series("edges", edges)
    slopes = []
    for rising in (True, False):
        times = crossings(time, difference, 0.0, rising=rising)
        times = times[(times >= edges[0]) & (times <= edges[-1])]
        if times.size == 0:
            raise TuningError("the input difference does not cross zero within the measured periods")
        period = np.interp(times, edges[1:], np.diff(edges))
        step = 1e-3 * period
        change = np.interp(times + step, time, difference) - np.interp(times - step, time, difference)
        slopes.append(np.abs(change) / (2 * 360.0 * 1e-3))
    return float(np.min(np.concatenate(slopes)))


@dataclass(frozen=True)
class Grid:
    phases_deg: np.ndarray  # sorted, in degrees
    deviation_deg: float    # largest distance from a 22.5 degree grid, best offset
    offset_deg: float       # the grid's offset


def grid_deviation(phases_deg):
    """Largest deviation of 16 decision phases from a 22.5 degree grid with the best common offset."""
    phases = _series("phases", phases_deg)
    if phases.size != DECISIONS:
        raise TuningError(f"need {DECISIONS} decision phases, got {phases.size}")
    phases = np.sort(phases % 360.0)
    residual = phases - PHASE_STEP_DEG * np.arange(DECISIONS)
    radians = np.radians(residual)
    reference = math.degrees(math.atan2(np.sin(radians).mean(), np.cos(radians).mean()))
    wrapped = (residual - reference + 180.0) % 360.0 - 180.0
    deviation = 0.5 * (wrapped.max() - wrapped.min())
    offset = (reference + 0.5 * (wrapped.max() + wrapped.min())) % 360.0
    return Grid(phases, float(deviation), float(offset))


def crossing_levels(time, first, second, start=None):
    """Mean level (V) of two waves wherever they cross each other, in either direction."""
    time, (first, second) = _record(time, first, second)
    difference = first - second
    found = np.concatenate([crossings(time, difference, 0.0, rising=True),
                            crossings(time, difference, 0.0, rising=False)])
    if start is not None:
        found = found[found >= _number("start", start)]
    if found.size == 0:
        raise TuningError("the two waves never cross")
    return np.sort(0.5 * (np.interp(found, time, first) + np.interp(found, time, second)))


# sampled decisions against the ring phase

HALF_STATE_DEG = 11.25
# ring phase (degrees) at which each comparator's decision rises, cmp0 to cmp7
RISING_DEG = (0.0, 45.0, 90.0, 135.0, 22.5, 67.5, 112.5, 157.5)


def ideal_code(phase_deg):
    """Ideal decisions (0 or 1) of the eight comparators at ring phases (degrees), one row a comparator.

    Each comparator decides 1 from its rising phase for 180 degrees.
    """
    phase = _series("phase", phase_deg)
    rising = np.array(RISING_DEG)[:, None]
    return (((phase[None, :] - rising) % 360.0) < 180.0).astype(float)


def transition_distance(phase_deg):
    """Distance (degrees) from each ring phase to each comparator's nearest ideal transition, one row a comparator."""
    phase = _series("phase", phase_deg)
    rising = np.array(RISING_DEG)[:, None]
    return np.abs((phase[None, :] - rising + 90.0) % 180.0 - 90.0)


def decision_errors(phase_deg, decisions, margin=HALF_STATE_DEG):
    """Decisions off the ideal code at a ring phase more than margin (degrees) from that comparator's transitions.

    decisions holds one row of 0 and 1 a comparator, one column a sample.
    Returns the count for each comparator.
    """
    phase = _series("phase", phase_deg)
    try:
        decided = np.asarray(decisions, dtype=float)
    except (TypeError, ValueError):
        raise TuningError("decisions hold non-numeric values") from None
    if decided.shape != (len(RISING_DEG), phase.size):
        raise TuningError(f"decisions must be {len(RISING_DEG)} rows of {phase.size} samples, got {decided.shape}")
    if not np.all((decided == 0) | (decided == 1)):
        raise TuningError("decisions must be 0 or 1")
    margin = _number("margin", margin)
    wrong = (decided != ideal_code(phase)) & (transition_distance(phase) > margin)
    return wrong.sum(axis=1)


def capture_times(source_edges, sampling_edges, delay, lead):
    """Capture instants (s), delay after the clock source edge that precedes each sampling edge by at most lead."""
    source, sampling = _series("source edges", source_edges), _series("sampling edges", sampling_edges)
    delay, lead = _number("delay", delay), _number("lead", lead)
    index = np.searchsorted(source, sampling, side="right") - 1
    if np.any(index < 0):
        raise TuningError("a sampling edge has no clock source edge before it")
    gap = sampling - source[index]
    if np.any(gap > lead):
        raise TuningError(f"a sampling edge lags its clock source edge by {gap.max() * 1e9:.3f} ns")
    return source[index] + delay


def missed_decisions(time, out_p, out_n, times, level):
    """Instants among times at which both latch outputs lie below level, so the latch has not decided."""
    time, (out_p, out_n) = _record(time, out_p, out_n)
    times = _series("times", times)
    level = _number("level", level)
    if times.min() < time[0] or times.max() > time[-1]:
        raise TuningError("a capture instant lies outside the record")
    low = (np.interp(times, time, out_p) < level) & (np.interp(times, time, out_n) < level)
    return int(low.sum())


# phase spacing of the ring alone

def phase_delays(time, phases, level, rearm, edges):
    """Mean time (s) from each phase's rising crossing of level to the next phase's, over the periods that edges bound.

    phases are in order of lag, each meant to follow the one before by
    1/len(phases) of a period, and edges are the first phase's rising
    crossings (as whole_periods gives them). The last delay runs from the
    last phase to the first phase's next edge, so the delays add up to the
    mean period. Within every period each phase must cross once, in order.
    """
    time, waves = _record(time, *phases)
    if len(waves) < 2:
        raise TuningError("need at least two phases")
    edges = _series("edges", edges)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise TuningError("need at least two increasing edges")
    found = [rising_edges(time, wave, level, rearm) for wave in waves[1:]]
    delays = np.zeros((edges.size - 1, len(waves)))
    for period in range(edges.size - 1):
        now = edges[period]
        for index, crossed in enumerate(found, start=1):
            later = crossed[crossed > now]
            if later.size == 0 or later[0] >= edges[period + 1]:
                raise TuningError(f"phase {index} does not cross in order in period {period}")
            delays[period, index - 1] = later[0] - now
            now = later[0]
        delays[period, -1] = edges[period + 1] - now
    return delays.mean(axis=0)


def spread_pct(values):
    """Largest less smallest of positive values, in % of their mean."""
    values = _series("values", values)
    if values.size < 2 or np.any(values <= 0):
        raise TuningError("need at least two positive values")
    return float(100.0 * (values.max() - values.min()) / values.mean())


def worst(values):
    """Index and value of the largest of values, the first if several are equal."""
    values = _series("values", values)
    index = int(np.argmax(values))
    return index, float(values[index])


def comparator_inputs(phases):
    """The eight comparators' input differences from the ring's eight phases, in comparator order.

    Comparators 0 to 3 decide phik - phik+4, and 4 to 7 the summed pairs
    (phik - phik+4) + (phik+1 - phik+5), which cross half a stage later.
    """
    if len(phases) != 8:
        raise TuningError(f"need 8 phases, got {len(phases)}")
    phases = [_series(f"phase {index}", wave) for index, wave in enumerate(phases)]
    if len({wave.size for wave in phases}) != 1:
        raise TuningError("the phases differ in length")
    stage = [phases[k] - phases[k + 4] for k in range(4)]
    summed = [phases[k] - phases[k + 4] + phases[k + 1] - phases[(k + 5) % 8] for k in range(4)]
    return stage + summed
