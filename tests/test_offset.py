import numpy as np
import pytest

from ikaringmod.offset import (
    OffsetError,
    decision_variable,
    fine_edges,
    settle,
    undecided,
    worst_and_rms,
)

VDD = 1.08
NS = 1e-9
PERIOD = 4 * NS
STEP = 0.125e-3
TIME = np.linspace(0, 80 * NS, 80001)


def clock(time, delay=1 * NS, edge=0.1 * NS, high=1.9 * NS):
    phase = np.mod(time - delay, PERIOD)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - edge - high) / edge, 0, 1))


def schedule(time, changes):
    """Step held at each value from its time on, zero before the first."""
    step = np.zeros_like(time)
    for start, value in changes:
        step[time >= start] = value
    return step


def loop(threshold, start=0.0, clocks=20, step=STEP, decide=1 * NS):
    """Tracking loop round an ideal comparator: the input ramps by one step a clock against the decision.

    Returns time, the input, q and the sampling edges (1 ns, 5 ns, ...).
    """
    edges = 1 * NS + PERIOD * np.arange(clocks)
    value = start
    inputs, highs = [], []
    for _ in edges:
        inputs.append(value)
        highs.append(value > threshold)
        value += -step if highs[-1] else step
    # the input ramps between edges, q switches decide after each edge
    variable = np.interp(TIME, edges, inputs)
    q = np.zeros_like(TIME)
    for edge, high in zip(edges, highs):
        q[TIME >= edge + decide] = VDD if high else 0.0
    return TIME, variable, q, edges


# decision variable

def test_summed_difference_of_two_pairs_apart():
    d = np.linspace(-0.05, 0.05, 11)
    first = (0.525 + d / 4, 0.525 - d / 4)
    second = (0.375 + d / 4, 0.375 - d / 4)
    assert decision_variable([first, second]) == pytest.approx(d, abs=1e-15)
    assert decision_variable([first[::-1], second[::-1]]) == pytest.approx(-d, abs=1e-15)
    assert decision_variable([first]) == pytest.approx(d / 2, abs=1e-15)


def test_summed_difference_adds_unequal_pairs():
    first = (np.array([0.6, 0.6]), np.array([0.5, 0.55]))
    second = (np.array([0.4, 0.4]), np.array([0.42, 0.4]))
    assert decision_variable([first, second]) == pytest.approx([0.08, 0.05], abs=1e-15)


def test_decision_variable_rejects_garbled_pairs():
    good = (np.ones(4), np.zeros(4))
    with pytest.raises(OffsetError):
        decision_variable([])
    with pytest.raises(OffsetError):
        decision_variable([good, (np.ones(3), np.zeros(3))])
    with pytest.raises(OffsetError):
        decision_variable([(np.ones(4), np.zeros(3))])
    with pytest.raises(OffsetError):
        decision_variable([(np.ones(4), np.full(4, np.nan))])
    with pytest.raises(OffsetError):
        decision_variable([(np.ones(4),)])
    with pytest.raises(OffsetError):
        decision_variable([("a", "b")])


# worst and rms

@pytest.mark.parametrize("offsets", [[0.010, -0.030, 0.020], [0.020, -0.030, 0.010], [-0.030, 0.010, 0.020]])
def test_worst_is_the_largest_magnitude_in_any_order(offsets):
    worst, rms = worst_and_rms(offsets)
    assert worst == pytest.approx(0.030)
    assert rms == pytest.approx(np.sqrt((0.01 ** 2 + 0.03 ** 2 + 0.02 ** 2) / 3))


def test_worst_and_rms_reject_garbled_input():
    with pytest.raises(OffsetError):
        worst_and_rms([])
    with pytest.raises(OffsetError):
        worst_and_rms([0.01, np.nan])
    with pytest.raises(OffsetError):
        worst_and_rms(["x"])


# fine edges

def test_fine_edges_are_those_at_the_last_step():
    step = schedule(TIME, [(3 * NS, 8), (31 * NS, 0.25), (51 * NS, 0.125)])
    edges = fine_edges(TIME, clock(TIME), step, VDD)
    assert edges == pytest.approx(1.05 * NS + PERIOD * np.arange(13, 20), abs=1e-13)


def test_fine_edges_fail_on_a_schedule_that_rises_again():
    step = schedule(TIME, [(3 * NS, 8), (31 * NS, 0.125), (51 * NS, 0.25), (71 * NS, 0.125)])
    with pytest.raises(OffsetError, match="leaves"):
        fine_edges(TIME, clock(TIME), step, VDD)


def test_fine_edges_reject_garbled_input():
    step = schedule(TIME, [(3 * NS, 8), (51 * NS, 0.125)])
    with pytest.raises(OffsetError):
        fine_edges(TIME, clock(TIME), np.zeros_like(TIME), VDD)
    with pytest.raises(OffsetError):
        fine_edges(TIME, clock(TIME)[:-1], step, VDD)
    with pytest.raises(OffsetError):
        fine_edges(TIME[::-1], clock(TIME), step, VDD)
    with pytest.raises(OffsetError):
        fine_edges(TIME, np.full(TIME.size, np.nan), step, VDD)
    with pytest.raises(OffsetError):
        fine_edges(TIME, clock(TIME), step, 0)


# settle

