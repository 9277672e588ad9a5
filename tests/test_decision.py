import math

import numpy as np
import pytest

from ikaringmod.decision import (
    DecisionError,
    cleared_errors,
    crossings,
    judge,
    mean_power,
    passing_range,
    sampling_edges,
)

VDD = 1.2
NS = 1e-9
PERIOD = 4 * NS


def ramp(time, start, stop, low, high):
    """low before start, high after stop, straight between."""
    return low + (high - low) * np.clip((time - start) / (stop - start), 0, 1)


def clock(time, delay=1 * NS, edge=0.1 * NS, high=1.9 * NS):
    phase = np.mod(time - delay, PERIOD)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - edge - high) / edge, 0, 1))


TIME = np.linspace(0, 20 * NS, 20001)


# crossings

def test_crossings_of_a_ramp():
    wave = ramp(TIME, 2 * NS, 3 * NS, 0, VDD)
    assert crossings(TIME, wave, 0.3 * VDD) == pytest.approx([2.3 * NS], abs=1e-14)
    assert crossings(TIME, wave, 0.3 * VDD, rising=False).size == 0


def test_crossings_keep_direction():
    wave = ramp(TIME, 2 * NS, 3 * NS, 0, VDD) - ramp(TIME, 6 * NS, 8 * NS, 0, VDD)
    assert crossings(TIME, wave, 0.5 * VDD) == pytest.approx([2.5 * NS, 7 * NS], abs=1e-14)
    assert crossings(TIME, wave, 0.5 * VDD, rising=False) == pytest.approx([7 * NS], abs=1e-14)


def test_crossings_reject_garbled_input():
    with pytest.raises(DecisionError):
        crossings(TIME, np.full(TIME.size, np.nan), 0.6)
    with pytest.raises(DecisionError):
        crossings(TIME[::-1], TIME, 0.6)
    with pytest.raises(DecisionError):
        crossings(TIME, TIME[:-1], 0.6)
    with pytest.raises(DecisionError):
        crossings(["a", "b"], [0, 1], 0.5)


# sampling edges

def test_sampling_edges_are_rising_and_enabled():
    enable = ramp(TIME, 7.1 * NS, 7.2 * NS, 0, VDD)
    edges = sampling_edges(TIME, clock(TIME), enable, VDD)
    # rising edges at 1.05 + 4k ns, enabled from the third one
    assert edges == pytest.approx([9.05 * NS, 13.05 * NS, 17.05 * NS], abs=1e-13)


def test_sampling_edges_need_a_clock():
    with pytest.raises(DecisionError):
        sampling_edges(TIME, np.zeros(TIME.size), np.full(TIME.size, VDD), VDD)
    with pytest.raises(DecisionError):
        sampling_edges(TIME, clock(TIME), np.full(TIME.size, VDD), float("nan"))


# judge

EDGES = np.array([1.05, 5.05, 9.05, 13.05]) * NS
CAPTURE = 2 * NS


def program(signs):
    """Applied difference of +-1 mV, each sign from 0.3 ns after the previous capture."""
    difference = np.full(TIME.size, signs[0] * 1e-3)
    for edge, sign in zip(EDGES[1:], signs[1:]):
        difference[TIME >= edge - 1.7 * NS] = sign * 1e-3
    return difference


def test_judge_reads_decision_times_and_levels():
    # q rises 0.7 ns after the first edge, falls 0.5 ns after the second,
    # holds through the third and rises 1.2 ns after the fourth
    q = (ramp(TIME, 1.70 * NS, 1.80 * NS, 0, VDD) - ramp(TIME, 5.50 * NS, 5.60 * NS, 0, VDD)
         + ramp(TIME, 14.20 * NS, 14.30 * NS, 0, VDD))
    level = np.where(TIME < 8 * NS, 0.3, 0.9)
    cases = judge(TIME, q, program([1, -1, -1, 1]), level, EDGES, VDD, CAPTURE)
    assert [case.expected for case in cases] == [1, -1, -1, 1]
    assert all(case.correct for case in cases)
    assert [case.decide for case in cases[:2]] == pytest.approx([0.70 * NS, 0.50 * NS], abs=1e-13)
    assert cases[2].decide is None
    assert cases[3].decide == pytest.approx(1.20 * NS, abs=1e-13)
    assert [case.level for case in cases] == pytest.approx([0.3, 0.3, 0.9, 0.9])


def test_judge_finds_wrong_late_and_glitching_decisions():
    # wrong sign at the first edge, late at the second, a glitch at the third,
    # undecided (mid-supply) at the fourth
    q = (ramp(TIME, 1.70 * NS, 1.80 * NS, 0, VDD) - ramp(TIME, 7.10 * NS, 7.20 * NS, 0, VDD)
         + ramp(TIME, 9.50 * NS, 9.60 * NS, 0, VDD) - ramp(TIME, 9.80 * NS, 9.90 * NS, 0, VDD)
         + ramp(TIME, 13.50 * NS, 13.60 * NS, 0, 0.5 * VDD))
    cases = judge(TIME, q, program([-1, -1, -1, 1]), np.full(TIME.size, 0.6), EDGES, VDD, CAPTURE)
    assert [case.correct for case in cases] == [False, False, False, False]
    # the late fall lies after capture, so no decision time is read for it
    assert cases[1].decide is None
    assert cases[2].decide == pytest.approx(0.8 * NS, abs=1e-13)


