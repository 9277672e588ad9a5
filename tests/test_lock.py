import io
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import lock  # noqa: E402

LOCK = 125e6
SLOPE = 260e6
CENTRE = 0.8012
HALF = 0.65e6  # a 5 mV zone at 260 MHz/V


def sweep(offsets_mv, half=HALF):
    vin = CENTRE + np.array(offsets_mv) * 1e-3
    return vin, lock.adler(vin, LOCK, CENTRE, SLOPE, half)


def test_adler_locks_inside_and_beats_outside():
    vin, frequency = sweep([-4, -2, 0, 2, 4])
    assert frequency[1] == LOCK and frequency[2] == LOCK and frequency[3] == LOCK
    # at 4 mV the detuning is 1.04 MHz and the beat sqrt(1.04^2 - 0.65^2) MHz
    assert frequency[4] - LOCK == pytest.approx(np.sqrt(1.04e6 ** 2 - HALF ** 2), rel=1e-9)
    assert frequency[0] - LOCK == pytest.approx(-(frequency[4] - LOCK), rel=1e-9)


def test_fit_recovers_the_zone():
    vin, frequency = sweep([-12, -8, -5, -3.5, 3.5, 5, 8, 12])
    zone = lock.fit(vin, frequency)
    assert zone.lock_hz == LOCK
    assert zone.width_v == pytest.approx(5e-3, rel=1e-3)
    assert zone.width_pct == pytest.approx(1.25, rel=1e-3)
    assert zone.centre_v == pytest.approx(CENTRE, abs=1e-6)
    assert zone.slope_hz_per_v == pytest.approx(SLOPE, rel=1e-3)


def test_fit_tells_a_narrow_zone_from_a_wide_one():
    vin, frequency = sweep([-3, -2, -1, -0.5, 0.5, 1, 2, 3], half=0.026e6)
    narrow = lock.fit(vin, frequency)
    assert narrow.width_v == pytest.approx(0.2e-3, rel=0.02)
    vin, frequency = sweep([-3, -2, -1, -0.5, 0.5, 1, 2, 3], half=0.052e6)
    assert lock.fit(vin, frequency).width_v == pytest.approx(2 * narrow.width_v, rel=0.02)


def test_fit_takes_points_in_any_order_with_locked_ones_among_them():
    vin, frequency = sweep([-10, -6, -4, -1, 0, 1, 4, 6, 10])
    order = np.array([4, 0, 8, 2, 6, 1, 7, 3, 5])
    zone = lock.fit(vin[order], frequency[order])
    assert zone.width_v == pytest.approx(5e-3, rel=1e-3)


def test_fit_needs_both_sides_and_clean_input():
    vin, frequency = sweep([1, 3, 5, 8, 12])
    with pytest.raises(lock.LockError):
        lock.fit(vin, frequency)
    vin, frequency = sweep([-8, -5, 5, 8])
    frequency[1] = np.nan
    with pytest.raises(lock.LockError):
        lock.fit(vin, frequency)
    with pytest.raises(lock.LockError):
        lock.fit(vin[:3], frequency[:3])
    vin, frequency = sweep([-8, -5, 5, 8])
    with pytest.raises(lock.LockError):
        lock.fit(vin, frequency[::-1])


def test_crossing():
    assert lock.crossing(124.2e6) == 125e6
    assert lock.crossing(20e6) == 31.25e6
    assert lock.crossing(158e6) == 156.25e6


def test_read_runs_and_report(tmp_path):
    vin, frequency = sweep([-8, -5, -3, 3, 5, 8])
    for value, freq in zip(vin, frequency):
        folder = tmp_path / "spec" / "lock" / f"tt_vin_{value:.6f}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"vin {value:.6f} V: 120 periods\nfreq_mhz = {freq * 1e-6:.9g}\n")
    found = lock.read_runs(tmp_path)
    assert {group for group, _, _ in found} == {"tt"}
    zones = lock.report(found, out=open("/dev/null", "w"))
    assert zones[0][1].width_v == pytest.approx(5e-3, rel=1e-3)


def test_read_runs_fails_on_a_garbled_log(tmp_path):
    folder = tmp_path / "spec" / "lock" / "tt_vin_0.8"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("vin 0.8 V: 120 periods\n")
    with pytest.raises(lock.LockError):
        lock.read_runs(tmp_path)
    with pytest.raises(lock.LockError):
        lock.read_runs(tmp_path / "empty")


# input checks at their boundaries

