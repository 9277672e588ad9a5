#!/usr/bin/env python3
"""Tuning curve, phase spacing and decision phases of the ring alone, from the nine runs of bench/ring.sp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import post, tuning, waves  # noqa: E402

VINS = [0.5 + 0.05 * k for k in range(9)]
PHASES = [f"phi{k}" for k in range(8)]
RELEASE = 7.1e-9
SETTLE = 25e-9


def fail(message):
    sys.exit(f"ring: {message}")


def read_point(folder, index, vdd):
    record = waves.read_wrdata(folder / f"ring_{index}.txt", names=[*PHASES, "vtp"])
    time = record["time"]
    phases = record.vectors(*PHASES)
    periods = tuning.whole_periods(time, phases[0], 0.5 * vdd, RELEASE + SETTLE,
                                   rearm=0.3 * vdd, skip=0, minimum=3)

    # eight half-stage delays, phik to phik+1
    delays = tuning.phase_delays(time, phases, 0.5 * vdd, 0.3 * vdd, periods.edges)

    # where each comparator's inputs cross, as in the tune bench
    crossed = []
    for difference in tuning.comparator_inputs(phases):
        found = tuning.input_crossings(time, difference, periods.edges)
        crossed += [found.rising_deg, found.falling_deg]
    return periods, delays, tuning.grid_deviation(crossed)


def main():
    folder, vdd = post.settings("ring")

    frequencies, spreads, deviations = [], [], []
    try:
        for index, vin in enumerate(VINS):
            periods, delays, grid = read_point(folder, index, vdd)
            frequencies.append(periods.frequency)
            spreads.append(tuning.spread_pct(delays))
            deviations.append(grid.deviation_deg)
            print(f"vin {vin:.2f} V: {periods.frequency * 1e-6:.3f} MHz over {periods.periods} periods, "
                  f"half-stage delays {spreads[-1]:.2f}% apart, input crossings off the grid by "
                  f"{grid.deviation_deg:.2f} deg")
            print("  half-stage delays (ps): " + " ".join(f"{value * 1e12:.1f}" for value in delays))
        line = tuning.linearity(VINS, frequencies)
        widest, spread = tuning.worst(spreads)
        furthest, deviation = tuning.worst(deviations)
    except (waves.WaveError, tuning.TuningError, OSError) as error:
        fail(str(error))

    print(f"widest half-stage spread at vin = {VINS[widest]:.2f} V, "
          f"furthest input crossings at vin = {VINS[furthest]:.2f} V")
    print(f"fmax_mhz = {line.fmax * 1e-6:.5g}")
    print(f"fmin_mhz = {line.fmin * 1e-6:.5g}")
    print(f"span_mhz = {line.span * 1e-6:.5g}")
    print(f"linearity_pct = {line.deviation_pct:.4g}")
    print(f"half_stage_spread_pct = {spread:.3g}")
    print(f"decision_dev_deg = {deviation:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