@pytest.mark.parametrize("threshold", [12.3e-3, -12.3e-3, 66.0e-3])
def test_settle_finds_the_threshold_of_either_sign(threshold):
    start = threshold + 0.3e-3
    time, variable, q, edges = loop(threshold, start=start)
    settled = settle(time, variable, q, edges[8:], VDD, STEP)
    assert settled.offset == pytest.approx(threshold, abs=STEP)
    assert settled.low <= threshold <= settled.high
    assert settled.clocks == 12


def test_settle_reads_the_variable_it_is_given():
    time, variable, q, edges = loop(20e-3, start=20.2e-3)
    whole = settle(time, variable, q, edges[8:], VDD, STEP).offset
    half = settle(time, variable / 2, q, edges[8:], VDD, STEP / 2).offset
    assert half == pytest.approx(whole / 2, abs=1e-12)


def test_settle_fails_when_the_loop_has_not_reached_the_threshold():
    time, variable, q, edges = loop(10e-3, start=0.0)
    with pytest.raises(OffsetError, match="decided low"):
        settle(time, variable, q, edges[8:], VDD, STEP)
    time, variable, q, edges = loop(-10e-3, start=0.0)
    with pytest.raises(OffsetError, match="decided high"):
        settle(time, variable, q, edges[8:], VDD, STEP)


def test_settle_fails_on_a_loop_still_walking_in():
    # reaches the threshold half way through the fine edges
    time, variable, q, edges = loop(1e-3, start=0.0, step=STEP)
    with pytest.raises(OffsetError, match="swings"):
        settle(time, variable, q, edges[2:], VDD, STEP)


def test_settle_accepts_exactly_the_largest_swing():
    # inputs 0, 0.125, ... 0.625 mV, then back and forth
    time, variable, q, edges = loop(0.55e-3, start=0.0)
    settled = settle(time, variable, q, edges[1:8], VDD, STEP)
    assert settled.high - settled.low == pytest.approx(4 * STEP)
    with pytest.raises(OffsetError, match="swings"):
        settle(time, variable, q, edges[0:8], VDD, STEP)


def test_settle_rejects_garbled_input():
    time, variable, q, edges = loop(5e-3, start=5.2e-3)
    with pytest.raises(OffsetError):
        settle(time, variable, q, edges[-2:], VDD, STEP)
    with pytest.raises(OffsetError):
        settle(time, variable, q, np.append(edges, 100 * NS), VDD, STEP)
    with pytest.raises(OffsetError):
        settle(time, variable[:-1], q, edges, VDD, STEP)
    with pytest.raises(OffsetError):
        settle(time, np.full(time.size, np.nan), q, edges, VDD, STEP)
    with pytest.raises(OffsetError):
        settle(time, variable, q, edges, VDD, 0)
    with pytest.raises(OffsetError):
        settle(time, variable, q, edges, "1.2V", STEP)


# undecided

def latch(time, decisions, late=()):
    """Latch outputs that decide for 1.5 ns after each edge at 1, 5, ... ns, and stay balanced on late ones."""
    out_p = np.zeros_like(time)
    out_n = np.zeros_like(time)
    for number, decision in enumerate(decisions):
        edge = 1 * NS + PERIOD * number
        inside = (time >= edge + 0.3 * NS) & (time < edge + 1.8 * NS)
        if number in late:
            out_p[inside] = out_n[inside] = 0.55
        elif decision:
            out_p[inside] = VDD
        else:
            out_n[inside] = VDD
    return out_p, out_n


STROBES = 1 * NS + PERIOD * np.arange(6) + 1.7 * NS


def test_undecided_counts_balanced_latches():
    out_p, out_n = latch(TIME, [1, 0, 1, 1, 0, 0], late=(2, 4))
    assert undecided(TIME, out_p, out_n, STROBES, VDD) == pytest.approx(STROBES[[2, 4]])
    out_p, out_n = latch(TIME, [1, 0, 1, 1, 0, 0])
    assert undecided(TIME, out_p, out_n, STROBES, VDD).size == 0


def test_undecided_counts_both_outputs_high_or_low():
    out_p, out_n = latch(TIME, [1, 0, 1, 1, 0, 0])
    both = out_p + out_n
    assert undecided(TIME, both, both, STROBES, VDD).size == 6
    assert undecided(TIME, np.zeros_like(TIME), np.zeros_like(TIME), STROBES, VDD).size == 6


def test_undecided_misses_nothing_read_too_late():
    out_p, out_n = latch(TIME, [1, 0, 1, 1, 0, 0])
    assert undecided(TIME, out_p, out_n, STROBES + 0.2 * NS, VDD).size == 6


def test_undecided_rejects_garbled_input():
    out_p, out_n = latch(TIME, [1, 0])
    with pytest.raises(OffsetError):
        undecided(TIME, out_p, out_n, [], VDD)
    with pytest.raises(OffsetError):
        undecided(TIME, out_p, out_n, [90 * NS], VDD)
    with pytest.raises(OffsetError):
        undecided(TIME, out_p, out_n[:-1], STROBES, VDD)
    with pytest.raises(OffsetError):
        undecided(TIME, out_p, out_n, [np.nan], VDD)
    with pytest.raises(OffsetError):
        undecided(TIME, out_p, out_n, STROBES, -1.0)
