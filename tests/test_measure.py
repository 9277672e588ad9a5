import math

import numpy as np
import pytest

from ikaringmod import measure

from ikaringmod.measure import (
    MeasureError,
    crossings,
    decision_phases,
    first_word_error,
    mean_current,
    mean_power,
    phase_margin,
    ring_frequency,
    sine_fit,
    sine_fit_4,
    sndr_fft,
    startup_error,
    tuning_line,
    wake_up,
    window_sums,
)

VDD = 1.2


def uneven_time(stop, low, high, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(low, high, int(2 * stop / low))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def trapezoid(time, period, edge, high_time, delay=0.0):
    """0 to VDD pulse train, rising edge starting at delay + n period."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - edge - high_time) / edge, 0, 1)
    return VDD * (rise - fall)


# crossings and ring frequency

def test_crossings_pick_the_right_edge():
    time = uneven_time(60e-9, 5e-12, 50e-12, seed=1)
    wave = trapezoid(time, 10e-9, 300e-12, 3e-9, delay=1e-9)
    rising = crossings(time, wave, VDD / 2, rising=True)
    falling = crossings(time, wave, VDD / 2, rising=False)
    assert np.allclose(rising, 1.15e-9 + 10e-9 * np.arange(rising.size), atol=1e-15)
    assert np.allclose(falling, 4.45e-9 + 10e-9 * np.arange(falling.size), atol=1e-15)


def test_ring_frequency_square_wave():
    time = uneven_time(200e-9, 5e-12, 50e-12, seed=2)
    wave = trapezoid(time, 10e-9, 300e-12, 3e-9)
    assert ring_frequency(time, wave, VDD / 2, start=5e-9) == pytest.approx(100e6, rel=1e-9)


def test_ring_frequency_after_start():
    # 80 MHz up to 50 ns, then 100 MHz
    time = uneven_time(200e-9, 5e-12, 50e-12, seed=3)
    slow = trapezoid(time, 12.5e-9, 300e-12, 5e-9)
    fast = trapezoid(time, 10e-9, 300e-12, 4e-9, delay=50e-9)
    wave = np.where(time < 50e-9, slow, fast)
    assert ring_frequency(time, wave, VDD / 2, start=55e-9) == pytest.approx(100e6, rel=1e-9)
    assert ring_frequency(time, wave, VDD / 2, start=0.0) < 99e6


def test_ring_frequency_refuses_few_periods():
    time = np.linspace(0, 40e-9, 4001)
    wave = trapezoid(time, 10e-9, 300e-12, 4e-9)
    assert ring_frequency(time, wave, VDD / 2, min_periods=3) == pytest.approx(100e6)
    with pytest.raises(MeasureError, match="3 periods"):
        ring_frequency(time, wave, VDD / 2, min_periods=4)
    with pytest.raises(MeasureError, match="0 periods"):
        ring_frequency(time, np.zeros_like(time), VDD / 2)


@pytest.mark.parametrize("time, wave, message", [
    ([0, 1, 1, 2], [0, 1, 0, 1], "time does not increase"),
    ([0, 1, 2], [0, 1], "2 points"),
    ([0, 1, 2], [0, np.nan, 1], "non-finite"),
    ([0, 1, 2], ["0", "x", "1"], "non-numeric"),
    ([], [], "non-empty"),
])
def test_ring_frequency_garbled(time, wave, message):
    with pytest.raises(MeasureError, match=message):
        ring_frequency(time, wave, 0.5)


# tuning line

def test_tuning_line_quadratic_bow():
    # 150 MHz + 250 MHz/V u + 50 MHz/V^2 u^2, u = vin - 0.7 V. The bow's
    # line is flat at 1 MHz, so residuals are (1, -0.5, -1, -0.5, 1) MHz
    # against a 100 MHz span.
    vin = np.array([0.5, 0.6, 0.7, 0.8, 0.9])
    frequency = np.array([102.0, 125.5, 150.0, 175.5, 202.0]) * 1e6
    line = tuning_line(vin, frequency)
    assert line.deviation_pct == pytest.approx(1.0, rel=1e-9)
    assert line.slope == pytest.approx(250e6, rel=1e-9)
    assert line.intercept == pytest.approx(151e6 - 250e6 * 0.7, rel=1e-9)
    assert (line.fmin, line.fmax, line.span) == pytest.approx((102e6, 202e6, 100e6))


@pytest.mark.parametrize("frequency", [[100, 110, 120, 131], [99, 110, 120, 130]])
def test_tuning_line_worst_at_either_end(frequency):
    # a 1 MHz step on one end point leaves residuals (0.2, -0.1, -0.4, 0.3) MHz
    line = tuning_line([0.5, 0.6, 0.7, 0.8], np.array(frequency) * 1e6)
    assert line.deviation_pct == pytest.approx(100 * 0.4 / 31, rel=1e-9)
    assert line.span == pytest.approx(31e6)


def test_tuning_line_order_and_sign():
    vin = np.array([0.9, 0.5, 0.7, 0.6, 0.8])
    frequency = np.array([202.0, 102.0, 150.0, 125.5, 175.5]) * 1e6
    assert tuning_line(vin, frequency).deviation_pct == pytest.approx(1.0)
    falling = tuning_line(vin, 300e6 - frequency)
    assert falling.deviation_pct == pytest.approx(1.0)
    assert falling.slope == pytest.approx(-250e6)


@pytest.mark.parametrize("vin, frequency, message", [
    ([0.5, 0.9], [1e8, 2e8], "at least 3"),
    ([0.5, 0.7, 0.9], [1e8, 2e8, 1.5e8], "not monotonic"),
    ([0.5, 0.7, 0.9], [1e8, 1e8, 2e8], "not monotonic"),
    ([0.5, 0.5, 0.9], [1e8, 1.5e8, 2e8], "repeated"),
    ([0.5, 0.7, 0.9], [1e8, 2e8], "3 inputs but 2"),
    ([0.5, 0.7, 0.9], [1e8, np.inf, 2e8], "non-finite"),
])
def test_tuning_line_refuses(vin, frequency, message):
    with pytest.raises(MeasureError, match=message):
        tuning_line(vin, frequency)


# decision phases

RING_PERIOD = 10e-9


def triangle_phases(delays_deg=None, stop=130e-9, seed=4):
    """phi0..phi7 as 0 to VDD triangles, phik rising through VDD/2 at k x 45 degrees plus its delay."""
    delays = np.zeros(8) if delays_deg is None else np.asarray(delays_deg, dtype=float)
    time = uneven_time(stop, 2e-12, 8e-12, seed)
    waves = []
    for k in range(8):
        angle = 360.0 * time / RING_PERIOD - 45.0 * k - delays[k]
        position = np.mod(angle + 90.0, 360.0) / 180.0
        waves.append(VDD * np.where(position <= 1.0, position, 2.0 - position))
    return time, np.array(waves)


def test_decision_phases_ideal():
    time, phases = triangle_phases()
    result = decision_phases(time, phases, VDD / 2, start=20.5e-9, periods=8)
    assert np.allclose(result.phases_deg, 22.5 * np.arange(16), atol=1e-6)
    assert result.deviation_deg == pytest.approx(0.0, abs=1e-6)
    assert result.period == pytest.approx(RING_PERIOD, rel=1e-9)


def test_decision_phases_one_phase_late():
    # phi2 4 degrees late moves d2 by 2 degrees and m1, m2 by 1 degree,
    # so the best offset is 1 degree and the deviation 1 degree.
    delays = np.zeros(8)
    delays[2] = 4.0
    time, phases = triangle_phases(delays)
    result = decision_phases(time, phases, VDD / 2, start=20.5e-9, periods=8)
    expected = 22.5 * np.arange(16)
    expected[[4, 12]] += 2.0
    expected[[3, 5, 11, 13]] += 1.0
    assert np.allclose(result.phases_deg, expected, atol=1e-6)
    assert result.deviation_deg == pytest.approx(1.0, abs=1e-6)
    assert result.offset_deg == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("phi1, phi3, deviation", [
    (4.0, 1.0, 1.0), (1.0, 4.0, 1.0), (-4.0, 1.0, 1.25), (1.0, -4.0, 1.25)])
def test_decision_phases_worst_of_two(phi1, phi3, deviation):
    # phi1 moves d1 by half and m0, m1 by a quarter of its delay, phi3
    # likewise d3, m2 and m3
    delays = np.zeros(8)
    delays[1], delays[3] = phi1, phi3
    time, phases = triangle_phases(delays)
    result = decision_phases(time, phases, VDD / 2, start=20.5e-9, periods=8)
    assert result.deviation_deg == pytest.approx(deviation, abs=1e-6)


def test_decision_phases_swapped_inputs():
    time, phases = triangle_phases()
    swapped = phases[[0, 3, 2, 1, 4, 5, 6, 7]]
    result = decision_phases(time, swapped, VDD / 2, start=20.5e-9, periods=8)
    assert result.deviation_deg > 10.0


@pytest.mark.parametrize("threshold, shift", [(0.61, -1.5), (0.3, 45.0), (0.9, -45.0)])
def test_decision_phases_common_offset(threshold, shift):
    # moving phi0's threshold moves phase 0 and every decision with it
    time, phases = triangle_phases()
    result = decision_phases(time, phases, threshold, start=20.5e-9, periods=8)
    assert np.allclose(result.phases_deg, (22.5 * np.arange(16) + shift) % 360.0, atol=1e-6)
    assert result.offset_deg == pytest.approx(shift % 360.0, abs=1e-6)
    assert result.deviation_deg == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("case, message", [
    ("seven", "8 phase waveforms"),
    ("short", "need 4 and one more"),
    ("flat", "d2 never crosses"),
    ("glitch", "d1 crosses zero rising 4 times in 3 periods"),
    ("periods", "whole number"),
])
def test_decision_phases_refuses(case, message):
    time, phases = triangle_phases(stop=80e-9)
    periods = 3
    if case == "seven":
        phases = phases[:7]
    elif case == "short":
        periods = 4
    elif case == "flat":
        phases[6] = phases[2]
    elif case == "glitch":
        index = np.searchsorted(time, 52e-9)
        phases[1, index:index + 3] = 0.0
    elif case == "periods":
        periods = 1.5
    with pytest.raises(MeasureError, match=message):
        decision_phases(time, phases, VDD / 2, start=20.5e-9, periods=periods)


# window sums and wake-up

CLOCK = 4e-9


def advance_record(count=400, release=66, bumps=()):
    """Zero until release, then 6 and 7 alternating (416 per window), plus bumps at given samples."""
    advance = np.zeros(count, dtype=int)
    advance[release:] = 6 + (np.arange(count - release) % 2)
    for index, extra in bumps:
        advance[index] += extra
    return advance, 8e-9 + CLOCK * np.arange(count)


def test_window_sums():
    sums = window_sums(np.arange(70) % 16)
    assert sums.size == 7
    assert np.all(sums == 480)
    assert np.array_equal(window_sums([1, 2, 3, 4, 5], length=2), [3, 5, 7, 9])


def test_wake_up_after_release():
    # the first clean window holds samples 66..129 and starts at the edge
    # of sample 65, 8 ns + 65 x 4 ns
    advance, clock_time = advance_record()
    result = wake_up(advance, clock_time, enable_time=0.0, settled_windows=50)
    assert result.settled == pytest.approx(416.0)
    assert result.wake_up_ns == pytest.approx(268.0)
    assert result.sums.size == 337
    assert result.window_starts[0] == pytest.approx(4e-9)
    assert result.window_starts[66] == pytest.approx(clock_time[65])


def test_wake_up_from_enable():
    advance, clock_time = advance_record()
    result = wake_up(advance, clock_time, enable_time=10e-9, settled_windows=50)
    assert result.wake_up_ns == pytest.approx(258.0)


@pytest.mark.parametrize("bumps, wake_ns", [
    (((150, 9), (250, 3)), 608.0),
    (((150, 3), (250, 9)), 1008.0),
])
def test_wake_up_takes_the_last_excursion(bumps, wake_ns):
    # a 9-count bump leaves tolerance and a 3-count one does not
    advance, clock_time = advance_record(bumps=bumps)
    result = wake_up(advance, clock_time, enable_time=0.0, settled_windows=20)
    assert result.wake_up_ns == pytest.approx(wake_ns)


def test_wake_up_tolerance_edge():
    advance, clock_time = advance_record(bumps=((150, 4),))
    assert wake_up(advance, clock_time, 0.0, 20).wake_up_ns == pytest.approx(268.0)
    assert wake_up(advance, clock_time, 0.0, 20, tolerance=3.9).wake_up_ns == pytest.approx(608.0)


@pytest.mark.parametrize("case, message", [
    ("last", "no window settles"),
    ("settled", "settled part needs 400"),
    ("before_enable", "settled part starts before enable"),
    ("range", "integers 0..15"),
    ("fraction", "integers 0..15"),
    ("clock", "400 clock times for 401"),
    ("order", "time does not increase"),
    ("short", "a window needs 64"),
])
def test_wake_up_refuses(case, message):
    advance, clock_time = advance_record()
    enable, settled = 0.0, 50
    if case == "last":
        advance[-1] = 15
    elif case == "settled":
        settled = 400
    elif case == "before_enable":
        enable = 1.2e-6
    elif case == "range":
        advance[200] = 16
    elif case == "fraction":
        advance = advance + 0.5
    elif case == "clock":
        advance = np.append(advance, 6)
    elif case == "order":
        clock_time[10] = clock_time[9]
    elif case == "short":
        advance, clock_time = advance[:63], clock_time[:63]
    with pytest.raises(MeasureError, match=message):
        wake_up(advance, clock_time, enable, settled)


# first word

@pytest.mark.parametrize("first", [20000, 20524])
def test_first_word_error(first):
    words = [first, 20100, 20262, 20262, 20262, 20262]
    assert first_word_error(words, settled_words=4) == pytest.approx(100 * 262 / 26214.4)


def test_first_word_error_refuses():
    with pytest.raises(MeasureError, match="need the first and 4"):
        first_word_error([20000, 20262, 20262, 20262], settled_words=4)
    with pytest.raises(MeasureError, match="non-finite"):
        first_word_error([20000, np.nan, 20262], settled_words=1)
    with pytest.raises(MeasureError, match="non-empty"):
        first_word_error([], settled_words=1)


# sine fits

WORD_RATE = 3.90625e6
TONE = 500e3


def orthogonal_noise(count, basis, mean_square, seed):
    """Seeded noise with no component along the columns of basis, scaled to mean_square."""
    noise = np.random.default_rng(seed).standard_normal(count)
    q, _ = np.linalg.qr(basis)
    noise -= q @ (q.T @ noise)
    return noise * math.sqrt(mean_square / np.mean(noise ** 2))


def tone_words(frequency, sndr_db, count=32, seed=5, fourth_column=False):
    n = np.arange(count)
    omega = 2 * math.pi * frequency / WORD_RATE
    amplitude, offset, phase = 18536.0, 32768.0, 0.7
    columns = [np.cos(omega * n), np.sin(omega * n), np.ones(count)]
    if fourth_column:
        columns.append(n * np.sin(omega * n + phase))

    # Noise of variance sigma2 leaves (count - parameters) sigma2 in the
    # residual, so the orthogonal part is scaled to that.
    sigma2 = 0.5 * amplitude ** 2 / 10 ** (sndr_db / 10)
    noise = orthogonal_noise(count, np.column_stack(columns),
                             sigma2 * (count - len(columns)) / count, seed)
    return offset + amplitude * np.cos(omega * n + phase) + noise


def test_sine_fit_32_words():
    # noise orthogonal to the fit's basis is exactly the residual
    fit = sine_fit(tone_words(TONE, 44.0), TONE, WORD_RATE)
    assert fit.sndr_db == pytest.approx(44.0, abs=1e-6)
    assert fit.amplitude == pytest.approx(18536.0, rel=1e-9)
    assert fit.offset == pytest.approx(32768.0, rel=1e-9)
    assert fit.phase == pytest.approx(0.7, abs=1e-9)
    assert fit.residual.size == 32


def test_sine_fit_seeded_noise():
    n = np.arange(4096)
    rng = np.random.default_rng(6)
    sigma = 0.5 * 10 ** (-50 / 20)
    words = 0.3 + 0.5 * math.sqrt(2) * np.sin(2 * math.pi * TONE / WORD_RATE * n + 1.1)
    words = words + sigma * rng.standard_normal(n.size)
    assert sine_fit(words, TONE, WORD_RATE).sndr_db == pytest.approx(50.0, abs=0.3)


@pytest.mark.parametrize("count", [32, 128])
def test_sine_fit_unbiased_over_trials(count):
    # white noise of known variance: the mean noise estimate must match it,
    # which a division by count instead of count - 3 misses by 10% at 32 words
    n = np.arange(count)
    rng = np.random.default_rng(11)
    sigma = 0.5 * 10 ** (-60 / 20)
    ratios = []
    for _ in range(400):
        words = 0.5 * math.sqrt(2) * np.sin(2 * math.pi * TONE / WORD_RATE * n + rng.uniform(0, 6))
        fit = sine_fit(words + sigma * rng.standard_normal(count), TONE, WORD_RATE)
        ratios.append(10 ** (-fit.sndr_db / 10) / 10 ** (-60 / 10))
    assert np.mean(ratios) == pytest.approx(1.0, abs=0.04)


def test_sine_fit_4_refines_frequency():
    true_frequency = 1.002 * TONE
    words = tone_words(true_frequency, 44.0, fourth_column=True)
    fit = sine_fit_4(words, TONE, WORD_RATE)
    assert fit.frequency == pytest.approx(true_frequency, rel=1e-9)
    assert fit.sndr_db == pytest.approx(44.0, abs=1e-6)
    assert fit.amplitude == pytest.approx(18536.0, rel=1e-9)
    assert sine_fit(words, TONE, WORD_RATE).sndr_db < 40.0


@pytest.mark.parametrize("fit", [sine_fit, sine_fit_4])
def test_sine_fit_refuses(fit):
    words = tone_words(TONE, 44.0)
    with pytest.raises(MeasureError, match="at least"):
        fit(words[:4] if fit is sine_fit_4 else words[:3], TONE, WORD_RATE)
    with pytest.raises(MeasureError, match="between 0 and fs/2"):
        fit(words, 2.5e6, WORD_RATE)
    with pytest.raises(MeasureError, match="non-finite"):
        fit(np.append(words, np.nan), TONE, WORD_RATE)


def test_sine_fit_4_refuses_no_convergence():
    words = tone_words(1.002 * TONE, 44.0, fourth_column=True)
    with pytest.raises(MeasureError, match="did not converge"):
        sine_fit_4(words, TONE, WORD_RATE, iterations=1)


# FFT SNDR

def long_tone(count=8192, sigma=1e-3, harmonic_dbc=None, seed=8):
    n = np.arange(count)
    omega = 2 * math.pi * TONE / WORD_RATE
    words = 0.2 + np.sin(omega * n + 0.3)
    if harmonic_dbc is not None:
        words += 10 ** (harmonic_dbc / 20) * np.sin(3 * omega * n + 1.0)
    return words + sigma * np.random.default_rng(seed).standard_normal(count)


def test_sndr_fft_white_noise():
    sigma = 10 ** (-60 / 20)
    words = long_tone(sigma=sigma)
    full = sndr_fft(words, WORD_RATE, TONE, band=WORD_RATE / 2)
    half = sndr_fft(words, WORD_RATE, TONE, band=WORD_RATE / 4)
    expected = 10 * math.log10(0.5 / sigma ** 2)
    assert full.signal_bin == round(TONE / WORD_RATE * 8192)
    assert full.sndr_db == pytest.approx(expected, abs=0.3)
    assert half.sndr_db == pytest.approx(expected + 3.01, abs=0.3)


@pytest.mark.parametrize("count", [128, 256])
def test_sndr_fft_counts_excluded_bins(count):
    # Short records leave out a large share of the band around DC and the
    # tone. A true 60 dB must still read 60 dB on average, not 61 to 62 dB.
    n = np.arange(count)
    rng = np.random.default_rng(12)
    sigma = 10 ** (-60 / 20)
    ratios = []
    for _ in range(400):
        words = math.sqrt(2) * np.sin(2 * math.pi * TONE / WORD_RATE * n + rng.uniform(0, 6))
        spectrum = sndr_fft(words + sigma * rng.standard_normal(count), WORD_RATE, TONE, WORD_RATE / 2)
        ratios.append(10 ** (-spectrum.sndr_db / 10) / 10 ** (-60 / 10))
    assert np.mean(ratios) == pytest.approx(1.0, abs=0.05)


def test_sndr_fft_harmonic_in_and_out_of_band():
    # the window's leakage floor for this tone is near -87 dBc
    words = long_tone(sigma=1e-6, harmonic_dbc=-40.0)
    assert sndr_fft(words, WORD_RATE, TONE, band=1.95e6).sndr_db == pytest.approx(40.0, abs=0.05)
    assert sndr_fft(words, WORD_RATE, TONE, band=1.0e6).sndr_db > 80.0


@pytest.mark.parametrize("words, signal, band, message", [
    (long_tone(), TONE, 4e6, "band"),
    (long_tone(), 1.5e6, 1.0e6, "clear of DC inside the band"),
    (long_tone(), 1e3, 1.95e6, "clear of DC"),
    (long_tone(count=32), TONE, 1.95e6, "at least 64"),
    (np.append(long_tone(), np.inf), TONE, 1.95e6, "non-finite"),
])
def test_sndr_fft_refuses(words, signal, band, message):
    with pytest.raises(MeasureError, match=message):
        sndr_fft(words, WORD_RATE, signal, band)


# phase margin

def two_pole(dc_gain=1000.0, first=10e3, second=20e6, points_per_decade=40):
    frequency = np.logspace(0, 9, 9 * points_per_decade + 1)
    gain = dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc_gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return frequency, gain, unity, margin


@pytest.mark.parametrize("second", [20e6, 5e6])
def test_phase_margin_two_pole(second):
    frequency, gain, unity, margin = two_pole(second=second)
    result = phase_margin(frequency, gain)
    assert result.margin_deg == pytest.approx(margin, abs=0.02)
    assert result.unity_frequency == pytest.approx(unity, rel=5e-4)


def test_phase_margin_inverted():
    frequency, gain, unity, margin = two_pole()
    result = phase_margin(frequency, -gain, inverted=True)
    assert result.margin_deg == pytest.approx(margin, abs=0.02)
    with pytest.raises(MeasureError, match="set inverted"):
        phase_margin(frequency, -gain)
    with pytest.raises(MeasureError, match="clear inverted"):
        phase_margin(frequency, gain, inverted=True)


@pytest.mark.parametrize("low_phase, high_phase, worst_frequency", [
    (-120.0, -150.0, 1e7), (-150.0, -120.0, 1e5)])
def test_phase_margin_smallest_of_crossings(low_phase, high_phase, worst_frequency):
    # |T| crosses 1 down at 100 kHz, up at 1 MHz and down at 10 MHz
    frequency = np.logspace(0, 9, 900)
    decade = np.log10(frequency)
    magnitude = 10 ** np.interp(decade, [0, 4.5, 5.25, 6.75, 7.5, 9], [3, 0.5, -0.25, 0.25, -0.5, -2])
    slope = (high_phase - low_phase) / 2
    phase = np.interp(decade, [0, 4, 4.5, 7.5, 9],
                      [0, -90, low_phase - slope / 2, high_phase + slope / 2, -200])
    result = phase_margin(frequency, magnitude * np.exp(1j * np.radians(phase)))
    assert result.margin_deg == pytest.approx(30.0, abs=0.01)
    assert result.unity_frequency == pytest.approx(worst_frequency, rel=1e-3)


def test_phase_margin_unwraps_past_180():
    # three poles, the phase passes -180 before unity gain
    frequency = np.logspace(0, 9, 361)
    gain = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e5) ** 2)
    result = phase_margin(frequency, gain)
    assert result.margin_deg < 0.0


@pytest.mark.parametrize("case, message", [
    ("low", "not above 1"),
    ("never", "never crosses 1"),
    ("length", "loop gain has 360 points"),
    ("order", "frequency does not increase"),
    ("nan", "non-finite"),
    ("zero_frequency", "positive"),
])
def test_phase_margin_refuses(case, message):
    frequency, gain, *_ = two_pole()
    if case == "low":
        gain = gain / 2000
    elif case == "never":
        frequency, gain = frequency[:200], gain[:200]
    elif case == "length":
        gain = gain[:-1]
    elif case == "order":
        frequency = frequency[::-1]
    elif case == "nan":
        gain = gain.copy()
        gain[5] = np.nan
    elif case == "zero_frequency":
        frequency = np.concatenate(([0.0], frequency[1:]))
    with pytest.raises(MeasureError, match=message):
        phase_margin(frequency, gain)


# reference start-up

def test_startup_error():
    time = uneven_time(5e-6, 0.2e-9, 2e-9, seed=9)
    current = 5e-6 * (1 - np.exp(-time / 0.5e-6))
    assert startup_error(time, current, 3e-6, 5e-6) == pytest.approx(100 * math.exp(-6), rel=1e-4)


@pytest.mark.parametrize("scale, operating_point", [(1.02, 5e-6), (0.98, 5e-6), (1.02, -5e-6)])
def test_startup_error_sign(scale, operating_point):
    time = np.linspace(0, 3e-6, 31)
    current = np.full(time.size, scale * operating_point)
    assert startup_error(time, current, 2e-6, operating_point) == pytest.approx(2.0)


def test_startup_error_refuses():
    time = np.linspace(0, 3e-6, 31)
    current = np.full(time.size, 5e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        startup_error(time, current, 3.1e-6, 5e-6)
    with pytest.raises(MeasureError, match="non-zero"):
        startup_error(time, current, 2e-6, 0.0)
    with pytest.raises(MeasureError, match="30 points, time has 31"):
        startup_error(time, current[:-1], 2e-6, 5e-6)


# supply

def supply_record():
    # 100 uA densely sampled for 1 us, then a ramp to 300 uA at 3 us
    time = np.concatenate((np.linspace(0, 1e-6, 11), [3e-6]))
    current = np.concatenate((np.full(11, -100e-6), [-300e-6]))
    return time, np.full(time.size, 1.2), current


def test_mean_current_uneven_steps():
    time, _, current = supply_record()
    assert mean_current(time, current, 0.0, 3e-6) == pytest.approx(-500e-6 / 3)
    assert mean_current(time, current, 0.5e-6, 2e-6) == pytest.approx(-200e-6 / 1.5)


def test_mean_power():
    time, voltage, current = supply_record()
    assert mean_power(time, voltage, current, 0.0, 3e-6) == pytest.approx(-1.2 * 500e-6 / 3)
    voltage = np.linspace(1.0, 1.2, time.size)
    power = mean_power(time, voltage, -current, 0.2e-6, 0.6e-6)
    assert power == pytest.approx(100e-6 * np.mean(voltage[[2, 6]]))


@pytest.mark.parametrize("start, stop, message", [
    (-1e-9, 1e-6, "outside the record"),
    (0.0, 3.1e-6, "outside the record"),
    (1e-6, 1e-6, "empty"),
    (2e-6, 1e-6, "empty"),
])
def test_supply_window_refused(start, stop, message):
    time, voltage, current = supply_record()
    with pytest.raises(MeasureError, match=message):
        mean_power(time, voltage, current, start, stop)
    with pytest.raises(MeasureError, match=message):
        mean_current(time, current, start, stop)


def test_supply_garbled():
    time, voltage, current = supply_record()
    with pytest.raises(MeasureError, match="voltage has 11 points"):
        mean_power(time, voltage[:-1], current, 0.0, 1e-6)
    current[3] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        mean_current(time, current, 0.0, 1e-6)


# digital outputs

def _bus_waves(values, width, high=1.2, period=4e-9):
    time = np.arange(len(values) * 8 + 1) * period / 8
    index = np.minimum((time / period).astype(int), len(values) - 1)
    codes = np.asarray(values)[index]
    return time, [high * ((codes >> bit) & 1).astype(float) for bit in reversed(range(width))]


def test_sample_bus_reads_values_msb_first():
    time, bits = _bus_waves([3, 12, 5, 10], 4)
    read = measure.sample_bus(time, bits, np.array([2e-9, 6e-9, 10e-9, 14e-9]), 1.2)
    assert list(read) == [3, 12, 5, 10]


def test_sample_bus_reversed_bits_differ():
    time, bits = _bus_waves([1, 8], 4)
    read = measure.sample_bus(time, bits[::-1], np.array([2e-9, 6e-9]), 1.2)
    assert list(read) == [8, 1]


def test_sample_bus_unknown_bit_fails():
    time, bits = _bus_waves([0, 15], 4)
    bits[1] = bits[1].copy()
    bits[1][time > 5e-9] = 0.6
    with pytest.raises(measure.MeasureError, match=r"bus\[2\] is unknown"):
        measure.sample_bus(time, bits, np.array([2e-9, 6e-9]), 1.2)


def test_sample_bus_outside_record_fails():
    time, bits = _bus_waves([0, 15], 4)
    with pytest.raises(measure.MeasureError):
        measure.sample_bus(time, bits, np.array([2e-9, 9e-9]), 1.2)


def test_sample_bus_no_bits_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample_bus([0, 1], [], [0.5], 1.2)


# scalar arguments that are not numbers

@pytest.mark.parametrize("call, message", [
    (lambda: measure.sample_bus([0, 1], [[0, 1.2]], [0.5], math.nan), "high level is not finite"),
    (lambda: wake_up([5] * 256, np.arange(256) * 4e-9, math.nan, settled_windows=4), "enable time"),
    (lambda: window_sums([5] * 80, length=-1), "at least 1"),
    (lambda: window_sums([5] * 80, length=2.5), "whole number"),
    (lambda: sndr_fft(np.ones(256), WORD_RATE, math.nan, 1.95e6), "signal frequency"),
    (lambda: sndr_fft(np.ones(256), WORD_RATE, TONE, "wide"), "band is not a number"),
    (lambda: sine_fit(np.ones(32), TONE, math.inf), "sample rate"),
    (lambda: ring_frequency([0, 1, 2], [0, 1, 0], math.nan), "threshold"),
    (lambda: startup_error([0, 1], [1, 1], math.nan, 1.0), "read time"),
    (lambda: mean_current([0, 1, 2], [1, 1, 1], 0.0, math.nan), "stop"),
])
def test_scalar_arguments_refused(call, message):
    with pytest.raises(MeasureError, match=message):
        call()
