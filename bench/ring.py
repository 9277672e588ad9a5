#!/usr/bin/env python3
"""Tuning curve of the ring alone, from the nine runs of bench/ring.sp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import post, tuning, waves  # noqa: E402

VINS = [0.5 + 0.05 * k for k in range(9)]
RELEASE = 7.1e-9
SETTLE = 25e-9


def fail(message):
    sys.exit(f"ring: {message}")


def main():
    folder, vdd = post.settings("ring")

    frequencies = []
    try:
        for index, vin in enumerate(VINS):
            record = waves.read_wrdata(folder / f"ring_{index}.txt", names=["phi0", "phi4", "vtp"])
            periods = tuning.whole_periods(record["time"], record["phi0"], 0.5 * vdd, RELEASE + SETTLE,
                                           rearm=0.3 * vdd, skip=1, minimum=2)
            frequencies.append(periods.frequency)
            print(f"vin {vin:.2f} V: {periods.frequency * 1e-6:.3f} MHz over {periods.periods} periods")
        line = tuning.linearity(VINS, frequencies)
    except (waves.WaveError, tuning.TuningError, OSError) as error:
        fail(str(error))

    print(f"fmax_mhz = {line.fmax * 1e-6:.5g}")
    print(f"fmin_mhz = {line.fmin * 1e-6:.5g}")
    print(f"span_mhz = {line.span * 1e-6:.5g}")
    print(f"linearity_pct = {line.deviation_pct:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
