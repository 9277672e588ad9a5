import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import tuning  # noqa: E402


def square(time, frequency, delay=0.0, high=1.2):
    return high * (np.sin(2 * np.pi * frequency * (time - delay)) > 0)


def sine(time, frequency, delay=0.0, high=1.2):
    return 0.5 * high * (1 + np.sin(2 * np.pi * frequency * (time - delay)))


# frequency

def test_whole_periods_known_frequency():
    time = np.linspace(0, 200e-9, 200001)
    found = tuning.whole_periods(time, sine(time, 50e6), 0.6, start=10e-9, rearm=0.36)
    assert found.frequency == pytest.approx(50e6, rel=1e-5)
    assert found.periods == 6
    assert found.edges[0] == pytest.approx(60e-9, rel=1e-6)


def test_whole_periods_too_few():
    time = np.linspace(0, 100e-9, 10001)
    with pytest.raises(tuning.TuningError):
        tuning.whole_periods(time, sine(time, 30e6), 0.6, start=0.0, rearm=0.36)


def test_whole_periods_garbled():
    time = np.linspace(0, 100e-9, 101)
    wave = sine(time, 50e6)
    wave[40] = np.nan
    with pytest.raises(tuning.TuningError):
        tuning.whole_periods(time, wave, 0.6, start=0.0, rearm=0.36)


def test_rising_edges_ignore_a_dip():
    time = np.linspace(0, 100e-9, 100001)
    wave = sine(time, 20e6, delay=25e-9)
    # a 100 mV dip just after each mid-supply crossing
    for edge in (25e-9, 75e-9):
        wave -= 0.1 * np.exp(-((time - edge - 0.3e-9) / 0.1e-9) ** 2)
    assert tuning.crossings(time, wave, 0.6).size == 4
    edges = tuning.rising_edges(time, wave, 0.6, rearm=0.36)
    assert edges == pytest.approx([25e-9, 75e-9], abs=1e-11)
    with pytest.raises(tuning.TuningError):
        tuning.rising_edges(time, wave, 0.6, rearm=0.7)


def test_drift_sign_and_size():
    time = np.linspace(0, 1e-6, 100001)
    ramp = 0.5 + 2e-3 * time / 1e-6
    edges = np.linspace(0, 1e-6, 11)
    assert tuning.drift(time, ramp, edges) == pytest.approx(1e-3, rel=1e-3)
    assert tuning.drift(time, ramp[::-1], edges) == pytest.approx(-1e-3, rel=1e-3)


def test_drift_ignores_ripple_over_whole_periods():
    time = np.linspace(0, 1e-6, 100001)
    # 15 mV of ripple at 7 periods in the window, no drift
    ripple = 0.45 + 15e-3 * np.sin(2 * np.pi * 7e6 * time)
    edges = np.arange(8) / 7e6
    assert tuning.drift(time, ripple, edges) == pytest.approx(0.0, abs=1e-6)


def test_drift_needs_edges_inside():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(tuning.TuningError):
        tuning.drift(time, np.zeros(11), [0.5e-6, 1.5e-6, 2e-6])
    with pytest.raises(tuning.TuningError):
        tuning.drift(time, np.zeros(11), [0.1e-6, 0.2e-6])


# tuning line

def test_linearity_of_a_bow():
    vin = np.linspace(0.5, 0.9, 9)
    straight = 100e6 * (vin - 0.5) / 0.4 + 20e6
    bow = 0.01 * 100e6 * ((vin - 0.7) / 0.2) ** 2
    line = tuning.linearity(vin, straight + bow)
    # nine samples of a parabola of 1% of span leave 7/12 of it after the best line
    assert line.deviation_pct == pytest.approx(7 / 12, rel=1e-6)
    assert line.fmin == pytest.approx(20e6 + 1e6)
    assert line.span == pytest.approx(100e6, rel=1e-9)
    assert tuning.linearity(vin, straight).deviation_pct == pytest.approx(0.0, abs=1e-9)


def test_linearity_order_does_not_matter():
    vin = np.linspace(0.5, 0.9, 9)
    frequency = 50e6 + 250e6 * (vin - 0.5) + 1e6 * np.sin(9 * vin)
    forward = tuning.linearity(vin, frequency)
    backward = tuning.linearity(vin[::-1], frequency[::-1])
    assert forward == backward


def test_linearity_of_a_step():
    vin = np.linspace(0.5, 0.9, 9)
    frequency = 20e6 + 250e6 * (vin - 0.5)
    frequency[4] = frequency[3]
    line = tuning.linearity(vin, frequency)
    assert line.deviation_pct > 5.0
    assert line.fmax == pytest.approx(120e6)