def test_judge_rejects_missing_cases():
    q = np.zeros(TIME.size)
    with pytest.raises(DecisionError, match="no test case"):
        judge(TIME, q, np.zeros(TIME.size), np.zeros(TIME.size), EDGES, VDD, CAPTURE)
    with pytest.raises(DecisionError, match="outside"):
        judge(TIME, q, program([1, 1, 1, 1]), q, EDGES + 6 * NS, VDD, CAPTURE)
    with pytest.raises(DecisionError):
        judge(TIME, q[:-5], program([1, 1, 1, 1]), q, EDGES, VDD, CAPTURE)
    with pytest.raises(DecisionError):
        judge(TIME, q, program([1, 1, 1, 1]), q, [], VDD, CAPTURE)


# cleared state

def test_cleared_errors_count_outputs_that_stay_high():
    enable = VDD - ramp(TIME, 5.0 * NS, 5.1 * NS, 0, VDD) + ramp(TIME, 12.0 * NS, 12.1 * NS, 0, VDD)
    cleared = VDD - ramp(TIME, 5.2 * NS, 5.3 * NS, 0, VDD)
    stuck = np.full(TIME.size, VDD)
    late = VDD - ramp(TIME, 7.0 * NS, 7.1 * NS, 0, VDD)
    assert cleared_errors(TIME, [cleared], enable, VDD, 0.5 * NS) == 0
    assert cleared_errors(TIME, [cleared, stuck, late], enable, VDD, 0.5 * NS) == 2


def test_cleared_errors_include_the_start():
    enable = ramp(TIME, 3.0 * NS, 3.1 * NS, 0, VDD)
    high_at_start = VDD - ramp(TIME, 1.0 * NS, 1.1 * NS, 0, VDD)
    assert cleared_errors(TIME, [high_at_start], enable, VDD, 0.5 * NS) == 1
    assert cleared_errors(TIME, [np.zeros(TIME.size)], enable, VDD, 0.5 * NS) == 0


def test_cleared_errors_need_a_cleared_interval():
    with pytest.raises(DecisionError, match="never low"):
        cleared_errors(TIME, [np.zeros(TIME.size)], np.full(TIME.size, VDD), VDD, 0.5 * NS)
    with pytest.raises(DecisionError):
        cleared_errors(TIME, [], np.zeros(TIME.size), VDD, 0.5 * NS)


# passing range

def test_passing_range_stops_at_the_nearest_failures():
    levels = np.array([0.1, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9, 1.0, 1.1])
    passed = np.array([True, False, True, True, True, True, True, False, True])
    assert passing_range(levels, passed, 0.6) == pytest.approx((0.3, 0.9))
    order = np.array([8, 3, 0, 6, 1, 5, 2, 7, 4])
    assert passing_range(levels[order], passed[order], 0.6) == pytest.approx((0.3, 0.9))


def test_passing_range_takes_the_worst_case_of_a_level():
    levels = np.array([0.3, 0.3, 0.6, 0.9, 0.9])
    assert passing_range(levels, [True, False, True, True, True], 0.6) == pytest.approx((0.6, 0.9))
    assert passing_range(levels, [False, True, True, True, True], 0.6) == pytest.approx((0.6, 0.9))
    assert passing_range(levels, [True, True, True, True, True], 0.6) == pytest.approx((0.3, 0.9))


def test_passing_range_is_none_when_the_centre_fails():
    assert passing_range([0.3, 0.6, 0.9], [True, False, True], 0.6) is None
    with pytest.raises(DecisionError):
        passing_range([0.3, 0.6], [True], 0.6)


# power

def test_mean_power_of_two_supplies():
    current = np.where(TIME < 10 * NS, -10e-6, -30e-6)
    assert mean_power(TIME, [current], VDD, 0, 10 * NS) == pytest.approx(12e-6, rel=1e-3)
    assert mean_power(TIME, [current], VDD, 10 * NS, 20 * NS) == pytest.approx(36e-6, rel=1e-3)
    both = mean_power(TIME, [current, np.full(TIME.size, -5e-6)], VDD, 0, 20 * NS)
    assert both == pytest.approx(VDD * 25e-6, rel=1e-3)


def test_mean_power_rejects_bad_windows():
    current = np.full(TIME.size, -1e-6)
    with pytest.raises(DecisionError):
        mean_power(TIME, [current], VDD, 10 * NS, 30 * NS)
    with pytest.raises(DecisionError):
        mean_power(TIME, [current], VDD, 5 * NS, 5 * NS)
    with pytest.raises(DecisionError):
        mean_power(TIME, [current], -1.0, 0, 10 * NS)
    assert math.isfinite(mean_power(TIME, [current], VDD, 0, 10 * NS))
