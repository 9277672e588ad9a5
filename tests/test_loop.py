import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ikaringmod.loop import double_injection, low_frequency_gain_db, settling_time
from ikaringmod.measure import MeasureError, phase_margin
from ikaringmod.waves import read_wrdata

FREQUENCY = np.logspace(3, 9, 241)


def injections(y11, y12, y21, y22):
    """What the two runs read at a break described by its admittance matrix.

    Currents flow from the break into the return side (a) and the driven
    side (b): [i_a, i_b] = Y [v_a, v_b].
    """
    # series voltage source of 1 V from a to b, one current through it
    v_driven = 1.0 / (1.0 + (y12 + y22) / (y11 + y21))
    v_return = v_driven - 1.0
    # shunt current of 1 A into the joined break
    joined = 1.0 / (y11 + y12 + y21 + y22)
    i_return = (y11 + y12) * joined
    i_driven = (y21 + y22) * joined
    return v_driven, v_return, i_driven, i_return


def transconductance_loop(transconductance=1e-3):
    """Inverting transconductor into 100 kohm || 1 pF, fed back through 50 kohm
    into 50 kohm || 0.5 pF. T(0) = 25."""
    s = 2j * np.pi * FREQUENCY
    load = 1 / 100e3 + s * 1e-12
    lower = 1 / (1 / 50e3 + s * 0.5e-12)
    driven = 1 / (50e3 + lower)
    true_gain = transconductance / (load + driven) * lower / (50e3 + lower)
    # the transconductor senses the tap of the divider, seen from b
    forward = transconductance * lower / (50e3 + lower)
    return (load, forward, np.zeros_like(s), driven), true_gain


# double injection

def test_double_injection_gives_the_loop_gain():
    matrix, true_gain = transconductance_loop()
    gain = double_injection(FREQUENCY, *injections(*matrix))
    assert np.allclose(gain, true_gain, rtol=1e-9, atol=0)
    # 25 at DC for negative feedback, not -25 or 12.5
    assert gain[0].real == pytest.approx(25.0, rel=1e-4)


def test_double_injection_phase_margin_of_a_known_loop():
    # worked by hand from the poles at 3.2 and 12.7 MHz and the divider
    matrix, _ = transconductance_loop()
    margin = phase_margin(FREQUENCY, double_injection(FREQUENCY, *injections(*matrix)))
    assert margin.margin_deg == pytest.approx(31.342, abs=0.01)
    assert margin.unity_frequency == pytest.approx(30.098e6, rel=1e-3)


def test_double_injection_loading_side_does_not_matter():
    # most of the shunt load moved from the return side to the driven side
    matrix, true_gain = transconductance_loop()
    load, forward, reverse, driven = matrix
    moved = (0.1 * load, forward, reverse, driven + 0.9 * load)
    assert np.allclose(double_injection(FREQUENCY, *injections(*moved)), true_gain, rtol=1e-9)


def test_double_injection_positive_feedback_is_negative():
    matrix, true_gain = transconductance_loop(transconductance=-1e-3)
    gain = double_injection(FREQUENCY, *injections(*matrix))
    assert gain[0].real == pytest.approx(-25.0, rel=1e-4)
    assert np.allclose(gain, true_gain, rtol=1e-9)


def test_double_injection_swapped_sides_are_not_the_loop_gain():
    matrix, true_gain = transconductance_loop()
    v_driven, v_return, i_driven, i_return = injections(*matrix)
    swapped = double_injection(FREQUENCY, v_return, v_driven, i_return, i_driven)
    assert not np.allclose(swapped, true_gain, rtol=1e-3)


@pytest.mark.parametrize("change", [
    lambda args: (args[0], np.concatenate(([np.nan], args[1][1:])), *args[2:]),
    lambda args: (args[0], args[1][:-1], *args[2:]),
    lambda args: (args[0][::-1], *args[1:]),
    lambda args: (args[0], ["a"] * len(args[0]), *args[2:]),
    lambda args: (args[0], np.zeros(len(args[0])), *args[2:]),
    lambda args: (-args[0], *args[1:]),
])
def test_double_injection_rejects_garbled_input(change):
    matrix, _ = transconductance_loop()
    args = (FREQUENCY, *injections(*matrix))
    with pytest.raises(MeasureError):
        double_injection(*change(args))


def test_low_frequency_gain_db():
    gain = 100.0 / (1 + 1j * FREQUENCY / 1e6)
    assert low_frequency_gain_db(FREQUENCY, gain) == pytest.approx(40.0, abs=1e-4)
    with pytest.raises(MeasureError):
        low_frequency_gain_db(FREQUENCY[::-1], gain)
    with pytest.raises(MeasureError):
        low_frequency_gain_db(FREQUENCY, gain[:-1])