def test_locked():
    assert tuning.locked(31.25e6, 250e6)
    assert tuning.locked(93.75e6 * (1 + 5e-5), 250e6)
    assert not tuning.locked(31.3e6, 250e6)
    assert not tuning.locked(250e6 / 9, 250e6)
    with pytest.raises(tuning.TuningError):
        tuning.locked(-1.0, 250e6)


def test_linearity_rejects_falling_curve_and_bad_input():
    vin = np.linspace(0.5, 0.9, 9)
    with pytest.raises(tuning.TuningError):
        tuning.linearity(vin, 200e6 - 100e6 * vin)
    with pytest.raises(tuning.TuningError):
        tuning.linearity(vin[:5], np.arange(4.0))
    with pytest.raises(tuning.TuningError):
        tuning.linearity(vin, ["a"] * 9)


# decision phases

def test_ring_phase():
    edges = np.array([0.0, 10e-9, 20e-9])
    phase = tuning.ring_phase(edges, np.array([2.5e-9, 15e-9, 25e-9]))
    assert phase[:2] == pytest.approx([90.0, 180.0])
    assert np.isnan(phase[2])


def decisions_for(rising, falling, count=400, seed=1):
    generator = np.random.default_rng(seed)
    phase = generator.uniform(0, 360, count)
    width = (falling - rising) % 360
    return phase, (((phase - rising) % 360) < width).astype(float)


@pytest.mark.parametrize("rising, falling", [(30.0, 210.0), (200.0, 20.0), (350.0, 170.0)])
def test_transitions_found(rising, falling):
    phase, decision = decisions_for(rising, falling)
    found = tuning.transitions(phase, decision)
    assert found.rising_deg == pytest.approx(rising, abs=3.0)
    assert found.falling_deg == pytest.approx(falling, abs=3.0)
    assert found.mismatches == 0


def test_transitions_swapped_polarity():
    phase, decision = decisions_for(30.0, 210.0)
    found = tuning.transitions(phase, 1 - decision)
    assert found.rising_deg == pytest.approx(210.0, abs=3.0)
    assert found.falling_deg == pytest.approx(30.0, abs=3.0)


def test_transitions_count_mismatches():
    phase, decision = decisions_for(90.0, 270.0)
    decision[np.argmin(np.abs(phase - 180.0))] = 0.0
    found = tuning.transitions(phase, decision)
    assert found.mismatches == 1
    assert found.rising_deg == pytest.approx(90.0, abs=3.0)


def test_transitions_need_both_values():
    phase = np.linspace(0, 350, 36)
    with pytest.raises(tuning.TuningError):
        tuning.transitions(phase, np.ones(36))
    with pytest.raises(tuning.TuningError):
        tuning.transitions(phase, np.full(36, 0.5))


def test_grid_deviation():
    phases = 22.5 * np.arange(16) + 10.0
    phases[5] += 4.0
    grid = tuning.grid_deviation(phases[::-1])
    assert grid.deviation_deg == pytest.approx(2.0)
    assert grid.offset_deg == pytest.approx(12.0)

    wrapped = (22.5 * np.arange(16) + 355.0) % 360.0
    assert tuning.grid_deviation(wrapped).deviation_deg == pytest.approx(0.0, abs=1e-9)


def test_grid_deviation_needs_sixteen():
    with pytest.raises(tuning.TuningError):
        tuning.grid_deviation(22.5 * np.arange(15))


def test_crossing_levels():
    time = np.linspace(0, 100e-9, 100001)
    first = 0.6 + 0.6 * np.sin(2 * np.pi * 20e6 * time)
    second = 0.2 + 0.6 * np.sin(2 * np.pi * 20e6 * time + np.pi)
    levels = tuning.crossing_levels(time, first, second)
    # they cross where sin = -1/3, at a mean level of 0.4 V
    assert levels == pytest.approx(np.full(levels.size, 0.4), abs=1e-4)
    assert levels.size == 4
    with pytest.raises(tuning.TuningError):
        tuning.crossing_levels(time, first + 2.0, second)


# phases at which the comparator inputs cross

def eight_phases(time, frequency):
    return [sine(time, frequency, delay=k / (8 * frequency)) for k in range(8)]


