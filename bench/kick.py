#!/usr/bin/env python3
"""Charge each held phase node takes from the comparators over one clock period."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from ikaringmod import post, waves  # noqa: E402

RISE = 9.0e-9       # s, clock source edge of the measured period
PERIOD = 4.0e-9     # s
WINDOW = 0.6e-9     # s, after each edge, for the peak and the moment
LEAD = 0.1e-9       # s, before each edge
NODES = {"phi0": "i(vph0)", "phi4": "i(vph4)", "phi1": "i(vph1)", "phi5": "i(vph5)"}


def fail(message):
    sys.exit(f"kick: {message}")


def crossing(time, wave, level, start):
    """First time after start at which wave passes level, either way."""
    index = np.flatnonzero(time >= start)
    above = wave[index] > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    if steps.size == 0:
        fail(f"no crossing of {level:.3f} V after {1e9 * start:.2f} ns")
    k = index[steps[0]]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def charge(time, current, start, stop):
    """Running charge from start to stop, C."""
    inside = (time >= start) & (time <= stop)
    t, i = time[inside], current[inside]
    return np.concatenate(([0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))


def main():
    folder, vdd = post.settings("kick")
    try:
        record = waves.read_wrdata(folder / "kick.txt",
                                   names=["clk_src", "clk_sa", "clk_sa_b", *NODES.values()])
    except waves.WaveError as error:
        fail(str(error))
    time = record["time"]

    # skew of the clock pair at mid-supply, both edges
    for name, edge in (("rise", RISE), ("fall", RISE + PERIOD / 2)):
        true = crossing(time, record["clk_sa"], vdd / 2, edge)
        complement = crossing(time, record["clk_sa_b"], vdd / 2, edge)
        print(f"skew_{name}_ps = {1e12 * (complement - true):.2f}")
        print(f"clk_sa_{name}_ps = {1e12 * (true - edge):.2f}")
        for wave in ("clk_sa", "clk_sa_b"):
            low = crossing(time, record[wave], 0.2 * vdd, edge)
            high = crossing(time, record[wave], 0.8 * vdd, edge)
            print(f"{wave}_{name}_edge_ps = {1e12 * abs(high - low):.2f}")

    # charge into each node, positive when the comparators push charge into it
    for node, name in NODES.items():
        current = record[name]
        for edge_name, edge in (("rise", RISE), ("fall", RISE + PERIOD / 2)):
            running = charge(time, current, edge - LEAD, edge - LEAD + PERIOD / 2)
            early = running[: np.searchsorted(time[time >= edge - LEAD], edge + WINDOW)]
            print(f"{node}_{edge_name}_fc = {1e15 * running[-1]:.4f}")
            print(f"{node}_{edge_name}_peak_fc = {1e15 * early[np.argmax(np.abs(early))]:.4f}")
            held = time[time >= edge - LEAD][: early.size]
            print(f"{node}_{edge_name}_moment_fcps = {1e27 * np.trapezoid(early, held):.2f}")
        whole = charge(time, current, RISE - LEAD, RISE - LEAD + PERIOD)
        print(f"{node}_period_fc = {1e15 * whole[-1]:.4f}")


if __name__ == "__main__":
    main()