# settling time

def uneven_time(stop, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.05e-9, 0.5e-9, int(2 * stop / 0.05e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_settling_time_first_order():
    time = uneven_time(2e-6, seed=1)
    start, tau = 1e-6, 20e-9
    wave = np.where(time < start, 0.0, 5e-6 * (1 - np.exp(-(time - start) / tau)))
    assert settling_time(time, wave, 5e-6, 0.05, start) == pytest.approx(tau * math.log(20), rel=1e-3)
    # a looser band settles sooner, as ln(1 / tolerance)
    assert settling_time(time, wave, 5e-6, 0.1, start) == pytest.approx(tau * math.log(10), rel=1e-3)


def test_settling_time_from_above():
    time = uneven_time(1e-6, seed=2)
    wave = 4e-6 * (1 + 3 * np.exp(-time / 10e-9))
    assert settling_time(time, wave, 4e-6, 0.05, 0.0) == pytest.approx(10e-9 * math.log(60), rel=1e-3)


@pytest.mark.parametrize("early, late", [(0.5, 0.1), (0.1, 0.5)])
def test_settling_time_takes_the_last_excursion(early, late):
    time = np.linspace(0, 1e-6, 100001)
    wave = np.ones_like(time)
    wave[(time > 100e-9) & (time < 150e-9)] += early
    wave[(time > 300e-9) & (time < 320e-9)] -= late
    assert settling_time(time, wave, 1.0, 0.05, 0.0) == pytest.approx(320e-9, abs=2e-11)


def test_settling_time_already_settled():
    time = np.linspace(0, 1e-6, 101)
    assert settling_time(time, np.full(101, 1.01), 1.0, 0.05, 0.0) == 0.0


def test_settling_time_never_settles():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settling_time(time, np.linspace(0, 0.9, 101), 1.0, 0.05, 0.0)


@pytest.mark.parametrize("time, wave, final, tolerance, start", [
    (np.linspace(0, 1, 11), np.ones(11), 0.0, 0.05, 0.0),
    (np.linspace(0, 1, 11), np.ones(11), 1.0, 0.0, 0.0),
    (np.linspace(0, 1, 11), np.ones(11), 1.0, 1.5, 0.0),
    (np.linspace(0, 1, 11), np.ones(11), 1.0, 0.05, 2.0),
    (np.linspace(0, 1, 11), np.ones(11), 1.0, 0.05, float("nan")),
    (np.linspace(0, 1, 11), np.ones(10), 1.0, 0.05, 0.0),
    (np.linspace(1, 0, 11), np.ones(11), 1.0, 0.05, 0.0),
    (np.linspace(0, 1, 11), np.full(11, np.nan), 1.0, 0.05, 0.0),
    (np.linspace(0, 1, 11), np.ones(11), "one", 0.05, 0.0),
])
def test_settling_time_rejects_garbled_input(time, wave, final, tolerance, start):
    with pytest.raises(MeasureError):
        settling_time(time, wave, final, tolerance, start)


# the bench's own break, around a loop worked by hand

HAND_LOOP = """hand loop around the cg_loop break
gamp vtp 0 tap 0 1m
rload vtp 0 100k
cload vtp 0 1p
r2 feedback tap 50k
r1 tap 0 50k
ctap tap 0 0.5p
{injection}
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
wrdata voltage.txt v(driven) v(vtp)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 1g
wrdata current.txt i(vinj) i(vsense)
.endc
.end
"""


def test_bench_break_reads_the_hand_loop(tmp_path):
    bench = Path(__file__).resolve().parents[1] / "bench" / "cg_loop.sp"
    injection = [line for line in bench.read_text().splitlines()
                 if line.split()[:1] in (["vinj"], ["iinj"], ["vsense"])]
    assert len(injection) == 3, "cg_loop.sp must hold vinj, iinj and vsense"
    deck = tmp_path / "hand.sp"
    deck.write_text(HAND_LOOP.format(injection="\n".join(injection)))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    voltage = read_wrdata(tmp_path / "voltage.txt", complex_data=True)
    current = read_wrdata(tmp_path / "current.txt", complex_data=True)
    frequency = voltage["frequency"]
    gain = double_injection(frequency, voltage["v(driven)"], voltage["v(vtp)"],
                            current["i(vsense)"], current["i(vinj)"])
    margin = phase_margin(frequency, gain)
    assert gain[0].real == pytest.approx(25.0, rel=1e-3)
    assert margin.margin_deg == pytest.approx(31.342, abs=0.01)
    assert margin.unity_frequency == pytest.approx(30.098e6, rel=1e-3)