def test_input_crossings_of_stage_and_summed_pairs():
    frequency = 40e6
    time = np.linspace(0, 200e-9, 400001)
    phases = eight_phases(time, frequency)
    edges = tuning.rising_edges(time, phases[0], 0.6, 0.36)
    stage = tuning.input_crossings(time, phases[0] - phases[4], edges)
    summed = tuning.input_crossings(time, phases[0] - phases[4] + phases[1] - phases[5], edges)
    # phi0 - phi4 is a sine of phase 0 and amplitude 1.2, so it rises through zero at 0 degrees
    assert stage.rising_deg == pytest.approx(0.0, abs=0.05) or stage.rising_deg == pytest.approx(360.0, abs=0.05)
    assert stage.falling_deg == pytest.approx(180.0, abs=0.05)
    # the summed pair lags by half a stage (22.5 degrees)
    assert summed.rising_deg == pytest.approx(22.5, abs=0.05)
    assert summed.falling_deg == pytest.approx(202.5, abs=0.05)


def test_input_crossings_sixteen_on_the_grid():
    frequency = 25e6
    time = np.linspace(0, 300e-9, 600001)
    phases = eight_phases(time, frequency)
    edges = tuning.rising_edges(time, phases[0], 0.6, 0.36)
    found = []
    for k in range(4):
        second = (k + 1) % 8, (k + 5) % 8
        for difference in (phases[k] - phases[k + 4],
                           phases[k] - phases[k + 4] + phases[second[0]] - phases[second[1]]):
            crossed = tuning.input_crossings(time, difference, edges)
            found += [crossed.rising_deg, crossed.falling_deg]
    assert tuning.grid_deviation(found).deviation_deg == pytest.approx(0.0, abs=0.05)


def test_input_crossings_see_a_late_pair():
    frequency = 25e6
    time = np.linspace(0, 300e-9, 600001)
    phases = eight_phases(time, frequency)
    edges = tuning.rising_edges(time, phases[0], 0.6, 0.36)
    # one pair weighted twice: the crossing moves towards that pair's own, earlier
    summed = tuning.input_crossings(time, 2 * (phases[0] - phases[4]) + phases[1] - phases[5], edges)
    expected = np.degrees(np.arctan2(np.sin(np.radians(45.0)), 2 + np.cos(np.radians(45.0))))
    assert summed.rising_deg == pytest.approx(expected, abs=0.05)
    assert expected < 22.5 - 5


def test_input_crossings_need_a_crossing():
    time = np.linspace(0, 100e-9, 1001)
    edges = np.array([10e-9, 50e-9, 90e-9])
    with pytest.raises(tuning.TuningError):
        tuning.input_crossings(time, np.full(time.size, 0.3), edges)
    with pytest.raises(tuning.TuningError):
        tuning.input_crossings(time, np.full(time.size - 1, 0.3), edges)


def test_crossing_slope_of_a_sine():
    frequency = 40e6
    time = np.linspace(0, 200e-9, 400001)
    phases = eight_phases(time, frequency)
    edges = tuning.rising_edges(time, phases[0], 0.6, 0.36)
    # 1.2 sin(theta) has 1.2 V per radian at zero, 20.9 mV per degree
    slope = tuning.crossing_slope(time, phases[0] - phases[4], edges)
    assert slope == pytest.approx(1.2 * np.pi / 180, rel=1e-3)
    # 1.2 sin(theta) + 0.3 sin(2 theta) falls through zero at 180 degrees at
    # 0.6 V per radian and rises at 1.8, so the gentler one is taken
    theta = 2 * np.pi * frequency * time
    skewed = 1.2 * np.sin(theta) + 0.3 * np.sin(2 * theta)
    assert tuning.crossing_slope(time, skewed, edges) == pytest.approx(0.6 * np.pi / 180, rel=1e-3)
    with pytest.raises(tuning.TuningError):
        tuning.crossing_slope(time, np.full(time.size, 0.2), edges)


# sampled decisions against the ring phase

def test_ideal_code_at_known_phases():
    # cmp0..3 rise at 0, 45, 90, 135 deg and cmp4..7 half a state later
    assert tuning.ideal_code([10.0])[:, 0] == pytest.approx([1, 0, 0, 0, 0, 0, 0, 0])
    assert tuning.ideal_code([30.0])[:, 0] == pytest.approx([1, 0, 0, 0, 1, 0, 0, 0])
    assert tuning.ideal_code([100.0])[:, 0] == pytest.approx([1, 1, 1, 0, 1, 1, 0, 0])
    assert tuning.ideal_code([200.0])[:, 0] == pytest.approx([0, 1, 1, 1, 1, 1, 1, 1])
    assert tuning.ideal_code([350.0])[:, 0] == pytest.approx([0, 0, 0, 0, 0, 0, 0, 0])


