#!/usr/bin/env python3
"""Tuning curve, decision phases and phase crossing levels of the ring assembly."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import tuning, waves  # noqa: E402

VINS = [0.5 + 0.05 * k for k in range(9)]
PHASES = [f"xanalog.phi{k}" for k in range(8)]
OUTPUTS = [f"cmp{k}" for k in range(8)]
RELEASE = 7.1e-9
# periods are counted from this long after release, once vtp has settled again
SETTLE = 30e-9
# decisions are read this long after the comparator clock rises, before the next one
READ_AFTER = 1.9e-9
# vtp may move this much across the measured periods. Its mean over one
# period wanders by some 0.6 mV with the beat against the clock, with no trend.
DRIFT_LIMIT = 1e-3
CLOCK = 250e6


def fail(message):
    sys.exit(f"tune: {message}")


def read_point(folder, index, vdd):
    path = folder / f"tune_{index}.txt"
    try:
        record = waves.read_wrdata(path, names=[*PHASES, "xanalog.vtp", "xanalog.clk_sa", *OUTPUTS])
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
    phase = tuning.ring_phase(periods.edges, edges)
    decisions = []
    undecided = 0
    for name in OUTPUTS:
        level = np.interp(edges + READ_AFTER, time, record[name])
        undecided += int(np.sum((level > 0.3 * vdd) & (level < 0.7 * vdd)))
        decisions.append((level > 0.5 * vdd).astype(float))

    # phases at which each comparator's inputs cross, its ideal decision phases
    crossed, slopes = [], []
    for comparator in range(len(OUTPUTS)):
        stage = comparator % 4
        difference = phases[stage] - phases[stage + 4]
        if comparator >= 4:
            difference = difference + phases[stage + 1] - phases[(stage + 5) % 8]
        found = tuning.input_crossings(time, difference, periods.edges)
        crossed += [found.rising_deg, found.falling_deg]
        slopes.append(tuning.crossing_slope(time, difference, periods.edges))
    ideal = tuning.grid_deviation(crossed)

    # levels at which phik and phik+4 cross
    levels = np.concatenate([tuning.crossing_levels(time, phases[k], phases[k + 4], start=first)
                             for k in range(4)])
    return periods, abs(moved), phase, np.array(decisions), undecided, levels, ideal, min(slopes)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set")
    folder = Path(folder)

    frequencies, drifts, phases, decisions, levels, ideals, slopes = [], [], [], [], [], [], []
    undecided = 0
    try:
        for index in range(len(VINS)):
            periods, moved, phase, decided, unsure, crossing, ideal, slope = read_point(folder, index, vdd)
            ideals.append(ideal)
            slopes.append(slope)
            frequencies.append(periods.frequency)
            drifts.append(moved)
            phases.append(phase)
            decisions.append(decided)
            undecided += unsure
            levels.append(crossing)
            lock = " (locked to the clock)" if tuning.locked(periods.frequency, CLOCK) else ""
            print(f"vin {VINS[index]:.2f} V: {periods.frequency * 1e-6:.3f} MHz over {periods.periods} periods, "
                  f"{phase.size} samples, input crossings off the grid by {ideal.deviation_deg:.2f} deg{lock}")
            print("  input crossing phases (deg): " + " ".join(f"{value:.1f}" for value in ideal.phases_deg))
        line = tuning.linearity(VINS, frequencies)

        # The sampled decisions are too few at one input to place 16
        # transitions, so they are pooled over the nine inputs. That hides
        # how the phases move with frequency, which the input crossings show.
        phase = np.concatenate(phases)
        decided = np.concatenate(decisions, axis=1)
        found, mismatches = [], 0
        for comparator in range(len(OUTPUTS)):
            fitted = tuning.transitions(phase, decided[comparator])
            found += [fitted.rising_deg, fitted.falling_deg]
            mismatches += fitted.mismatches
        grid = tuning.grid_deviation(found)
        levels = np.concatenate(levels)
    except tuning.TuningError as error:
        fail(str(error))

    print("sampled decision phases, pooled (deg): " + " ".join(f"{value:.1f}" for value in grid.phases_deg))
    print(f"linearity_pct = {line.deviation_pct:.4g}")
    print(f"fmax_mhz = {line.fmax * 1e-6:.5g}")
    print(f"fmin_mhz = {line.fmin * 1e-6:.5g}")
    print(f"span_mhz = {line.span * 1e-6:.5g}")
    print(f"decision_dev_deg = {max(value.deviation_deg for value in ideals):.3g}")
    print(f"decision_dev_sampled_deg = {grid.deviation_deg:.3g}")
    print(f"decision_mismatches = {mismatches}")
    print(f"undecided_samples = {undecided}")
    # a comparator offset over this is its decision-phase error at the slowest edge
    print(f"crossing_slope_mv_deg = {min(slopes) * 1e3:.4g}")
    print(f"cross_cm_min_v = {levels.min():.4g}")
    print(f"cross_cm_max_v = {levels.max():.4g}")
    print(f"vtp_drift_mv = {max(drifts) * 1e3:.3g}")
    print(f"locked_points = {sum(tuning.locked(value, CLOCK) for value in frequencies)}")
    print(f"monotonic = {int(bool(np.all(np.diff(frequencies) > 0)))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
