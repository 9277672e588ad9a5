"""Measurements on bench waveforms and output words."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.signal.windows import blackmanharris

# full scale is 6.4 phase states per clock
WINDOW_LENGTH = 64
WINDOW_TOLERANCE = 4.096   # 1% of full scale, counts per 64-clock window
WORD_FULL_SCALE = 26214.4  # sinc2 word counts
PHASE_STEP_DEG = 22.5


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


# input checks

def _series(name, values, complex_ok=False):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D sequence")
    try:
        array = array.astype(complex if complex_ok and np.iscomplexobj(array) else float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds non-numeric values") from None
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds non-finite values")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _time_series(time, *waves, names=None, minimum=2, scale="time"):
    time = _series(scale, time)
    if time.size < minimum:
        raise MeasureError(f"need at least {minimum} {scale} points, got {time.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{scale} does not increase")
    arrays = []
    for name, wave in zip(names or ["wave"] * len(waves), waves, strict=True):
        array = _series(name, wave)
        if array.size != time.size:
            raise MeasureError(f"{name} has {array.size} points, {scale} has {time.size}")
        arrays.append(array)
    return time, arrays


def _wrap180(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def _circular_mean_deg(degrees):
    radians = np.radians(degrees)
    return math.degrees(math.atan2(np.mean(np.sin(radians)), np.mean(np.cos(radians)))) % 360.0


# crossings

def crossings(time, wave, level, rising=True):
    """Times (s) at which wave crosses level, by linear interpolation."""
    time, (wave,) = _time_series(time, wave)
    before, after = wave[:-1], wave[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# ring frequency

def ring_frequency(time, wave, threshold, start=0.0, min_periods=4):
    """Ring frequency (Hz) from the mean period between rising crossings of threshold (V) after start (s)."""
    start = _number("start", start)
    edges = crossings(time, wave, _number("threshold", threshold), rising=True)
    edges = edges[edges >= start]
    periods = edges.size - 1
    if periods < min_periods:
        raise MeasureError(f"{max(periods, 0)} periods after {start:g} s, need {min_periods}")
    return periods / (edges[-1] - edges[0])


# tuning line

@dataclass(frozen=True)
class TuningLine:
    slope: float          # Hz/V
    intercept: float      # Hz at 0 V
    deviation_pct: float  # largest |f - line| in % of span
    fmin: float           # Hz
    fmax: float           # Hz
    span: float           # Hz


def tuning_line(vin, frequency):
    """Least-squares line through frequency (Hz) against vin (V), with its largest deviation in % of span."""
    vin = _series("vin", vin)
    frequency = _series("frequency", frequency)
    if vin.size != frequency.size:
        raise MeasureError(f"{vin.size} inputs but {frequency.size} frequencies")
    if vin.size < 3:
        raise MeasureError(f"tuning line needs at least 3 points, got {vin.size}")

    order = np.argsort(vin)
    vin, frequency = vin[order], frequency[order]
    if np.any(np.diff(vin) == 0):
        raise MeasureError("repeated input voltage")
    steps = np.diff(frequency)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("tuning curve is not monotonic")

    slope, intercept = np.polyfit(vin, frequency, 1)
    fmin, fmax = float(frequency.min()), float(frequency.max())
    span = fmax - fmin
    deviation = np.max(np.abs(frequency - (slope * vin + intercept)))
    return TuningLine(float(slope), float(intercept), float(100.0 * deviation / span), fmin, fmax, span)


# decision phases

@dataclass(frozen=True)
class DecisionPhases:
    phases_deg: np.ndarray  # 16 decision phases against phi0 rising, slot order
    deviation_deg: float    # largest deviation from the 22.5 degree grid
    offset_deg: float       # common offset removed
    period: float           # s, mean over the window


def decision_phases(time, phases, threshold, start, periods):
    """Phases (deg) of the 16 comparator decisions and their largest deviation from a 22.5 degree grid.

    phases holds phi0..phi7 on the common time base, phik lagging phi0
    by k x 45 degrees. Comparator k (0..3) decides d_k = phik - phi(k+4),
    comparator k + 4 decides m_k = d_k + d_(k+1), indices mod 8. Phase 0
    is the rising crossing of phi0 through threshold (V). The window is
    the given number of whole periods from the first such crossing at or
    after start (s), and one more period must follow it. Returned phases
    are averaged over the window in slot order: rising d0, m0, d1, m1 ..
    m3, then falling d0 .. m3, ideally 0, 22.5 .. 337.5 degrees. The
    deviation is taken after the common offset that minimises it.
    """
    waves = list(phases)
    if len(waves) != 8:
        raise MeasureError(f"need 8 phase waveforms, got {len(waves)}")
    time, waves = _time_series(time, *waves, names=[f"phi{k}" for k in range(8)])
    threshold, start = _number("threshold", threshold), _number("start", start)
    if periods < 1 or int(periods) != periods:
        raise MeasureError("periods must be a whole number of at least 1")
    periods = int(periods)

    # phase map from phi0
    edges = crossings(time, waves[0], threshold, rising=True)
    edges = edges[edges >= start]
    if edges.size < periods + 2:
        raise MeasureError(f"{max(edges.size - 1, 0)} phi0 periods after {start:g} s, "
                           f"need {periods} and one more")
    edges = edges[:periods + 2]
    window_start, window_stop = 0.0, 360.0 * periods

    def ring_phase(times):
        inside = (times >= edges[0]) & (times <= edges[-1])
        return np.interp(times[inside], edges, 360.0 * np.arange(edges.size))

    # comparator differences
    d = [waves[k] - waves[(k + 4) % 8] for k in range(5)]
    m = [d[k] + d[k + 1] for k in range(4)]
    signals = [(f"d{k}", d[k]) for k in range(4)] + [(f"m{k}", m[k]) for k in range(4)]
    slot_order = []
    for rising in (True, False):
        for k in range(4):
            slot_order += [(signals[k], rising), (signals[4 + k], rising)]

    # each decision over the window
    averaged = []
    for (name, difference), rising in slot_order:
        found = ring_phase(crossings(time, difference, 0.0, rising=rising))
        nominal = found[(found >= window_start) & (found < window_stop)]
        if nominal.size == 0:
            raise MeasureError(f"{name} never crosses zero {'rising' if rising else 'falling'} in the window")

        # Count over a window shifted to put this decision mid-period, so
        # that a decision near phase 0 is not lost or counted twice.
        centre = _circular_mean_deg(nominal % 360.0)
        shift = (centre + 180.0) % 360.0
        taken = found[(found >= window_start + shift) & (found < window_stop + shift)]
        if taken.size != periods:
            raise MeasureError(f"{name} crosses zero {'rising' if rising else 'falling'} "
                               f"{taken.size} times in {periods} periods")
        averaged.append((centre + np.mean(_wrap180(taken - centre))) % 360.0)
    averaged = np.array(averaged)

    # deviation from the grid
    residual = averaged - PHASE_STEP_DEG * np.arange(16)
    reference = _circular_mean_deg(residual % 360.0)
    residual = _wrap180(residual - reference)
    offset = (reference + 0.5 * (residual.max() + residual.min())) % 360.0
    deviation = 0.5 * (residual.max() - residual.min())
    period = (edges[periods] - edges[0]) / periods
    return DecisionPhases(averaged, float(deviation), float(offset), float(period))


# wake-up

def window_sums(advance, length=WINDOW_LENGTH):
    """Every sliding sum (counts) of length consecutive per-clock advances (0..15)."""
    advance = _series("advance", advance)
    if int(length) != length or length < 1:
        raise MeasureError(f"window length must be a whole number of at least 1, got {length}")
    if np.any(advance != np.round(advance)) or np.any((advance < 0) | (advance > 15)):
        raise MeasureError("advance must hold integers 0..15")
    if advance.size < length:
        raise MeasureError(f"{advance.size} samples, a window needs {length}")
    total = np.concatenate(([0], np.cumsum(advance.astype(np.int64))))
    return total[length:] - total[:-length]


@dataclass(frozen=True)
class WakeUp:
    wake_up_ns: float       # from enable
    settled: float          # counts per window
    sums: np.ndarray        # counts, one per window
    window_starts: np.ndarray  # s


def wake_up(advance, clock_time, enable_time, settled_windows,
            tolerance=WINDOW_TOLERANCE, length=WINDOW_LENGTH):
    """Wake-up time (ns after enable_time) from per-clock advances and their clock times (s).

    A window of samples i .. i+length-1 starts at the clock edge of
    sample i-1. The settled value is the mean of the last
    settled_windows sums, and every window that starts at or after the
    wake-up time is within tolerance (counts) of it. If every window is
    within tolerance, the first window's start is taken.
    """
    sums = window_sums(advance, length)
    enable_time = _number("enable time", enable_time)
    tolerance = _number("tolerance", tolerance)
    clock_time, _ = _time_series(clock_time)
    if clock_time.size != np.asarray(advance).size:
        raise MeasureError(f"{clock_time.size} clock times for {np.asarray(advance).size} samples")
    if settled_windows < 1 or sums.size < settled_windows:
        raise MeasureError(f"{sums.size} windows, the settled part needs {settled_windows}")

    # The edge before sample 0 was not recorded, so the first window
    # starts one clock period before it.
    starts = np.concatenate(([2 * clock_time[0] - clock_time[1]], clock_time[:sums.size - 1]))
    if starts[-settled_windows] < enable_time:
        raise MeasureError("record too short, the settled part starts before enable")

    settled = float(np.mean(sums[-settled_windows:]))
    outside = np.nonzero(np.abs(sums - settled) > tolerance)[0]
    if outside.size and outside[-1] == sums.size - 1:
        raise MeasureError("last window is outside the tolerance, no window settles")
    first_good = outside[-1] + 1 if outside.size else 0
    return WakeUp(float((starts[first_good] - enable_time) * 1e9), settled, sums, starts)


# first word

def first_word_error(words, settled_words):
    """Error (% of full scale) of the first valid word against the mean of the last settled_words words."""
    words = _series("words", words)
    if settled_words < 1 or words.size < settled_words + 1:
        raise MeasureError(f"{words.size} words, need the first and {settled_words} settled ones")
    settled = np.mean(words[-settled_words:])
    return float(100.0 * abs(words[0] - settled) / WORD_FULL_SCALE)


# sine fit

@dataclass(frozen=True)
class SineFit:
    amplitude: float  # input units
    phase: float      # rad, x = offset + amplitude cos(2 pi f n / fs + phase)
    offset: float     # input units
    frequency: float  # Hz
    sndr_db: float
    residual: np.ndarray


def _fit_result(samples, n, omega, cosine, sine, offset, parameters):
    fitted = cosine * np.cos(omega * n) + sine * np.sin(omega * n) + offset
    residual = samples - fitted
    amplitude = math.hypot(cosine, sine)

    # The fit absorbs as many noise dimensions as it has parameters, so the
    # residual is divided by the degrees of freedom left, not by the count.
    noise = float(np.sum(residual ** 2)) / (samples.size - parameters)
    if noise == 0.0:
        raise MeasureError("residual is exactly zero, SNDR is unbounded")
    sndr = 10.0 * math.log10(0.5 * amplitude ** 2 / noise)
    return amplitude, math.atan2(-sine, cosine), offset, sndr, residual


def _check_sine_args(samples, signal_frequency, sample_rate, minimum):
    samples = _series("samples", samples)
    signal_frequency = _number("signal frequency", signal_frequency)
    sample_rate = _number("sample rate", sample_rate)
    if samples.size < minimum:
        raise MeasureError(f"sine fit needs at least {minimum} samples, got {samples.size}")
    if not 0.0 < signal_frequency < 0.5 * sample_rate:
        raise MeasureError(f"signal at {signal_frequency:g} Hz is not between 0 and fs/2")
    return samples, signal_frequency, sample_rate


def sine_fit(samples, signal_frequency, sample_rate):
    """Three-parameter sine fit (IEEE 1241) at a known frequency (Hz) and sample rate (Hz), with SNDR (dB)."""
    samples, signal_frequency, sample_rate = _check_sine_args(samples, signal_frequency, sample_rate, 4)
    n = np.arange(samples.size)
    omega = 2.0 * math.pi * signal_frequency / sample_rate
    basis = np.column_stack((np.cos(omega * n), np.sin(omega * n), np.ones(samples.size)))
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude, phase, offset, sndr, residual = _fit_result(samples, n, omega, cosine, sine, offset, 3)
    return SineFit(amplitude, phase, offset, signal_frequency, sndr, residual)


def sine_fit_4(samples, signal_frequency, sample_rate, iterations=50):
    """Four-parameter sine fit (IEEE 1241) from a frequency guess (Hz), refining the frequency, with SNDR (dB)."""
    samples, signal_frequency, sample_rate = _check_sine_args(samples, signal_frequency, sample_rate, 5)
    n = np.arange(samples.size)
    omega = 2.0 * math.pi * signal_frequency / sample_rate
    start = sine_fit(samples, signal_frequency, sample_rate)
    cosine = start.amplitude * math.cos(start.phase)
    sine = -start.amplitude * math.sin(start.phase)

    for _ in range(iterations):
        basis = np.column_stack((np.cos(omega * n), np.sin(omega * n), np.ones(samples.size),
                                 n * (sine * np.cos(omega * n) - cosine * np.sin(omega * n))))
        (cosine, sine, offset, step), *_ = np.linalg.lstsq(basis, samples, rcond=None)
        omega += step
        if not 0.0 < omega < math.pi:
            raise MeasureError("four-parameter fit left the band 0 to fs/2")
        if abs(step) <= 1e-10 * omega:
            break
    else:
        raise MeasureError(f"four-parameter fit did not converge in {iterations} iterations")

    amplitude, phase, offset, sndr, residual = _fit_result(samples, n, omega, cosine, sine, offset, 4)
    return SineFit(amplitude, phase, offset, omega * sample_rate / (2.0 * math.pi), sndr, residual)


# spectrum

@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    signal_bin: int
    noise_bins: int


_LOBE_BINS = 4


def sndr_fft(samples, sample_rate, signal_frequency, band):
    """SNDR (dB) in 0..band (Hz) from a Blackman-Harris windowed FFT.

    The signal takes the bin nearest signal_frequency (Hz) and four bins
    each side, the width of the window's main lobe. Noise and distortion
    are read from every other bin up to band, except DC and its four
    neighbours. The bins left out still hold noise, so the mean noise of
    the bins read stands in for them, and is taken off the signal lobe.
    A tone between bins leaves a leakage floor near -87 dBc.
    """
    samples = _series("samples", samples)
    sample_rate = _number("sample rate", sample_rate)
    signal_frequency = _number("signal frequency", signal_frequency)
    band = _number("band", band)
    count = samples.size
    if count < 64:
        raise MeasureError(f"FFT SNDR needs at least 64 samples, got {count}")
    if sample_rate <= 0:
        raise MeasureError("sample rate must be positive")
    if not 0.0 < band <= 0.5 * sample_rate:
        raise MeasureError(f"band {band:g} Hz is not between 0 and fs/2")

    signal_bin = int(round(signal_frequency / sample_rate * count))
    band_bin = int(math.floor(band / sample_rate * count + 1e-9))
    if signal_bin - _LOBE_BINS <= _LOBE_BINS or signal_bin + _LOBE_BINS > band_bin:
        raise MeasureError(f"signal at {signal_frequency:g} Hz does not lie clear of DC inside the band")

    window = blackmanharris(count, sym=False)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    lobe = slice(signal_bin - _LOBE_BINS, signal_bin + _LOBE_BINS + 1)
    noise_mask = np.zeros(power.size, dtype=bool)
    noise_mask[_LOBE_BINS + 1:band_bin + 1] = True
    noise_mask[lobe] = False
    read = int(noise_mask.sum())
    density = power[noise_mask].sum() / read

    # bins 1..band_bin, the excluded ones at the mean density
    noise = density * band_bin
    signal = power[lobe].sum() - density * (2 * _LOBE_BINS + 1)
    if noise == 0.0:
        raise MeasureError("no noise in the band, SNDR is unbounded")
    if signal <= 0.0:
        raise MeasureError("no signal above the noise in the signal bins")
    return Spectrum(float(10.0 * math.log10(signal / noise)), signal_bin, read)


# loop gain

@dataclass(frozen=True)
class PhaseMargin:
    margin_deg: float
    unity_frequency: float  # Hz


def phase_margin(frequency, loop_gain, inverted=False):
    """Phase margin (deg) and unity-gain frequency (Hz) of a complex loop gain T(f).

    |T| and the phase are interpolated linearly in log frequency, and the
    phase is unwrapped from the lowest frequency, where |T| must exceed 1
    and the phase must lie within 90 degrees of zero. Set inverted when the
    bench returns -T. Where |T| crosses 1 more than once, the smallest
    margin is returned.
    """
    frequency, _ = _time_series(frequency, scale="frequency")
    gain = _series("loop_gain", loop_gain, complex_ok=True).astype(complex)
    if gain.size != frequency.size:
        raise MeasureError(f"loop gain has {gain.size} points, frequency has {frequency.size}")
    if frequency[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if inverted:
        gain = -gain
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if magnitude[0] <= 1.0:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, not above 1")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"loop gain phase is {phase[0]:.1f} deg at the lowest frequency "
                           f"({'clear' if inverted else 'set'} inverted?)")

    above = magnitude >= 1.0
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size == 0:
        raise MeasureError("|T| never crosses 1")

    log_f, log_mag = np.log(frequency), np.log(magnitude)
    fraction = -log_mag[index] / (log_mag[index + 1] - log_mag[index])
    unity = np.exp(log_f[index] + fraction * (log_f[index + 1] - log_f[index]))
    margins = 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])
    worst = int(np.argmin(margins))
    return PhaseMargin(float(margins[worst]), float(unity[worst]))


# reference start-up

def startup_error(time, current, read_time, operating_point):
    """Error (%) of current (A) at read_time (s) against its operating-point value (A)."""
    time, (current,) = _time_series(time, current, names=("current",))
    read_time = _number("read time", read_time)
    operating_point = _number("operating-point current", operating_point)
    if not time[0] <= read_time <= time[-1]:
        raise MeasureError(f"read time {read_time:g} s lies outside the record")
    if operating_point == 0 or not math.isfinite(operating_point):
        raise MeasureError("operating-point current must be finite and non-zero")
    value = np.interp(read_time, time, current)
    return float(100.0 * abs(value - operating_point) / abs(operating_point))


# supply

def _window_mean(time, values, start, stop):
    start, stop = _number("start", start), _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty or outside the record "
                           f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points) / (stop - start))


def mean_power(time, voltage, current, start, stop):
    """Mean of voltage (V) x current (A) over start..stop (s), in W.

    ngspice gives a source's current flowing into its positive node, so a
    supply's delivered power comes out negative.
    """
    time, (voltage, current) = _time_series(time, voltage, current, names=("voltage", "current"))
    return _window_mean(time, voltage * current, start, stop)


def mean_current(time, current, start, stop):
    """Mean current (A) over start..stop (s)."""
    time, (current,) = _time_series(time, current, names=("current",))
    return _window_mean(time, current, start, stop)


# digital outputs

def sample_bus(time, bits, sample_times, high, name="bus"):
    """Integers read from bit waves (most significant first) at sample_times (s).

    A bit between a quarter and three quarters of high (V) is unknown,
    which a dac_bridge puts out for x, and raises MeasureError.
    """
    if len(bits) == 0:
        raise MeasureError(f"{name} has no bits")
    time, waves = _time_series(time, *bits, names=[f"{name}[{len(bits) - 1 - k}]" for k in range(len(bits))])
    sample_times = _series("sample times", sample_times)
    high = _number("high level", high)
    if sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise MeasureError(f"{name}: sample times lie outside the record")
    if high <= 0:
        raise MeasureError("high level must be positive")
    value = np.zeros(sample_times.size, dtype=np.int64)
    for index, wave in enumerate(waves):
        level = np.interp(sample_times, time, wave) / high
        unknown = np.nonzero((level > 0.25) & (level < 0.75))[0]
        if unknown.size:
            bit = len(bits) - 1 - index
            raise MeasureError(f"{name}[{bit}] is unknown at {sample_times[unknown[0]] * 1e9:.3f} ns "
                               f"({unknown.size} samples)")
        value = 2 * value + (level >= 0.5)
    return value
