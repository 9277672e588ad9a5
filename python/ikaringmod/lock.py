"""Injection-lock zones of the ring, from mean frequencies on both sides of a crossing.

Near a crossing f_lock = p/8 of the clock, the free-running frequency is a
line f0 = f_lock + g (vin - v_centre). Pulled by the clock, the ring runs at
the lock frequency inside the zone, and outside it beats as Adler's equation
gives: f - f_lock = sign(f0 - f_lock) sqrt((f0 - f_lock)^2 - half^2), where
half is half the lock range in hertz. The zone is 2 half / g wide in volts.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

CLOCK = 250e6
DIVISOR = 8
FULL_SCALE = 0.4  # V of input

VIN_LINE = re.compile(r"^vin ([-+0-9.eE]+) V:")
FREQ_LINE = re.compile(r"^freq_mhz = ([-+0-9.eE]+)\s*$")


class LockError(ValueError):
    pass


@dataclass(frozen=True)
class Zone:
    lock_hz: float
    centre_v: float
    slope_hz_per_v: float
    half_hz: float
    rms_hz: float
    points: int

    @property
    def width_v(self):
        return 2.0 * self.half_hz / self.slope_hz_per_v

    @property
    def width_pct(self):
        return 100.0 * self.width_v / FULL_SCALE


def crossing(frequency, clock=CLOCK, divisor=DIVISOR):
    """The multiple of clock / divisor nearest to frequency (p/8 of the clock by default)."""
    step = clock / divisor
    return step * max(1, round(frequency / step))


def adler(vin, lock_hz, centre_v, slope, half_hz):
    detune = slope * (np.asarray(vin, dtype=float) - centre_v)
    beat = np.sqrt(np.maximum(detune ** 2 - half_hz ** 2, 0.0))
    return lock_hz + np.sign(detune) * beat


def fit(vin, frequency, lock_hz=None):
    """Adler's equation fitted to mean frequencies around one crossing."""
    vin = np.asarray(vin, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vin.ndim != 1 or vin.shape != frequency.shape:
        raise LockError("inputs and frequencies must be two lists of one length")
    if vin.size < 4 or not (np.all(np.isfinite(vin)) and np.all(np.isfinite(frequency))):
        raise LockError("need at least four finite points")
    if np.any(frequency <= 0):
        raise LockError("frequencies must be positive")
    order = np.argsort(vin)
    vin, frequency = vin[order], frequency[order]
    if np.any(np.diff(vin) <= 0):
        raise LockError("inputs must differ")
    if lock_hz is None:
        lock_hz = crossing(float(np.median(frequency)))
    tolerance = 1e-4 * lock_hz
    below = frequency < lock_hz - tolerance
    above = frequency > lock_hz + tolerance
    if below.sum() < 2 or above.sum() < 2:
        raise LockError(f"need two unlocked points on each side of {lock_hz * 1e-6:.3f} MHz")
    if np.any(np.diff(frequency) < -tolerance):
        raise LockError("frequency falls with input")

    # start from the line through the outermost points
    slope = (frequency[-1] - frequency[0]) / (vin[-1] - vin[0])
    centre = vin[0] + (lock_hz - frequency[0]) / slope
    gap = min(lock_hz - frequency[below].max(), frequency[above].min() - lock_hz)
    scale = max(abs(slope) * (vin[-1] - vin[0]), 1.0)

    def residual(x):
        return (adler(vin, lock_hz, x[0], x[1], abs(x[2])) - frequency) / scale

    result = least_squares(residual, [centre, slope, gap], x_scale=[1e-3, abs(slope), max(gap, 1.0)])
    if not result.success:
        raise LockError(f"the fit did not converge: {result.message}")
    centre, slope, half = result.x[0], result.x[1], abs(result.x[2])
    if slope <= 0:
        raise LockError("the fitted slope is not positive")
    rms = float(np.sqrt(np.mean((adler(vin, lock_hz, centre, slope, half) - frequency) ** 2)))
    return Zone(lock_hz, float(centre), float(slope), float(half), rms, int(vin.size))


def read_runs(folder):
    """(group, vin, frequency) from the post logs of a lock run folder; the group is the point's folder name less its input."""
    found = []
    for path in sorted(Path(folder).rglob("post.log")):
        vin = frequency = None
        for line in path.read_text().splitlines():
            if match := VIN_LINE.match(line):
                vin = float(match.group(1))
            elif match := FREQ_LINE.match(line):
                frequency = float(match.group(1)) * 1e6
        if vin is None or frequency is None:
            raise LockError(f"{path}: no input or frequency")
        group = re.sub(r"_?vin_[-+0-9.eE]+", "", path.parent.name)
        found.append((group, vin, frequency))
    if not found:
        raise LockError(f"no post.log under {folder}")
    return found


def report(found, out=sys.stdout, divisor=DIVISOR):
    groups = {}
    for group, vin, frequency in found:
        key = (group, crossing(frequency, divisor=divisor))
        groups.setdefault(key, []).append((vin, frequency))
    # a locked point belongs to its crossing; unlocked ones go to the nearest
    zones = []
    for (group, lock_hz), points in sorted(groups.items()):
        if len(points) < 4:
            print(f"{group}: {lock_hz * 1e-6:.3f} MHz, {len(points)} points, too few to fit", file=out)
            continue
        vin, frequency = zip(*points)
        zone = fit(vin, frequency, lock_hz)
        zones.append((group, zone))
        print(f"{group}: {lock_hz * 1e-6:.3f} MHz, centre {zone.centre_v:.5f} V, slope "
              f"{zone.slope_hz_per_v * 1e-6:.1f} MHz/V, zone {zone.width_v * 1e3:.3f} mV "
              f"({zone.width_pct:.3f}% of full scale), {zone.points} points, rms {zone.rms_hz * 1e-3:.1f} kHz",
              file=out)
    if not zones:
        raise LockError("no crossing has four points")
    return zones


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="a signoff sim output folder of the lock bench")
    parser.add_argument("--divisor", type=int, default=DIVISOR,
                        help="crossings at multiples of the clock over this (24 takes 41.7 and 83.3 MHz too)")
    args = parser.parse_args(argv)
    if args.divisor < 1:
        sys.exit("lock: the divisor must be a positive whole number")
    try:
        report(read_runs(args.folder), divisor=args.divisor)
    except (LockError, OSError) as error:
        sys.exit(f"lock: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
