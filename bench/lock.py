#!/usr/bin/env python3
"""Mean ring frequency at one input, for the lock zones' fit."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import post, tuning, waves  # noqa: E402

RELEASE = 7.1e-9
SETTLE = 30e-9
CLOCK = 250e6


def fail(message):
    sys.exit(f"lock: {message}")


def main():
    folder, vdd, vin = post.settings("lock", "VIN")
    try:
        record = waves.read_wrdata(folder / "lock.txt", names=["xanalog.phi0", "xanalog.vtp"])
        time = record["time"]
        periods = tuning.whole_periods(time, record["xanalog.phi0"], 0.5 * vdd, RELEASE + SETTLE,
                                       rearm=0.3 * vdd, skip=0, minimum=8)
        moved = tuning.drift(time, record["xanalog.vtp"], periods.edges)
    except (waves.WaveError, tuning.TuningError, OSError) as error:
        fail(str(error))

    print(f"vin {vin:.6f} V: {periods.periods} periods from {periods.edges[0] * 1e9:.1f} to "
          f"{periods.edges[-1] * 1e9:.1f} ns")
    print(f"freq_mhz = {periods.frequency * 1e-6:.7g}")
    print(f"locked = {int(tuning.locked(periods.frequency, CLOCK))}")
    print(f"vtp_drift_mv = {moved * 1e3:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