def test_ideal_code_steps_one_comparator_a_state():
    middles = 22.5 * np.arange(16) + 11.25
    code = tuning.ideal_code(middles)
    assert len({tuple(column) for column in code.T}) == 16
    changed = np.abs(np.diff(code, axis=1, append=code[:, :1])).sum(axis=0)
    assert np.all(changed == 1)
    # leaving the state that starts at 22.5 deg, cmp1 rises at 45 deg
    assert np.nonzero(code[:, 2] != code[:, 1])[0].tolist() == [1]


def test_transition_distance():
    distance = tuning.transition_distance([100.0, 355.0])
    assert distance[:, 0] == pytest.approx([80.0, 55.0, 10.0, 35.0, 77.5, 32.5, 12.5, 57.5])
    assert distance[0, 1] == pytest.approx(5.0)
    assert distance[7, 1] == pytest.approx(17.5)


def shifted_code(phase, comparator, late_deg):
    code = tuning.ideal_code(phase)
    code[comparator] = tuning.ideal_code(phase - late_deg)[comparator]
    return code


def test_decision_errors_of_a_late_comparator():
    phase = np.arange(0.0, 360.0, 0.5)
    assert tuning.decision_errors(phase, tuning.ideal_code(phase)).tolist() == [0] * 8
    # 22.5 deg late, cmp2 is wrong from 90 to 112.5 deg and from 270 to
    # 292.5 deg, and beyond half a state on 22 samples of each
    errors = tuning.decision_errors(phase, shifted_code(phase, 2, 22.5))
    assert errors.tolist() == [0, 0, 44, 0, 0, 0, 0, 0]
    # 22.5 deg early, cmp6 is wrong from 90 to 112.5 deg, which now holds
    # 90 deg itself, so 23 samples a side
    early = tuning.decision_errors(phase, shifted_code(phase, 6, -22.5))
    assert early.tolist() == [0, 0, 0, 0, 0, 0, 46, 0]
    # 10 deg late stays inside half a state
    assert tuning.decision_errors(phase, shifted_code(phase, 2, 10.0)).sum() == 0


def test_decision_errors_of_an_inverted_comparator():
    phase = np.arange(0.0, 360.0, 0.5)
    code = tuning.ideal_code(phase)
    code[5] = 1 - code[5]
    # all but the 45 samples within 11.25 deg of each of its two transitions
    assert tuning.decision_errors(phase, code).tolist() == [0, 0, 0, 0, 0, 630, 0, 0]


def test_decision_errors_margin_is_exclusive():
    phase = np.array([101.25, 101.5])
    code = shifted_code(phase, 2, 22.5)
    assert tuning.decision_errors(phase, code)[2] == 1
    assert tuning.decision_errors(phase, code, margin=5.0)[2] == 2


def test_decision_errors_garbled():
    phase = np.arange(0.0, 360.0, 45.0)
    code = tuning.ideal_code(phase)
    with pytest.raises(tuning.TuningError):
        tuning.decision_errors(phase, code[:7])
    with pytest.raises(tuning.TuningError):
        tuning.decision_errors(phase[:-1], code)
    with pytest.raises(tuning.TuningError):
        tuning.decision_errors(phase, 0.5 * code)
    phase[3] = np.nan
    with pytest.raises(tuning.TuningError):
        tuning.decision_errors(phase, code)


def test_capture_times():
    source = np.array([1.05e-9, 5.05e-9, 9.05e-9])
    sampling = np.array([5.2e-9, 9.2e-9])
    found = tuning.capture_times(source, sampling, 2e-9, 1e-9)
    assert found == pytest.approx([7.05e-9, 11.05e-9], abs=1e-15)
    with pytest.raises(tuning.TuningError):
        tuning.capture_times(source, [0.9e-9, 5.2e-9], 2e-9, 1e-9)
    with pytest.raises(tuning.TuningError):
        tuning.capture_times(source, [5.2e-9, 7.0e-9], 2e-9, 1e-9)


def test_missed_decisions():
    time = np.linspace(0, 8e-9, 801)
    window = (time % 4e-9 > 0.3e-9) & (time % 4e-9 < 2.0e-9)
    out_p = 1.2 * window * (time < 4e-9)
    out_n = 1.2 * window * (time > 4e-9) * (time < 6e-9)
    # decided high in the first clock, low in the second, neither side within the reset
    capture = [1.85e-9, 5.85e-9, 3.0e-9]
    assert tuning.missed_decisions(time, out_p, out_n, capture, 0.6) == 1
    assert tuning.missed_decisions(time, out_p, 0 * out_n, capture, 0.6) == 2
    assert tuning.missed_decisions(time, out_p, out_n, capture[:2], 0.6) == 0
    with pytest.raises(tuning.TuningError):
        tuning.missed_decisions(time, out_p, out_n, [9e-9], 0.6)
    with pytest.raises(tuning.TuningError):
        tuning.missed_decisions(time, out_p[:-1], out_n, capture, 0.6)


