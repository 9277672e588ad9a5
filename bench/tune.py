#!/usr/bin/env python3
"""Tuning curve, comparator decisions and phase crossing levels of the ring assembly."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import tuning, waves  # noqa: E402

VINS = [0.5 + 0.05 * k for k in range(9)]
PHASES = [f"xanalog.phi{k}" for k in range(8)]
OUTPUTS = [f"cmp{k}" for k in range(8)]
LATCHES = [(f"xanalog.xsa{k}.out_p", f"xanalog.xsa{k}.out_n") for k in range(8)]
RELEASE = 7.1e-9
# periods are counted from this long after release, once vtp has settled again
SETTLE = 30e-9
# decisions are read this long after the comparator clock rises, before the next one
READ_AFTER = 1.9e-9
# the logic captures on the falling clock edge, this long after the source's rising edge
CAPTURE = 2e-9
# clk_sa lags the clock source by the buffer's delay, well under this
BUFFER_LEAD = 1e-9
# vtp may move this much across the measured periods. Its mean over one
# period wanders by some 0.6 mV with the beat against the clock, with no trend.
DRIFT_LIMIT = 1e-3
CLOCK = 250e6


@dataclass
class Point:
    periods: tuning.Periods
    drift: float           # V
    phase: np.ndarray      # deg, at each sampling edge
    decisions: np.ndarray  # one row a comparator
    errors: np.ndarray     # decision errors, one a comparator
    unsettled: int         # outputs between 30% and 70% of the supply when read
    missed: int            # latches with both sides low at capture
    levels: np.ndarray     # V
    crossed: tuning.Grid    # input crossings against the grid
    slope: float           # V/deg


def fail(message):
    sys.exit(f"tune: {message}")


def read_point(folder, index, vdd):
    path = folder / f"tune_{index}.txt"
    try:
        record = waves.read_wrdata(path, names=[*PHASES, "xanalog.vtp", "xanalog.clk_sa", "clk_src", *OUTPUTS,
                                                *(name for pair in LATCHES for name in pair)])
    except (waves.WaveError, OSError) as error:
        fail(str(error))
    time = record["time"]
    phases = record.vectors(*PHASES)

    # frequency over whole periods, after the ring has settled
    periods = tuning.whole_periods(time, phases[0], 0.5 * vdd, RELEASE + SETTLE, rearm=0.3 * vdd,
                                   skip=0, minimum=3)
    first, last = periods.edges[0], periods.edges[-1]
    moved = tuning.drift(time, record["xanalog.vtp"], periods.edges)
    if abs(moved) > DRIFT_LIMIT:
        fail(f"vin = {VINS[index]:.2f} V: vtp moved {moved * 1e3:.2f} mV over the measured periods")

    # comparator decisions against the ring phase
    edges = tuning.crossings(time, record["xanalog.clk_sa"], 0.5 * vdd, rising=True)
    edges = edges[(edges >= first) & (edges + READ_AFTER <= last)]
    if edges.size == 0:
        fail(f"vin = {VINS[index]:.2f} V: no sampling edge within the measured periods")
    phase = tuning.ring_phase(periods.edges, edges)
    sources = tuning.crossings(time, record["clk_src"], 0.5 * vdd, rising=True)
    capture = tuning.capture_times(sources, edges, CAPTURE, BUFFER_LEAD)
    decisions = []
    unsettled = missed = 0
    for name, (out_p, out_n) in zip(OUTPUTS, LATCHES):
        level = np.interp(edges + READ_AFTER, time, record[name])
        unsettled += int(np.sum((level > 0.3 * vdd) & (level < 0.7 * vdd)))
        decisions.append((level > 0.5 * vdd).astype(float))
        missed += tuning.missed_decisions(time, record[out_p], record[out_n], capture, 0.5 * vdd)
    errors = tuning.decision_errors(phase, decisions)

    # phases at which each comparator's inputs cross, its ideal decision phases
    crossing_phases, slopes = [], []
    for difference in tuning.comparator_inputs(phases):
        found = tuning.input_crossings(time, difference, periods.edges)
        crossing_phases += [found.rising_deg, found.falling_deg]
        slopes.append(tuning.crossing_slope(time, difference, periods.edges))
    crossed = tuning.grid_deviation(crossing_phases)

    # levels at which phik and phik+4 cross
    levels = np.concatenate([tuning.crossing_levels(time, phases[k], phases[k + 4], start=first)
                             for k in range(4)])
    return Point(periods, abs(moved), phase, np.array(decisions), errors, unsettled, missed, levels, crossed,
                 min(slopes))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set")
    folder = Path(folder)

    points = []
    try:
        for index in range(len(VINS)):
            point = read_point(folder, index, vdd)
            points.append(point)
            frequency = point.periods.frequency
            lock = " (locked to the clock)" if tuning.locked(frequency, CLOCK) else ""
            print(f"vin {VINS[index]:.2f} V: {frequency * 1e-6:.3f} MHz over {point.periods.periods} periods, "
                  f"{point.phase.size} samples, input crossings off the grid by {point.crossed.deviation_deg:.2f} "
                  f"deg{lock}")
            print("  input crossing phases (deg): " + " ".join(f"{value:.1f}" for value in point.crossed.phases_deg))
            print(f"  decision errors {int(point.errors.sum())} (by comparator "
                  + " ".join(str(int(count)) for count in point.errors)
                  + f"), undecided {point.unsettled} at q and {point.missed} at the latch")
        frequencies = [point.periods.frequency for point in points]
        line = tuning.linearity(VINS, frequencies)

        # The sampled decisions are too few at one input to place 16
        # transitions, so they are pooled over the nine inputs. That hides
        # how the phases move with frequency, which the input crossings show.
        phase = np.concatenate([point.phase for point in points])
        decided = np.concatenate([point.decisions for point in points], axis=1)
        found, mismatches = [], 0
        for comparator in range(len(OUTPUTS)):
            fitted = tuning.transitions(phase, decided[comparator])
            found += [fitted.rising_deg, fitted.falling_deg]
            mismatches += fitted.mismatches
        grid = tuning.grid_deviation(found)
        levels = np.concatenate([point.levels for point in points])
    except tuning.TuningError as error:
        fail(str(error))

    print("sampled decision phases, pooled (deg): " + " ".join(f"{value:.1f}" for value in grid.phases_deg))
    print(f"linearity_pct = {line.deviation_pct:.4g}")
    print(f"fmax_mhz = {line.fmax * 1e-6:.5g}")
    print(f"fmin_mhz = {line.fmin * 1e-6:.5g}")
    print(f"span_mhz = {line.span * 1e-6:.5g}")
    print(f"decision_errors = {sum(int(point.errors.sum()) for point in points)}")
    print(f"decision_dev_deg = {max(point.crossed.deviation_deg for point in points):.3g}")
    print(f"decision_dev_sampled_deg = {grid.deviation_deg:.3g}")
    print(f"decision_mismatches = {mismatches}")
    print(f"undecided_at_q = {sum(point.unsettled for point in points)}")
    print(f"undecided_at_latch = {sum(point.missed for point in points)}")
    print(f"undecided_samples = {sum(point.unsettled + point.missed for point in points)}")
    # a comparator offset over this is its decision-phase error at the slowest edge
    print(f"crossing_slope_mv_deg = {min(point.slope for point in points) * 1e3:.4g}")
    print(f"cross_cm_min_v = {levels.min():.4g}")
    print(f"cross_cm_max_v = {levels.max():.4g}")
    print(f"vtp_drift_mv = {max(point.drift for point in points) * 1e3:.3g}")
    print(f"locked_points = {sum(tuning.locked(value, CLOCK) for value in frequencies)}")
    print(f"monotonic = {int(bool(np.all(np.diff(frequencies) > 0)))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