@pytest.mark.parametrize("offsets_mv", [[-8, -5, 5, 8], [-8, -5, 0, 5, 8], [-8, -5, -1, 0, 1, 5, 8]])
def test_fit_takes_two_unlocked_points_a_side(offsets_mv):
    vin, frequency = sweep(offsets_mv)
    zone = lock.fit(vin, frequency)
    assert zone.points == len(offsets_mv)
    assert zone.width_v == pytest.approx(5e-3, rel=1e-3)
    assert zone.centre_v == pytest.approx(CENTRE, abs=1e-6)


@pytest.mark.parametrize("offsets_mv", [[-8, 0, 5, 8, 12], [-12, -8, -5, 0, 8], [-8, -1, 0, 1, 5, 8],
                                        [-8, -5, -1, 0, 1, 8]])
def test_fit_refuses_one_unlocked_point_on_a_side(offsets_mv):
    # four points or more, but one side has a single point outside the zone
    vin, frequency = sweep(offsets_mv)
    with pytest.raises(lock.LockError, match="two unlocked points on each side"):
        lock.fit(vin, frequency)


def test_fit_counts_a_point_within_the_tolerance_as_locked():
    vin, frequency = sweep([-8, -5, 5, 8])
    frequency[1] = LOCK * (1 - 0.5e-4)
    with pytest.raises(lock.LockError, match="two unlocked points on each side"):
        lock.fit(vin, frequency)
    frequency[1] = LOCK * (1 - 2e-4)
    lock.fit(vin, frequency)


@pytest.mark.parametrize("repeat", [0, 1, 3, 5])
def test_fit_refuses_two_equal_inputs(repeat):
    # each point repeated in turn, both sides and inside the zone, out of order
    vin, frequency = sweep([-12, -8, -5, 0, 5, 8])
    vin = np.append(vin, vin[repeat])
    frequency = np.append(frequency, frequency[repeat])
    order = np.array([6, 2, 5, 0, 3, 1, 4])
    with pytest.raises(lock.LockError, match="inputs must differ"):
        lock.fit(vin[order], frequency[order])


def test_fit_refuses_equal_inputs_with_different_frequencies():
    vin, frequency = sweep([-8, -5, 5, 8, 12])
    vin[4] = vin[3]
    with pytest.raises(lock.LockError, match="inputs must differ"):
        lock.fit(vin, frequency)


def test_fit_takes_inputs_a_microvolt_apart():
    vin, frequency = sweep([-8, -5, 5, 8])
    vin = np.append(vin, vin[3] + 1e-6)
    frequency = np.append(frequency, lock.adler(vin[4], LOCK, CENTRE, SLOPE, HALF))
    assert lock.fit(vin, frequency).width_v == pytest.approx(5e-3, rel=1e-3)


def test_report_names_a_crossing_with_too_few_points():
    vin, frequency = sweep([-8, -5, -3, 3, 5, 8])
    found = [("tt", value, freq) for value, freq in zip(vin, frequency)]
    found += [("tt", 0.5 + 0.001 * index, 62.0e6 + 0.1e6 * index) for index in range(3)]
    out = io.StringIO()
    zones = lock.report(found, out=out)
    printed = out.getvalue()
    assert len(zones) == 1
    assert "tt: 62.500 MHz, 3 points, too few to fit" in printed
    with pytest.raises(lock.LockError, match="no crossing has four points"):
        lock.report(found[-3:], out=io.StringIO())


def test_crossing_with_another_divisor():
    assert lock.crossing(41.37e6, divisor=24) == pytest.approx(250e6 / 6)
    assert lock.crossing(83.0e6, divisor=24) == pytest.approx(250e6 / 3)
    assert lock.crossing(83.0e6) == 93.75e6


def test_report_at_a_third_of_the_clock():
    third = 250e6 / 3
    vin = CENTRE + np.array([-8, -5, -3, 3, 5, 8]) * 1e-3
    frequency = lock.adler(vin, third, CENTRE, SLOPE, HALF)
    found = [("tt", value, freq) for value, freq in zip(vin, frequency)]
    out = io.StringIO()
    zones = lock.report(found, out=out, divisor=24)
    assert zones[0][1].lock_hz == pytest.approx(third)
    assert zones[0][1].width_v == pytest.approx(5e-3, rel=1e-3)
    # at p/8 the same points straddle no crossing
    with pytest.raises(lock.LockError):
        lock.report(found, out=io.StringIO())


def test_main_refuses_a_divisor_below_one(tmp_path):
    with pytest.raises(SystemExit, match="divisor"):
        lock.main([str(tmp_path), "--divisor", "0"])
