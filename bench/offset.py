#!/usr/bin/env python3
"""Offset of each comparator, from the input at which its tracking loop settles."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import post, tuning, waves  # noqa: E402

COMPARATORS = 8
# the loop's finest step starts here, and the offset is the mean input after it
FINE = 195.1e-9


def fail(message):
    sys.exit(f"offset: {message}")


def main():
    folder, vdd = post.settings("offset")
    names = ["clk_src", *[f"q{k}" for k in range(COMPARATORS)], *[f"d{k}" for k in range(COMPARATORS)]]
    try:
        record = waves.read_wrdata(folder / "offset.txt", names=names)
        time = record["time"]
        edges = tuning.crossings(time, record["clk_src"], 0.5 * vdd, rising=True)
    except (waves.WaveError, tuning.TuningError) as error:
        fail(str(error))
    edges = edges[edges > FINE]
    if edges.size < 8:
        fail(f"{edges.size} clock edges after the finest step starts, need 8")

    offsets = []
    for k in range(COMPARATORS):
        inputs = np.interp(edges, time, record[f"d{k}"])
        # decisions read just before the next sampling edge
        decided = np.interp(edges[1:] - 0.2e-9, time, record[f"q{k}"]) > 0.5 * vdd
        if decided.all() or not decided.any():
            fail(f"comparator {k} decided one way throughout the fine steps, so its loop has not settled "
                 f"(input {inputs[-1] * 1e3:.2f} mV)")
        offsets.append(float(np.mean(inputs)))
        print(f"comparator {k}: offset {offsets[-1] * 1e3:+.3f} mV, input {inputs.min() * 1e3:+.3f} to "
              f"{inputs.max() * 1e3:+.3f} mV over the last {edges.size} clocks")
    offsets = np.array(offsets)
    print(f"offset_max_mv = {np.abs(offsets).max() * 1e3:.4g}")
    print(f"offset_rms_mv = {np.sqrt(np.mean(offsets ** 2)) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