# phase spacing of the ring alone

def spaced_phases(time, frequency, late=0.0, which=3):
    """Eight sines each an eighth of a period behind the one before, one of them late by late seconds."""
    return [sine(time, frequency, delay=k / (8 * frequency) + (late if k == which else 0.0)) for k in range(8)]


def test_phase_delays_of_a_late_phase():
    frequency = 25e6
    time = np.linspace(0, 300e-9, 600001)
    phases = spaced_phases(time, frequency, late=1e-9)
    edges = tuning.whole_periods(time, phases[0], 0.6, 0.0, 0.36, skip=0, minimum=3).edges
    delays = tuning.phase_delays(time, phases, 0.6, 0.36, edges)
    # phi3 late by 1 ns: phi2 to phi3 takes 6 ns, phi3 to phi4 4 ns, the rest 5 ns
    assert delays == pytest.approx([5e-9, 5e-9, 6e-9, 4e-9, 5e-9, 5e-9, 5e-9, 5e-9], abs=2e-12)
    assert delays.sum() == pytest.approx(1 / frequency, rel=1e-6)
    assert tuning.spread_pct(delays) == pytest.approx(40.0, rel=1e-3)

    even = tuning.phase_delays(time, spaced_phases(time, frequency), 0.6, 0.36, edges)
    assert tuning.spread_pct(even) == pytest.approx(0.0, abs=1e-3)


def test_phase_delays_need_phases_in_order():
    frequency = 25e6
    time = np.linspace(0, 300e-9, 60001)
    phases = spaced_phases(time, frequency)
    edges = tuning.whole_periods(time, phases[0], 0.6, 0.0, 0.36, skip=0, minimum=3).edges
    swapped = phases[:1] + [phases[2], phases[1]] + phases[3:]
    with pytest.raises(tuning.TuningError):
        tuning.phase_delays(time, swapped, 0.6, 0.36, edges)
    # a phase that never moves, as from a missing node
    stuck = phases[:5] + [np.full(time.size, 0.1)] + phases[6:]
    with pytest.raises(tuning.TuningError):
        tuning.phase_delays(time, stuck, 0.6, 0.36, edges)
    garbled = [wave.copy() for wave in phases]
    garbled[4][100] = np.nan
    with pytest.raises(tuning.TuningError):
        tuning.phase_delays(time, garbled, 0.6, 0.36, edges)
    with pytest.raises(tuning.TuningError):
        tuning.phase_delays(time, phases[:1], 0.6, 0.36, edges)


def test_spread_pct():
    assert tuning.spread_pct([4.0, 5.0, 6.0]) == pytest.approx(40.0)
    assert tuning.spread_pct([6.0, 4.0, 5.0]) == pytest.approx(40.0)
    for bad in ([5.0], [5.0, 0.0], [5.0, -1.0], [5.0, np.nan]):
        with pytest.raises(tuning.TuningError):
            tuning.spread_pct(bad)


def test_worst_in_either_order():
    assert tuning.worst([1.0, 3.0, 2.0]) == (1, 3.0)
    assert tuning.worst([3.0, 1.0]) == (0, 3.0)
    assert tuning.worst([1.0, 3.0]) == (1, 3.0)
    for bad in ([], [1.0, np.nan]):
        with pytest.raises(tuning.TuningError):
            tuning.worst(bad)


def test_comparator_inputs_cross_on_the_grid():
    frequency = 25e6
    time = np.linspace(0, 300e-9, 600001)
    phases = eight_phases(time, frequency)
    edges = tuning.rising_edges(time, phases[0], 0.6, 0.36)
    inputs = tuning.comparator_inputs(phases)
    assert len(inputs) == 8
    for comparator, difference in enumerate(inputs):
        crossed = tuning.input_crossings(time, difference, edges)
        expected = 45.0 * (comparator % 4) + (22.5 if comparator >= 4 else 0.0)
        assert (crossed.rising_deg - expected + 180.0) % 360.0 - 180.0 == pytest.approx(0.0, abs=0.05)
        assert crossed.falling_deg == pytest.approx(expected + 180.0, abs=0.05)


def test_comparator_inputs_need_eight_equal_phases():
    time = np.linspace(0, 100e-9, 1001)
    phases = eight_phases(time, 25e6)
    with pytest.raises(tuning.TuningError):
        tuning.comparator_inputs(phases[:7])
    with pytest.raises(tuning.TuningError):
        tuning.comparator_inputs(phases[:7] + [phases[7][:-1]])
